import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "calibrated"
sys.path.insert(0, str(ROOT / "scripts"))
import analog_bench  # noqa: E402
import calibrated  # noqa: E402


def test_window_counts_are_read_through_progress_text():
    windows = calibrated.window_counts((CASES / "windows_log.txt").read_text())
    assert [window for window, _, _ in windows] == list(range(12))
    # an ideal 11.6 ns oscillator over 8 clk cycles gives 689.7 edges
    assert windows[0] == (0, 689, 16)
    assert all(count in (689, 690) for _, count, _ in windows)
    assert windows[-1] == (11, 690, 27)


def test_no_window_counts_in_a_log_without_them():
    assert calibrated.window_counts("Reference value :  1.0e-06\ndone_time = 8e-05\n") == []


def test_input_bridge_has_one_threshold():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": ".",
           "SIGNOFF_VDD": "1.2"}
    deck = calibrated.transient_deck(env, "logic.vvp")
    bridge = next(line for line in deck.splitlines() if "adc_bridge" in line)
    assert "in_low=0.6000 in_high=0.6000" in bridge
    # the trim bench's timing decks take the same line, so that the codes agree
    options = [line for line in deck.splitlines() if line.lower().startswith(".option")]
    assert analog_bench.TIMING_OPTIONS in options
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert tran.endswith(f" 0 {analog_bench.TIMING_STEP:.3e}")


def test_iref_open_deck_leaves_iref_open_and_ties_the_fault_to_the_bias(monkeypatch):
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": ".",
           "SIGNOFF_VDD": "1.2"}
    monkeypatch.setenv("THEMBS_IREF", "open")
    deck = calibrated.transient_deck(env, "logic.vvp")
    assert not any(line.startswith("ireference") for line in deck.splitlines())
    assert calibrated.pattern_start() < calibrated.PATTERN_START
    dut = next(line for line in deck.splitlines() if line.startswith("xdut"))
    assert " cal_fault " in dut
    monkeypatch.delenv("THEMBS_IREF")
    deck = calibrated.transient_deck(env, "logic.vvp")
    assert any(line.startswith("ireference") for line in deck.splitlines())
    assert calibrated.pattern_start() == calibrated.PATTERN_START


def test_sequence_follows_the_window():
    # 171 clk cycles with G = 12, as the plan's table gives, and 12 fewer per cycle of G
    assert calibrated.calibration_cycles(12) == 171
    assert calibrated.calibration_cycles(8) == 123
    assert calibrated.fault_cycles(12) == 20
    assert calibrated.PATTERN_START == pytest.approx(
        calibrated.RESET_RELEASE + (calibrated.calibration_cycles() + 5) * 500e-9 + 15.625e-9)
    assert calibrated.PATTERN_START_IREF_OPEN < calibrated.PATTERN_START


@pytest.mark.parametrize("start", [calibrated.PATTERN_START, calibrated.PATTERN_START_IREF_OPEN])
def test_no_fm0_edge_meets_a_clk_edge(start):
    # the clk source rises a quarter period in and falls half a period later
    half_period = calibrated.CLOCK_PERIOD / 2
    for index in range(len(calibrated.fm0.encode(calibrated.PATTERN_BITS)) + 1):
        edge = start + index * calibrated.HALF_BIT - calibrated.CLOCK_PERIOD / 4
        phase = edge % half_period
        assert min(phase, half_period - phase) > 15e-9


def test_logic_image_is_named_without_its_folder():
    # ngspice lowercases the .model line, so a folder with capitals would name no file
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": ".",
           "SIGNOFF_VDD": "1.2"}
    deck = calibrated.transient_deck(env, pathlib.Path("/tmp/Run Folder/Tt/thembs_cal.vvp"))
    model = next(line for line in deck.splitlines() if "d_cosim" in line)
    assert 'sim_args=["thembs_cal.vvp"]' in model


def test_window_lines_are_printed_once_as_they_come(capsys):
    text = (CASES / "windows_log.txt").read_text()
    half = text[:len(text) // 2]
    printed = analog_bench.print_progress(half, calibrated.WINDOW_LINE, 0)
    printed = analog_bench.print_progress(text, calibrated.WINDOW_LINE, printed)
    lines = capsys.readouterr().out.splitlines()
    assert printed == 12
    assert [int(line.split()[1]) for line in lines] == list(range(12))


def test_run_ngspice_prints_the_window_lines(tmp_path, fake_ngspice, capsys):
    fake_ngspice(CASES / "windows_log.txt")
    output = analog_bench.run_ngspice(tmp_path, "transient", "* deck\n.end\n",
                                      progress=calibrated.WINDOW_LINE)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 12 and lines[0].startswith("window 0 count 689")
    assert calibrated.window_counts(output)[-1] == (11, 690, 27)
