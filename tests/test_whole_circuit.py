import pathlib
import re
import struct
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "whole_circuit"
sys.path.insert(0, str(ROOT / "scripts"))
import analog_bench  # noqa: E402
import whole_circuit  # noqa: E402

ENV = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": ".",
       "SIGNOFF_VDD": "1.2"}
# osc_clk edges in each window of the stored run, from its generator
GOOD_COUNTS = [50, 48, 45, 43, 42, 40, 38, 37, 36, 34, 33, 32]


def read_waves(path):
    """A stored waveform, one line a signal of time and value pairs, on one time axis."""
    signals = {}
    for line in path.read_text().splitlines():
        name, *numbers = line.split()
        pairs = numpy.array(numbers, dtype=float).reshape(-1, 2)
        signals[name] = pairs
    times = numpy.unique(numpy.concatenate([pairs[:, 0] for pairs in signals.values()]))
    waves = {"time": times}
    for name, pairs in signals.items():
        waves[name] = numpy.interp(times, pairs[:, 0], pairs[:, 1])
    return waves


def run_check(waves, log, fault_expected=False):
    return whole_circuit.check(read_waves(CASES / waves), (CASES / log).read_text(),
                               whole_circuit.CI, 1.2, fault_expected=fault_expected)


def test_window_counts_are_read_through_progress_text():
    windows = whole_circuit.window_counts((CASES / "windows_log.txt").read_text())
    assert [window for window, _, _ in windows] == list(range(12))
    # an ideal 11.6 ns oscillator over 8 clk cycles gives 689.7 edges
    assert windows[0] == (0, 689, 16)
    assert all(count in (689, 690) for _, count, _ in windows)
    assert windows[-1] == (11, 690, 27)
    assert whole_circuit.window_times((CASES / "windows_log.txt").read_text())[0] == \
        pytest.approx(9.126e-6)


def test_no_window_counts_in_a_log_without_them():
    assert whole_circuit.window_counts("Reference value :  1.0e-06\ndone_time = 8e-05\n") == []


def test_window_edges_match_a_printed_run():
    # that run had G = 8, its first clk edge after the release at 1.125 us, and printed each
    # window two clk edges after its last
    text = (CASES / "windows_log.txt").read_text()
    for (window, _, _), moment in zip(whole_circuit.window_counts(text),
                                      whole_circuit.window_times(text)):
        _, last = whole_circuit.window_edges(window, 8)
        assert moment == pytest.approx(1.125e-6 + (last + 1) * 500e-9 + 1e-9, abs=1e-12)


def test_window_edges_of_the_short_window():
    assert whole_circuit.window_edges(0, 2) == (7, 9)
    assert whole_circuit.window_edges(3, 2) == (16, 18)
    # a decision of two cycles follows window 3
    assert whole_circuit.window_edges(4, 2) == (21, 23)
    _, last = whole_circuit.window_edges(11, 2)
    # the last decision and the hand-over, then cal_done at the hand-over's edge
    assert last + 3 == 2 + whole_circuit.calibration_cycles(2)


@pytest.mark.parametrize("mode", [whole_circuit.CI, whole_circuit.PRODUCT])
def test_input_bridge_has_one_threshold(mode):
    deck = whole_circuit.transient_deck(ENV, "logic.vvp", mode)
    bridge = next(line for line in deck.splitlines() if "adc_bridge" in line)
    assert "in_low=0.6000 in_high=0.6000" in bridge
    options = [line for line in deck.splitlines() if line.lower().startswith(".option")]
    assert mode.options in options
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert tran.endswith(f" 0 {mode.max_step:.3e}")
    assert tran.split()[2] == f"{whole_circuit.stop_time(mode):.6e}"


def test_modes():
    assert whole_circuit.CI.cycles == 2 and whole_circuit.CI.max_step == 0.1e-9
    assert not whole_circuit.CI.ac
    assert whole_circuit.PRODUCT.cycles == 12
    assert whole_circuit.PRODUCT.max_step == analog_bench.TIMING_STEP
    # the product run takes the trim bench's timing line, so that the codes agree
    assert whole_circuit.PRODUCT.options == analog_bench.TIMING_OPTIONS
    assert "method=trap" in whole_circuit.CI.options
    assert whole_circuit.PRODUCT.ac
    # a run of zeros between ones in both patterns
    for mode in (whole_circuit.CI, whole_circuit.PRODUCT):
        assert re.search("100+1", "".join(str(bit) for bit in mode.bits))


def test_iref_open_deck_leaves_iref_open_and_ties_the_fault_to_the_bias(monkeypatch):
    monkeypatch.setenv("THEMBS_IREF", "open")
    deck = whole_circuit.transient_deck(ENV, "logic.vvp", whole_circuit.CI)
    assert not any(line.startswith("ireference") for line in deck.splitlines())
    opened = whole_circuit.pattern_start(whole_circuit.CI)
    dut = next(line for line in deck.splitlines() if line.startswith("xdut"))
    assert " cal_fault " in dut
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert tran.endswith(f" 0 {whole_circuit.MAX_STEP_IREF_OPEN:.3e}")
    monkeypatch.delenv("THEMBS_IREF")
    deck = whole_circuit.transient_deck(ENV, "logic.vvp", whole_circuit.CI)
    assert any(line.startswith("ireference") for line in deck.splitlines())
    assert opened < whole_circuit.pattern_start(whole_circuit.CI)


def test_sequence_follows_the_window():
    # 171 clk cycles with G = 12, as the plan's table gives, and 12 fewer per cycle of G
    assert whole_circuit.calibration_cycles(12) == 171
    assert whole_circuit.calibration_cycles(8) == 123
    assert whole_circuit.calibration_cycles(2) == 27 + 12 * 2
    assert whole_circuit.fault_cycles(12) == 20
    assert whole_circuit.fault_cycles(2) == 10
    # the product pattern as before, the short one a clk cycle and a quarter after cal_done
    assert whole_circuit.pattern_start(whole_circuit.PRODUCT) == pytest.approx(
        whole_circuit.RESET_RELEASE + (171 + 5) * 500e-9 + 15.625e-9)
    done = 1.125e-6 + (2 + whole_circuit.calibration_cycles(2) - 1) * 500e-9
    assert whole_circuit.pattern_start(whole_circuit.CI) - done == pytest.approx(
        500e-9 + 125e-9 + 15.625e-9)


@pytest.mark.parametrize("opened", [False, True])
@pytest.mark.parametrize("mode", [whole_circuit.CI, whole_circuit.PRODUCT])
def test_no_fm0_edge_meets_a_clk_edge(mode, opened, monkeypatch):
    if opened:
        monkeypatch.setenv("THEMBS_IREF", "open")
    start = whole_circuit.pattern_start(mode)
    # the clk source rises a quarter period in and falls half a period later
    half_period = whole_circuit.CLOCK_PERIOD / 2
    for index in range(len(whole_circuit.fm0.encode(mode.bits)) + 1):
        edge = start + index * whole_circuit.HALF_BIT - whole_circuit.CLOCK_PERIOD / 4
        phase = edge % half_period
        assert min(phase, half_period - phase) > 15e-9


def test_logic_image_is_named_without_its_folder():
    # ngspice lowercases the .model line, so a folder with capitals would name no file
    deck = whole_circuit.transient_deck(ENV, pathlib.Path("/tmp/Run Folder/Tt/thembs_cal.vvp"),
                                        whole_circuit.CI)
    model = next(line for line in deck.splitlines() if "d_cosim" in line)
    assert 'sim_args=["thembs_cal.vvp"]' in model


def test_window_lines_are_printed_once_as_they_come(capsys):
    text = (CASES / "windows_log.txt").read_text()
    half = text[:len(text) // 2]
    printed = analog_bench.print_progress(half, whole_circuit.WINDOW_LINE, 0)
    printed = analog_bench.print_progress(text, whole_circuit.WINDOW_LINE, printed)
    lines = capsys.readouterr().out.splitlines()
    assert printed == 12
    assert [int(line.split()[1]) for line in lines] == list(range(12))


def test_run_ngspice_prints_the_window_lines(tmp_path, fake_ngspice, capsys):
    fake_ngspice(CASES / "windows_log.txt")
    output = analog_bench.run_ngspice(tmp_path, "transient", "* deck\n.end\n",
                                      progress=whole_circuit.WINDOW_LINE)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 12 and lines[0].startswith("window 0 count 689")
    assert whole_circuit.window_counts(output)[-1] == (11, 690, 27)


def test_run_ngspice_fails_on_a_stopped_transient(tmp_path, fake_ngspice):
    fake_ngspice(CASES / "stopped_log.txt")
    with pytest.raises(analog_bench.BenchError, match="(?i)timestep too small"):
        analog_bench.run_ngspice(tmp_path, "transient", "* deck\n.end\n",
                                 progress=whole_circuit.WINDOW_LINE)


def test_crossings_known_answer():
    times = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = numpy.array([0.0, 1.2, 1.2, 0.0, 0.3])
    assert whole_circuit.crossings(times, values, 0.6, 1).tolist() == [0.5]
    assert whole_circuit.crossings(times, values, 0.6, -1).tolist() == [2.5]
    assert whole_circuit.crossings(times, values, 0.6, 0).tolist() == [0.5, 2.5]
    assert whole_circuit.crossings(times, values, 0.15, -1).tolist() == pytest.approx([2.875])


def write_raw(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack("<" + "d" * len(row), *row) for row in table)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_raw_file_is_read_by_name(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(clk)", "V(osc_clk)"],
              [(0.0, 0.1, 1.1), (1e-9, 0.2, 1.0), (2e-9, 0.3, 0.9)])
    waves = whole_circuit.read_raw(tmp_path / "a.raw")
    assert waves["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert waves["v(clk)"].tolist() == [0.1, 0.2, 0.3]
    assert waves["v(osc_clk)"].tolist() == [1.1, 1.0, 0.9]


def test_truncated_or_garbled_raw_file_fails(tmp_path):
    write_raw(tmp_path / "short.raw", ["time", "v(clk)"], [(0.0, 0.1), (1e-9, 0.2)], points=3)
    with pytest.raises(analog_bench.BenchError, match="not 2 x 3"):
        whole_circuit.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 0.0\n")
    with pytest.raises(analog_bench.BenchError, match="not a binary raw file"):
        whole_circuit.read_raw(tmp_path / "text.raw")


def test_good_run_passes():
    problems, figures = run_check("good_waves.txt", "good_log.txt")
    assert problems == []
    assert figures["edges"] == GOOD_COUNTS
    assert [count for _, count, _ in figures["windows"]] == GOOD_COUNTS
    assert figures["code"] == 13
    assert figures["pattern_errors"] == 0
    assert figures["cal_fault"] == 0
    # release at 1 us, cal_done 1 ns after the 53rd rising clk edge
    assert figures["cal_time_us"] == pytest.approx(27.126 - 1.00005, abs=1e-4)


def test_window_count_two_edges_off_fails():
    problems, _ = run_check("good_waves.txt", "off_by_two_log.txt")
    assert problems == [f"window 5 counted {GOOD_COUNTS[5] + 2}, the waveform holds "
                        f"{GOOD_COUNTS[5]} osc_clk edges"]


def test_window_count_one_edge_off_passes():
    text = (CASES / "good_log.txt").read_text().replace(
        f"window 5 count {GOOD_COUNTS[5]} ", f"window 5 count {GOOD_COUNTS[5] - 1} ")
    problems, _ = whole_circuit.check(read_waves(CASES / "good_waves.txt"), text,
                                      whole_circuit.CI, 1.2)
    assert problems == []


def test_windows_taken_a_cycle_off_fail():
    # one clk cycle later loses about half of each window's edges
    waves = read_waves(CASES / "good_waves.txt")
    early = waves["time"] < 1.5e-6
    waves["v(clk)"] = numpy.where(early, 0.0, waves["v(clk)"])
    problems, _ = whole_circuit.check(waves, (CASES / "good_log.txt").read_text(),
                                      whole_circuit.CI, 1.2)
    assert sum("osc_clk edges" in problem for problem in problems) == 12


def test_cal_fault_high_fails():
    problems, figures = run_check("fault_waves.txt", "good_log.txt")
    assert problems == ["cal_fault rose"]
    assert figures["cal_fault"] == 1


def test_eleven_windows_fail():
    problems, _ = run_check("good_waves.txt", "eleven_log.txt")
    assert problems == [f"the logic printed windows {list(range(11))}, not 0 to 11"]


def test_late_cal_done_fails():
    problems, _ = run_check("late_done_waves.txt", "good_log.txt")
    assert problems == ["cal_done rose 52 clk cycles after the synchronised release, not 51"]


def test_stopped_transient_fails():
    problems, _ = run_check("stopped_waves.txt", "good_log.txt")
    assert problems[0].startswith("the transient ended at 20.000 us")


def test_cosimulation_behind_fails():
    problems, _ = run_check("good_waves.txt", "behind_log.txt")
    assert problems == ["d_cosim: XSPICE time is behind vtime"]


def test_missing_vector_fails():
    waves = read_waves(CASES / "good_waves.txt")
    del waves["v(osc_clk)"]
    problems, _ = whole_circuit.check(waves, (CASES / "good_log.txt").read_text(),
                                      whole_circuit.CI, 1.2)
    assert problems == ["the waveform lacks v(osc_clk)"]


def test_iref_open_takes_the_fault_path(monkeypatch):
    monkeypatch.setenv("THEMBS_IREF", "open")
    problems, figures = run_check("iref_open_waves.txt", "iref_open_log.txt",
                                  fault_expected=True)
    assert problems == []
    assert figures["code"] == whole_circuit.RESET_CODE and figures["cal_fault"] == 1
    assert figures["edges"] == [0]
    # the good run is no pass of the fault path
    problems, _ = run_check("good_waves.txt", "good_log.txt", fault_expected=True)
    assert "cal_fault is low at the end with iref open" in problems
    assert any("not 10" in problem for problem in problems)
    assert any("not 0 to 0" in problem for problem in problems)
