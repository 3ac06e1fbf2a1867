import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "replica_timed"
sys.path.insert(0, str(ROOT / "scripts"))
import analog_bench  # noqa: E402
import replica_timed  # noqa: E402
import trim  # noqa: E402

CODES = (4, 16)
# a line of 5 ns plus 0.1 ns per fF through the references at 73 and 110 fF
REFERENCES = {"ref0": 73e-15, "ref1": 110e-15}


def period(farads):
    return 5e-9 + 0.1e-9 * farads * 1e15


def output(name):
    return (CASES / name).read_text()


def test_capacitance_of_a_known_reactance():
    reactance = -1 / (2 * math.pi * 915e6 * 100e-15)
    assert replica_timed.capacitance(reactance) == pytest.approx(100e-15, rel=1e-9)


@pytest.mark.parametrize("reactance", [1739.4, 0.0, math.nan, math.inf])
def test_inductive_or_not_finite_reactance_fails(reactance):
    with pytest.raises(analog_bench.BenchError):
        replica_timed.capacitance(reactance)


def test_timed_capacitance_on_the_line():
    references = {73e-15: 10e-9, 110e-15: 14e-9}
    # halfway in period is halfway in capacitance; twice the slope would read 110 fF
    assert replica_timed.timed_capacitance(12e-9, references) == pytest.approx(91.5e-15)
    assert replica_timed.timed_capacitance(9e-9, references) == pytest.approx(63.75e-15)


def test_timed_capacitance_takes_the_references_in_either_order():
    forward = replica_timed.timed_capacitance(13e-9, {73e-15: 10e-9, 110e-15: 14e-9})
    backward = replica_timed.timed_capacitance(13e-9, {110e-15: 14e-9, 73e-15: 10e-9})
    assert forward == backward == pytest.approx(100.75e-15)


def test_swapped_reference_periods_fail():
    with pytest.raises(analog_bench.BenchError):
        replica_timed.timed_capacitance(12e-9, {73e-15: 14e-9, 110e-15: 10e-9})


@pytest.mark.parametrize("references", [{73e-15: 10e-9}, {73e-15: 10e-9, 110e-15: math.nan},
                                        {73e-15: 10e-9, 110e-15: 10e-9}])
def test_one_dead_or_equal_reference_fails(references):
    with pytest.raises(analog_bench.BenchError):
        replica_timed.timed_capacitance(12e-9, references)


@pytest.mark.parametrize("values", [[0.1, 0.5, -0.2], [-0.2, 0.5, 0.1]])
def test_spread_in_both_orders(values):
    assert replica_timed.spread(values) == pytest.approx(0.7)


def test_spread_of_nothing_fails():
    with pytest.raises(analog_bench.BenchError):
        replica_timed.spread([])


def test_small_signal_reads_every_load():
    figures = replica_timed.small_signal(output("ac_two_codes.txt"), CODES)
    assert figures[("eighth", 4, 0)] == pytest.approx(67e-15, rel=1e-6)
    assert figures[("eighth", 16, 1)] == pytest.approx(110e-15, rel=1e-6)
    assert figures[("replica", 4, 1)] == pytest.approx(105.5e-15, rel=1e-6)
    assert figures["ref0"] == pytest.approx(73e-15, rel=1e-6)
    assert figures["ref1"] == pytest.approx(110e-15, rel=1e-6)


@pytest.mark.parametrize("name", ["ac_missing.txt", "ac_garbled.txt", "ac_inductive.txt"])
def test_missing_garbled_or_inductive_ac_fails(name):
    with pytest.raises(analog_bench.BenchError):
        replica_timed.small_signal(output(name), CODES)


def test_compare_gives_timed_less_eighth_and_the_spread():
    figures = replica_timed.small_signal(output("ac_two_codes.txt"), CODES)
    # timed 0.3 fF above one eighth at code 4 and 0.2 fF below it at code 16 in state 0,
    # 1.0 fF above at both codes in state 1
    timed = {(4, 0): 67.3, (16, 0): 73.8, (4, 1): 104.0, (16, 1): 111.0}
    periods = {node: period(farads) for node, farads in REFERENCES.items()}
    periods.update({load: period(farads * 1e-15) for load, farads in timed.items()})
    report = replica_timed.compare(periods, figures, CODES)
    assert report["timed_less_eighth_code4_state0_ff"] == pytest.approx(0.3, abs=1e-6)
    assert report["timed_less_eighth_code16_state0_ff"] == pytest.approx(-0.2, abs=1e-6)
    assert report["timed_less_ss_code4_state1_ff"] == pytest.approx(-1.5, abs=1e-6)
    assert report["spread_state0_ff"] == pytest.approx(0.5, abs=1e-6)
    assert report["spread_state1_ff"] == pytest.approx(0.0, abs=1e-6)


def test_compare_with_a_missing_period_fails():
    figures = replica_timed.small_signal(output("ac_two_codes.txt"), CODES)
    periods = {node: period(farads) for node, farads in REFERENCES.items()}
    with pytest.raises(analog_bench.BenchError):
        replica_timed.compare(periods, figures, CODES)


def test_probe_top_brings_the_loads_out_and_drops_the_oscillator():
    text = replica_timed.probe_top(output("analog_small.sp"))
    lines = text.splitlines()
    assert lines[1].split()[-3:] == ["replica", "ref0", "ref1"]
    assert not any(line.split()[-1] == "thembs_osc" for line in lines[2:])
    assert any(line.startswith("xcore ") for line in lines)


@pytest.mark.parametrize("name", ["analog_no_oscillator.sp", "analog_replica_port.sp"])
def test_probe_top_without_an_oscillator_or_with_a_load_port_fails(name):
    with pytest.raises(analog_bench.BenchError):
        replica_timed.probe_top(output(name))


def test_centred_references_half_an_lsb_above_the_centre():
    codes = (4, 8, 16, 24)
    report = {}
    for code in codes:
        report[f"timed_code{code}_state0_ff"] = 70.0 + 0.5 * code
        report[f"timed_code{code}_state1_ff"] = 105.0 + 0.6 * code
    # d crosses zero at code 13.5, so the references sit at code 14
    offsets = {code: 1.7 * (code - 13.5) for code in codes}
    centred = replica_timed.centred_references(report, offsets, codes)
    assert centred["centre_code"] == pytest.approx(13.5)
    assert centred["ref0_centred_ff"] == pytest.approx(77.0)
    assert centred["ref1_centred_ff"] == pytest.approx(113.4)
    # a centre below the codes timed is taken on the first span's line
    low = replica_timed.centred_references(report, {code: 1.7 * (code - 1.5) for code in codes},
                                           codes)
    assert low["ref0_centred_ff"] == pytest.approx(71.0)


def test_centred_references_without_an_offset_crossing_data_fails():
    with pytest.raises(analog_bench.BenchError):
        replica_timed.centred_references({}, {16: 1.0}, (16,))


def test_replica_keeps_its_own_sample_length():
    # the trim bench's shorter sample must not move the timed replica's rows
    plan = trim.window_plan([(4, 0), (4, 1)], replica_measure=replica_timed.REPLICA_MEASURE)
    assert [end - counted for _, _, counted, end in plan] == pytest.approx([1e-6, 1e-6])
    shorter = trim.window_plan([(4, 0)])
    assert shorter[0][3] - shorter[0][2] == pytest.approx(trim.MEASURE)
    assert trim.MEASURE < replica_timed.REPLICA_MEASURE
