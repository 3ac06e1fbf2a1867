import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))
import analog_bench  # noqa: E402
import model  # noqa: E402
import reflection  # noqa: E402

FREQUENCY = 915e6
# unequal slopes and losses, so that swapped states show
KNOWN = {"c0_zero": 0.52e-12, "c0_slope": 4.6e-15, "c1_zero": 0.81e-12, "c1_slope": 3.1e-15,
         "r0": 2.2, "r1": 1.1}
# 0.58 pF and 0.864 pF at 915 MHz: 1/(2 pi 915e6 C) = 299.896 and 201.319 ohm
HAND = {"c0_zero": 0.5e-12, "c0_slope": 5e-15, "c1_zero": 0.8e-12, "c1_slope": 4e-15,
        "r0": 2.0, "r1": 1.0}
HAND_CODE = 16
HAND_IMPEDANCE = {0: complex(2.0, -299.896), 1: complex(1.0, -201.319)}


def synthetic(parameters, codes=model.FIT_CODES):
    """Branch impedances of a known model, as branch_impedances returns them."""
    samples = {}
    for code in codes:
        for state in model.STATES:
            c = parameters[f"c{state}_zero"] + parameters[f"c{state}_slope"] * code
            impedance = complex(parameters[f"r{state}"], -1 / (2 * math.pi * FREQUENCY * c))
            samples[(code, state)] = (FREQUENCY, impedance)
    return samples


def test_fit_returns_the_known_model():
    fitted = model.fit(synthetic(KNOWN))
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-9), name
    assert model.worst_residual(fitted, synthetic(KNOWN)) < 1e-9


def test_fit_residual_sees_one_lossy_code():
    # 0.5 ohm more at one of five codes moves the mean by 0.1, which leaves 0.4 there
    samples = synthetic(KNOWN)
    frequency, impedance = samples[(16, 0)]
    samples[(16, 0)] = (frequency, impedance + 0.5)
    fitted = model.fit(samples)
    assert fitted["r0"] == pytest.approx(2.3, abs=1e-9)
    assert fitted["r1"] == pytest.approx(1.1, abs=1e-9)
    assert model.worst_residual(fitted, samples) == pytest.approx(0.4, abs=1e-9)


def test_capacitance_of_a_hand_value():
    assert model.capacitance(complex(2.0, -299.896), FREQUENCY) == pytest.approx(0.58e-12,
                                                                                 rel=1e-5)


def test_inductive_branch_fails():
    with pytest.raises(analog_bench.BenchError):
        model.capacitance(complex(2.0, 10.0), FREQUENCY)


def test_fit_needs_two_codes_per_state():
    with pytest.raises(analog_bench.BenchError):
        model.fit(synthetic(KNOWN, codes=(16,)))


@pytest.mark.parametrize("state", model.STATES)
def test_model_impedance_matches_the_hand_value(state):
    impedance = model.model_impedance(HAND, state, HAND_CODE, FREQUENCY)
    assert impedance.real == pytest.approx(HAND_IMPEDANCE[state].real, abs=1e-9)
    assert impedance.imag == pytest.approx(HAND_IMPEDANCE[state].imag, abs=1e-3)


def test_compiled_model_matches_the_hand_value(tmp_path):
    # openvaf and ngspice must be there; a missing tool fails this test
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    osdi = model.compile_model(tmp_path)
    keys = [(HAND_CODE, state) for state in model.STATES]
    deck = model.model_deck(osdi.name, HAND, keys)
    output = analog_bench.run_ngspice(tmp_path, "model", deck)
    found = model.branch_impedances(deck, output, [HAND_CODE])
    for state in model.STATES:
        frequency, impedance = found[(HAND_CODE, state)]
        assert frequency == pytest.approx(FREQUENCY)
        # echo prints six digits
        assert impedance.real == pytest.approx(HAND_IMPEDANCE[state].real, abs=2e-3)
        assert impedance.imag == pytest.approx(HAND_IMPEDANCE[state].imag, abs=2e-3)


def test_compile_without_a_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCE", tmp_path / "absent.va")
    with pytest.raises(analog_bench.BenchError):
        model.compile_model(tmp_path)


def test_branch_impedances_take_off_the_rectifier():
    output = (CASES / "transistors_good.txt").read_text()
    found = model.branch_impedances(analog_bench.antenna_lines(), output, [0])
    assert found[(0, 0)] == (pytest.approx(915e6), pytest.approx(complex(2.2353, -335.941)))
    assert found[(0, 1)] == (pytest.approx(915e6), pytest.approx(complex(1.1443, -215.118)))


@pytest.mark.parametrize("name", ["transistors_missing.txt", "transistors_garbled.txt",
                                  "transistors_nan.txt"])
def test_missing_or_garbled_results_fail(name):
    output = (CASES / name).read_text()
    with pytest.raises(reflection.ReflectionError):
        model.branch_impedances(analog_bench.antenna_lines(), output, [0])


@pytest.mark.parametrize("first, second", [(4, 12), (12, 4)])
def test_worst_error_in_either_order(first, second):
    model_separation = {first: 0.80, second: 0.79}
    transistor_separation = {first: 0.81, second: 0.785}
    assert model.worst_error(model_separation, transistor_separation) == (first,
                                                                          pytest.approx(0.01))


def test_worst_error_needs_the_same_codes():
    with pytest.raises(analog_bench.BenchError):
        model.worst_error({4: 0.8}, {12: 0.8})
    with pytest.raises(analog_bench.BenchError):
        model.worst_error({}, {})


def test_centre_code_of_a_straight_offset():
    offsets = {code: 1.7 * (code - 13.4) for code in (31, 0, 16, 8, 24, 4, 12, 20, 28)}
    assert model.centre_code(offsets) == pytest.approx(13.4, abs=1e-9)


def test_centre_code_takes_the_first_crossing_between_its_neighbours():
    offsets = {0: -30.0, 8: -10.0, 16: 6.0, 24: 20.0}
    assert model.centre_code(offsets) == pytest.approx(13.0, abs=1e-9)
    falling = {code: -value for code, value in offsets.items()}
    assert model.centre_code(falling) == pytest.approx(13.0, abs=1e-9)


def test_centre_code_beyond_the_codes_is_extended_from_the_nearest_pair():
    assert model.centre_code({4: 2.0, 8: 6.0, 31: 40.0}) == pytest.approx(2.0, abs=1e-9)
    assert model.centre_code({0: -40.0, 24: -6.0, 28: -2.0}) == pytest.approx(30.0, abs=1e-9)


def test_centre_code_needs_two_finite_codes():
    with pytest.raises(analog_bench.BenchError):
        model.centre_code({16: 1.0})
    with pytest.raises(analog_bench.BenchError):
        model.centre_code({8: -1.0, 16: math.nan})
    with pytest.raises(analog_bench.BenchError):
        model.centre_code({8: 1.0, 16: 1.0})
