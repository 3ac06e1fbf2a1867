import os
import pathlib
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
sys.path.insert(0, str(ROOT / "scripts"))
import analog_bench  # noqa: E402
import reflection  # noqa: E402
import trim  # noqa: E402
import trim_search  # noqa: E402

THRESHOLD = 0.6
# the two windows of clock_steady.txt: boost, then a count of 1 us
STEADY_PLAN = [("ref0", 0.0, 100e-9, 1100e-9), ("ref1", 1100e-9, 1600e-9, 2600e-9)]


def clock(name):
    return trim.read_clock(CASES / name)


def test_every_clock_case_is_listed():
    listed = [line for line in (CASES / "clock.list").read_text().splitlines()
              if line and not line.startswith("#")]
    assert sorted(listed) == sorted(path.name for path in CASES.glob("clock_*.txt"))


def test_steady_windows_give_their_own_periods():
    # 12.5 ns then 15 ns, with the boost cycles at 30 ns left out of both
    times, values = clock("clock_steady.txt")
    periods = trim.periods_of(STEADY_PLAN, times, values, THRESHOLD)
    assert periods["ref0"] == pytest.approx(12.5e-9, rel=1e-6)
    assert periods["ref1"] == pytest.approx(15.0e-9, rel=1e-6)


def test_steady_count_matches_the_logic_window():
    times, values = clock("clock_steady.txt")
    periods = trim.periods_of(STEADY_PLAN, times, values, THRESHOLD)
    # both edges at 12.5 ns, 80 in each 500 ns clk cycle of the window
    assert trim_search.edge_count(periods["ref0"]) == pytest.approx(80.0 * trim_search.CYCLES,
                                                                    rel=1e-6)


def test_drift_takes_the_rest_of_the_window_at_the_last_period():
    # 90 cycles in the first microsecond (50 of 10 ns, 40 of 12.5 ns), then the rest of
    # the window at 12.5 ns. The plain mean would read 11.1 ns, the last period 12.5 ns.
    times, values = clock("clock_drift.txt")
    edges = trim.rising_edges(times, values, THRESHOLD)
    period = trim.window_period(edges, 100e-9, 1100e-9)
    cycles = 90 + (trim.WINDOW - 1e-6) / 12.5e-9
    assert period == pytest.approx(trim.WINDOW / cycles, rel=1e-3)
    # a 6 us window (G = 12) reads 490 cycles
    assert trim.window_period(edges, 100e-9, 1100e-9, window=6e-6) == pytest.approx(
        6000e-9 / 490, rel=1e-3)


def test_rising_edges_interpolate_at_the_threshold():
    edges = trim.rising_edges([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.0, 1.2, 1.2, 0.0], THRESHOLD)
    assert edges == [pytest.approx(1.5)]


@pytest.mark.parametrize("name", ["clock_truncated.txt", "clock_dead.txt"])
def test_short_or_dead_waveform_fails(name):
    times, values = clock(name)
    with pytest.raises(analog_bench.BenchError):
        trim.periods_of(STEADY_PLAN, times, values, THRESHOLD)


@pytest.mark.parametrize("name", ["clock_garbled.txt", "clock_empty.txt", "clock_absent.txt"])
def test_garbled_empty_or_absent_waveform_fails(name):
    with pytest.raises(analog_bench.BenchError):
        clock(name)


def test_rusage_is_read():
    cost = trim.run_cost((CASES / "log_finished.txt").read_text())
    assert cost == {"analysis_s": 224.16, "points": 71871.0, "iterations": 217834.0}


def test_missing_rusage_fails():
    with pytest.raises(analog_bench.BenchError):
        trim.run_cost((CASES / "log_no_rusage.txt").read_text())


def test_stopped_transient_is_seen():
    assert analog_bench.FAILED_RUN.search((CASES / "log_stopped.txt").read_text())
    assert not analog_bench.FAILED_RUN.search((CASES / "log_finished.txt").read_text())


def test_run_ngspice_fails_on_a_stopped_transient(tmp_path, fake_ngspice):
    fake_ngspice(CASES / "log_stopped.txt")
    with pytest.raises(analog_bench.BenchError, match="(?i)timestep too small"):
        analog_bench.run_ngspice(tmp_path, "code08", "* deck\n.end\n")


def test_run_ngspice_passes_a_finished_transient(tmp_path, fake_ngspice):
    fake_ngspice(CASES / "log_finished.txt")
    output = analog_bench.run_ngspice(tmp_path, "code08", "* deck\n.end\n")
    assert "Transient timepoints" in output


def test_run_ngspice_leaves_an_idle_deck_to_idle_cores(tmp_path, fake_ngspice):
    fake_ngspice(body="chrt -p $$")
    output = analog_bench.run_ngspice(tmp_path, "whole1", "* deck\n.end\n", idle=True)
    assert "SCHED_IDLE" in output
    output = analog_bench.run_ngspice(tmp_path, "whole0", "* deck\n.end\n")
    assert "SCHED_OTHER" in output


def test_run_ngspice_lowers_the_priority_it_is_given(tmp_path, fake_ngspice):
    fake_ngspice(body="echo niceness $(nice)")
    base = os.nice(0)
    output = analog_bench.run_ngspice(tmp_path, "code08", "* deck\n.end\n", niceness=5)
    assert f"niceness {min(base + 5, 19)}" in output


def test_raise_priority_gives_an_idle_process_the_bench_policy():
    process = subprocess.Popen(["sleep", "5"],
                               preexec_fn=lambda: analog_bench.lower_priority(idle=True))
    try:
        assert os.sched_getscheduler(process.pid) == os.SCHED_IDLE
        trim.raise_priority(process)
        expected = os.sched_getscheduler(0) if trim.can_raise() else os.SCHED_IDLE
        assert os.sched_getscheduler(process.pid) == expected
    finally:
        process.kill()
        process.wait()
    # a process that has ended is left alone
    trim.raise_priority(process)


def test_value_of_reads_one_figure_and_fails_without_it():
    output = "x = 1\nperiod = 1.25e-08\n"
    assert analog_bench.value_of(output, "period") == 1.25e-08
    with pytest.raises(analog_bench.BenchError):
        analog_bench.value_of(output, "missing")
    with pytest.raises(analog_bench.BenchError):
        analog_bench.value_of("period = 1.2.5\n", "period")


def ac_figures(name, codes=(15, 16, 17)):
    return trim.reflection_by_code(analog_bench.antenna_lines(), (CASES / name).read_text(),
                                   list(codes))


def test_ac_figures_per_code():
    # 15 is 10 ohm below the centre, 16 centred, 17 with 5 ohm of loss in state 0
    figures = ac_figures("ac_three_codes.txt")
    assert figures[15]["mag_diff"] == pytest.approx(0.1419, abs=2e-4)
    assert figures[15]["d_ohm"] == pytest.approx(-9.914, abs=2e-3)
    assert figures[16]["mag_diff"] == pytest.approx(0.001238, abs=2e-6)
    assert figures[16]["separation"] == pytest.approx(0.8000, abs=2e-4)
    assert figures[17]["separation"] == pytest.approx(0.7700, abs=2e-4)


def test_worst_over_codes_of_the_ac_cases():
    worst = trim.worst(ac_figures("ac_three_codes.txt"))
    assert worst["worst_code"] == 15
    assert worst["mag_diff"] == pytest.approx(0.1419, abs=2e-4)
    assert worst["d_ohm"] == pytest.approx(-9.914, abs=2e-3)
    assert worst["a_ohm"] == pytest.approx(50.0, abs=1e-6)
    assert worst["separation"] == pytest.approx(0.7700, abs=2e-4)
    assert worst["absorbed_0"] == pytest.approx(0.7359, abs=2e-4)
    assert worst["absorbed_1"] == pytest.approx(0.7994, abs=2e-4)


@pytest.mark.parametrize("name", ["ac_missing.txt", "ac_garbled.txt"])
def test_missing_or_garbled_ac_result_fails(name):
    with pytest.raises(reflection.ReflectionError):
        ac_figures(name)


def figure_set(separation, mag_diff, absorbed_0, absorbed_1, d_ohm, a_ohm):
    return {"separation": separation, "mag_diff": mag_diff, "absorbed_0": absorbed_0,
            "absorbed_1": absorbed_1, "d_ohm": d_ohm, "a_ohm": a_ohm}


LOW = figure_set(0.70, 0.010, 0.80, 0.77, 0.5, 48.0)
HIGH = figure_set(0.75, 0.030, 0.78, 0.79, -2.0, 52.0)


@pytest.mark.parametrize("first, second", [(LOW, HIGH), (HIGH, LOW)])
def test_worst_takes_each_figure_in_either_order(first, second):
    worst = trim.worst({11: first, 12: second})
    assert worst["separation"] == 0.70
    assert worst["mag_diff"] == 0.030
    assert worst["absorbed_0"] == 0.78
    assert worst["absorbed_1"] == 0.77
    # d and a come with the worst magnitude difference, whichever code holds it
    assert (worst["d_ohm"], worst["a_ohm"]) == (-2.0, 52.0)
    assert worst["worst_code"] == (12 if second is HIGH else 11)


def test_worst_of_nothing_fails():
    with pytest.raises(analog_bench.BenchError):
        trim.worst({})


def subcircuit_names(text, name):
    return [line.split()[0] for line in trim.subcircuit_lines(text, name)[1:-1]]


def test_timing_top_drops_the_array_and_what_only_it_uses():
    text = trim.timing_top((CASES / "analog_small.sp").read_text(),
                           (CASES / "core_small.sp").read_text())
    # the kit cells that fed only the array's drivers go with them
    assert subcircuit_names(text, "thembs_timing") == [
        "xdrive_rep_base", "xcore", "rhold_gate_base", "rhold_gate_trim0"]
    assert ".subckt thembs_timing rf iref state boost trim0 osc_clk vdd vss" in text
    assert ("xcore rf replica ref0 ref1 gate_base gate_trim0 rep_base vss thembs_core_timing"
            in text)
    assert "rhold_gate_trim0 gate_trim0 vss 1k" in text
    # the core keeps its ports, the replica and the references, without the array
    assert (".subckt thembs_core_timing rf replica ref0 ref1 gate_base gate_trim0 rep_base vss"
            in text)
    assert subcircuit_names(text, "thembs_core_timing") == [
        "xmos_rep_base_0", "xslice_rep_base", "xcref0_0"]


def test_timing_top_of_the_project_keeps_the_timed_blocks():
    text = trim.timing_top((ROOT / "spice" / "thembs_analog.sp").read_text(),
                           (ROOT / "spice" / "thembs_core.sp").read_text())
    names = set(subcircuit_names(text, "thembs_timing"))
    assert {"xbias", "xosc", "xcore", "xdrive_rep_base", "xbuffer_clock"} <= names
    assert len([name for name in names if name.startswith("xdrive_rep_")]) == 6
    assert not [name for name in names if trim.ARRAY_DRIVER.match(name)]
    assert "xinput_base" not in names
    core = subcircuit_names(text, "thembs_core_timing")
    assert len([name for name in core if name.startswith("xmos_rep_")]) == 13
    assert not [name for name in core if name.startswith(("xmos_base", "xmos_trim", "xslice_base",
                                                          "xslice_trim"))]
    assert len([name for name in core if name.startswith("xcref")]) == 4


def test_timing_top_without_array_drivers_fails():
    with pytest.raises(analog_bench.BenchError):
        trim.timing_top((CASES / "analog_no_drivers.sp").read_text(),
                        (CASES / "core_small.sp").read_text())


def source_level(deck, node, time):
    """Level of a bench source's pwl at a time, linearly interpolated."""
    match = re.search(rf"^v{node} {node}_source 0 pwl\(([^)]*)\)", deck, re.MULTILINE)
    numbers = [float(value) for value in match.group(1).split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        if time0 <= time <= time1:
            return value0 + (value1 - value0) * (time - time0) / (time1 - time0)
    return points[-1][1]


def test_timing_deck_sets_each_window():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_VDD": "1.2"}
    loads = ["ref0", "ref1", (16, 0), (16, 1)]
    deck = trim.timing_deck(env, "", "thembs_timing", 16, loads, "clock.txt", first_state=1)
    expected = {"ref0": (1.2, 0.0, 0.0), "ref1": (0.0, 1.2, 0.0), (16, 0): (0.0, 0.0, 0.0),
                (16, 1): (0.0, 0.0, 1.2)}
    for load, start, counted, end in trim.window_plan(loads):
        middle = (counted + end) / 2
        sel0, sel1, state = expected[load]
        assert source_level(deck, "sel0", middle) == pytest.approx(sel0)
        assert source_level(deck, "sel1", middle) == pytest.approx(sel1)
        assert source_level(deck, "state", middle) == pytest.approx(state)
        assert source_level(deck, "boost", (start + counted) / 2) == pytest.approx(1.2)
        assert source_level(deck, "boost", middle) == pytest.approx(0.0)
    # the deck starts in state 1, so the first window sees a change of state
    assert source_level(deck, "state", 0.0) == pytest.approx(1.2)
    assert source_level(deck, "osc_en", trim.FIRST_WINDOW) == pytest.approx(1.2)
    assert "vtrim4 trim4_source 0 dc 1.2" in deck and "vtrim3 trim3_source 0 dc 0.0" in deck
    assert f"tran {trim.STEP:.3e}" in deck and re.search(r"^tran \S+ \S+ 0 \S+$", deck, re.M)


# A fake ngspice for the whole bench. Windows read edges x per window: references 1000.5 and
# 600.5, the replica at code c 1000.5 + 6 (16 - c) and 600.5 + 3 (16 - c), so the search's
# nominal code is 15, codes 15 and 16 are reachable, and 9 counts lie between codes.
def edges_of(load):
    if load == "ref0":
        return 1000.5
    if load == "ref1":
        return 600.5
    code, state = load
    return 1000.5 + 6 * (16 - code) if state == 0 else 600.5 + 3 * (16 - code)


def plan_of(text):
    """The fake's window plan from the deck's title line."""
    title = text.splitlines()[0]
    loads = []
    for name, code, state in re.findall(r"(ref0|ref1|code (\d+) state (\d))", title):
        loads.append(name if not code else (int(code), int(state)))
    whole = re.search(r"whole window, state (\d)", title)
    if whole:
        return trim.whole_plans(loads[0][0])[int(whole.group(1))]
    return trim.window_plan(loads)


def write_clock(path, plan, stop_early=False, shortfalls=(0.0, 0.0)):
    """Each load at its own period. With shortfalls, each state's window past its first
    MEASURE runs slower, so that the whole window reads that many counts fewer."""
    lines, time = [], 0.0
    for load, start, counted, end in plan:
        period = 2 * trim.WINDOW / edges_of(load)
        later = period
        if not isinstance(load, str) and end - counted > 2 * trim.MEASURE:
            rest = (edges_of(load) - shortfalls[load[1]]) / 2 - trim.MEASURE / period
            later = (trim.WINDOW - trim.MEASURE) / rest
        time = max(time, counted)
        while time < end:
            if time > counted + trim.MEASURE:
                period = later
            fall = time + period / 2
            lines += [f" {time:.12e}  0.0 ", f" {time + 0.1e-9:.12e}  1.2 ",
                      f" {fall:.12e}  1.2 ", f" {fall + 0.1e-9:.12e}  0.0 "]
            time += period
    lines.append(f" {time:.12e}  0.0 ")
    if stop_early:
        lines = lines[:len(lines) // 2]
    path.write_text("\n".join(lines) + "\n")


def ac_results(deck):
    lines = []
    for label in re.findall(r'echo "(code\d+_state\d)_freq', deck):
        code, state = map(int, re.match(r"code(\d+)_state(\d)", label).groups())
        reactance = (-300 if state == 0 else -200) - 2 * (code - 15)
        lines += [f"{label}_freq = 9.15e8", f"{label}_re = 50", f"{label}_im = {reactance}"]
    return "\n".join(lines) + "\n"


class FakeNgspice:
    def __init__(self, broken=None, shortfalls=(0.0, 0.0)):
        self.broken = broken
        self.shortfalls = shortfalls
        self.decks = []
        self.first_states = {}

    def __call__(self, folder, name, text, **options):
        self.decks.append(name)
        state = re.search(r"^vstate state_source 0 pwl\((\S+) (\S+)", text, re.M | re.I)
        if state:
            self.first_states[name] = int(float(state.group(2)) > 0)
        self.options = {**getattr(self, "options", {}), name: options}
        (folder / f"{name}.sp").write_text(text)
        log = (CASES / "log_finished.txt").read_text()
        if name == "ac":
            output = ac_results(text)
            if self.broken == "ac":
                output = output.replace("code16_state1_im", "code16_state1_imag")
            return output
        clock_file = folder / re.search(r"^wrdata (\S+)", text, re.MULTILINE).group(1)
        plan = plan_of(text)
        if self.broken == "stale" and name == "code08":
            return log
        write_clock(clock_file, plan, stop_early=self.broken == name, shortfalls=self.shortfalls)
        return log


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    # no deck ahead of the search unless a test asks for it
    monkeypatch.setattr(trim, "idle_cores", lambda: 0)
    monkeypatch.setattr(trim, "can_raise", lambda: True)
    return tmp_path


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_whole_bench_on_a_fake_ngspice(bench_folder, monkeypatch, capsys):
    fake = FakeNgspice()
    monkeypatch.setattr(trim.bench, "run_ngspice", fake)
    assert trim.entry() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["code"] == 15
    assert figures["codes_reachable"] == 2
    assert figures["counts_per_lsb_visited"] == pytest.approx(9.0, abs=1e-3)
    window_ns = 2 * trim.WINDOW * 1e9
    assert figures["period_ref0_ns"] == pytest.approx(window_ns / 1000.5, rel=1e-5)
    assert figures["period_ref1_ns"] == pytest.approx(window_ns / 600.5, rel=1e-5)
    # code 16 sits 2 ohm further from the centre than code 15 and is the worst
    expected = reflection.figures(complex(50, -302), complex(50, -202),
                                  complex(50, 2 * 3.141592653589793 * 915e6 * 43.5e-9), 50)
    assert figures["mag_diff"] == pytest.approx(expected["mag_diff"], rel=1e-4)
    assert figures["d_ohm"] == pytest.approx(expected["d_ohm"], abs=1e-3)
    assert fake.decks[0] == "references" and fake.decks[-1] == "ac"
    assert len(fake.decks) == len(set(fake.decks))


@pytest.mark.parametrize("broken", ["code08", "whole0", "whole1", "stale", "ac"])
def test_whole_bench_fails_on_a_broken_run(bench_folder, monkeypatch, broken):
    if broken == "stale":
        # a waveform left from an earlier run must not stand in for this one's
        write_clock(bench_folder / "code08_clock.txt", trim.window_plan([(8, 0), (8, 1)]))
    monkeypatch.setattr(trim.bench, "run_ngspice", FakeNgspice(broken))
    assert trim.entry() == 1


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim.entry() == 1


def test_ac_deck_sets_state_and_code_of_each_run():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_VDD": "1.2"}
    deck = analog_bench.ac_deck(env, [("code13_state1", 1, 13), ("code16_state0", 0, 16)])
    control = deck.split(".control")[1].splitlines()
    first = control[:control.index('echo "code13_state1_freq = $&load_freq"')]
    assert "alter vstate dc=1.2" in first
    # 13 is 01101 from trim4 down to trim0
    for node, level in zip(analog_bench.TRIM_NODES, (0.0, 1.2, 1.2, 0.0, 1.2)):
        assert f"alter v{node} dc={level}" in first
    second = control[len(first):]
    assert "alter vstate dc=0.0" in second and "alter vtrim4 dc=1.2" in second
    assert "alter vtrim0 dc=0.0" in second
    assert "vboost boost_source 0 dc 0" in deck and "vosc_en osc_en_source 0 dc 0" in deck


def test_timing_deck_keeps_the_header_tolerance():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_VDD": "1.2"}
    deck = trim.timing_deck(env, "", "thembs_timing", 16, [(16, 0), (16, 1)], "clock.txt")
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    options = re.findall(r"^\.option.*$", deck, re.MULTILINE | re.IGNORECASE)
    # the product-length whole-circuit run takes the same line, so that the codes agree
    assert options == [analog_bench.TIMING_OPTIONS]
    assert "method=gear" in options[0] and "reltol" not in options[0]
    # gear under the 0.05 ns cap (design notes, Trim bench)
    assert re.search(r"^tran \S+ \S+ 0 5\.000e-11$", deck, re.MULTILINE)
    ac = analog_bench.ac_deck(env, [("a", 0, 16)])
    assert ".option klu" not in ac and "reltol" not in ac


def test_visited_counts_per_lsb_is_the_least_span():
    totals = {8: 1200.0, 12: 1160.0, 14: 1150.0, 15: 1141.0, 16: 1130.0}
    window = 2 * trim_search.CYCLES * trim_search.CLOCK_PERIOD

    def period_of(load):
        code, _ = load
        return window / (totals[code] / 2)

    # spans of 4, 2, 1 and 1 codes read 10, 5, 9 and 11 counts per LSB
    assert trim.visited_counts_per_lsb(period_of, [16, 8, 12, 14, 15]) == pytest.approx(5.0)
    assert trim.visited_counts_per_lsb(period_of, [15, 14, 16, 12, 8, 16]) == pytest.approx(5.0)
    with pytest.raises(analog_bench.BenchError):
        trim.visited_counts_per_lsb(period_of, [16, 16])


def test_whole_bench_widens_the_walk_by_the_shortfall(bench_folder, monkeypatch, capsys):
    # state 0 reads 10 counts fewer over the whole window, so code 15's 1006 + 603 can fall
    # to 1599 below the references' 1600 and clear, and code 14 joins the reachable set
    fake = FakeNgspice(shortfalls=(10.0, 0.0))
    monkeypatch.setattr(trim.bench, "run_ngspice", fake)
    assert trim.entry() == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["shortfall_state0_counts"] == pytest.approx(10.0, abs=0.05)
    assert figures["shortfall_state1_counts"] == pytest.approx(0.0, abs=0.05)
    assert figures["code"] == 15 and figures["code_rtl"] == 15
    assert figures["codes_reachable"] == 3 and figures["codes_reachable_sampled"] == 2
    assert "codes = 14 15 16" in output.err


def test_whole_bench_prints_the_steady_figures(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(trim.bench, "run_ngspice", FakeNgspice())
    assert trim.entry() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["shortfall_state0_counts"] == pytest.approx(0.0, abs=0.05)
    assert figures["shortfall_state1_counts"] == pytest.approx(0.0, abs=0.05)
    # the logic's fixed sequence from release to cal_done, with no fault (design review R20)
    assert figures["cal_time_us"] == pytest.approx(86.25, abs=1e-6)
    # the reset code sits 2 ohm off the centre at code 15
    expected = reflection.figures(complex(50, -302), complex(50, -202),
                                  complex(50, 2 * 3.141592653589793 * 915e6 * 43.5e-9), 50)
    assert figures["mag_diff_untrimmed"] == pytest.approx(expected["mag_diff"], rel=1e-4)


def test_whole_windows_run_as_two_decks(bench_folder, monkeypatch, capsys):
    fake = FakeNgspice(shortfalls=(4.0, -2.0))
    monkeypatch.setattr(trim.bench, "run_ngspice", fake)
    assert trim.entry() == 0
    figures = printed(capsys.readouterr().out)
    assert {"whole0", "whole1"} <= set(fake.decks) and "whole" not in fake.decks
    # both start on idle cores beside the search's walk over every reading
    assert fake.options["whole1"]["idle"] is True
    assert fake.options["whole0"]["idle"] is True
    # every deck of the bench gives way to the whole-circuit runs
    assert all(options["niceness"] == trim.TRIM_NICENESS for options in fake.options.values())
    assert figures["shortfall_state0_counts"] == pytest.approx(4.0, abs=0.05)
    assert figures["shortfall_state1_counts"] == pytest.approx(-2.0, abs=0.05)
    plans = trim.whole_plans(15)
    # part of state 0, state 1 after a state-0 window as short as the search's
    assert plans[0][-1][3] - plans[0][-1][2] == pytest.approx(trim.WHOLE_STATE0)
    assert trim.WHOLE_STATE0 < trim.WINDOW and trim.WHOLE_DEGREE == {0: 2, 1: 1}
    assert plans[1][0][3] - plans[1][0][2] == pytest.approx(trim.MEASURE)
    assert plans[1][-1][2] - plans[1][-1][1] == pytest.approx(trim.WHOLE_BOOST)
    assert plans[1][-1][3] - plans[1][-1][2] == pytest.approx(trim.WHOLE_STATE1)
    # both start in state 1, so that the state-0 window follows a change of state
    assert (fake.first_states["whole0"], fake.first_states["whole1"]) == (1, 1)


def test_next_trials_follow_the_binary_search():
    assert trim.next_trials(16) == [8, 24]
    assert trim.next_trials(24) == [20, 28]
    assert trim.next_trials(2) == [1, 3]
    assert trim.next_trials(13) == [] and trim.next_trials(0) == []


def test_decks_ahead_leave_the_figures_as_they_are(bench_folder, monkeypatch, capsys):
    alone = FakeNgspice(shortfalls=(10.0, 0.0))
    monkeypatch.setattr(trim.bench, "run_ngspice", alone)
    assert trim.entry() == 0
    expected = printed(capsys.readouterr().out)
    ahead = FakeNgspice(shortfalls=(10.0, 0.0))
    monkeypatch.setattr(trim.bench, "run_ngspice", ahead)
    monkeypatch.setattr(trim, "idle_cores", lambda: 8)
    assert trim.entry() == 0
    figures = printed(capsys.readouterr().out)
    del expected["cpu_s"], figures["cpu_s"]
    assert figures == expected
    # codes 8 and 24 were timed beside the references, and some code that the search never
    # asked for was timed ahead at the lower priority
    assert {"code08", "code24"} <= set(ahead.decks)
    extra = set(ahead.decks) - set(alone.decks)
    assert extra
    assert all(ahead.options[name]["idle"] is True for name in extra)


class Released:
    """A stand-in for a deck's process that runs until it is killed or its priority is
    raised."""

    pid = 1

    def __init__(self):
        self.started = threading.Event()
        self.release = threading.Event()
        self.killed = False

    def poll(self):
        return 0 if self.release.is_set() else None

    def kill(self):
        self.killed = True
        self.release.set()

    def simulate(self, idle, started):
        started(self)
        self.started.set()
        assert self.release.wait(5)
        if self.killed:
            raise analog_bench.BenchError("killed")
        return idle


def test_deck_ahead_runs_idle_until_asked_for(monkeypatch):
    process = Released()
    raised = []
    monkeypatch.setattr(trim, "can_raise", lambda: True)
    monkeypatch.setattr(trim, "raise_priority",
                        lambda which: (raised.append(which), which.release.set()))
    with ThreadPoolExecutor(max_workers=1) as pool:
        deck = trim.Ahead(pool, process.simulate)
        assert process.started.wait(5)
        assert deck.result() is True
        deck.close()
    assert raised == [process] and not process.killed


def test_deck_ahead_never_asked_for_is_stopped():
    process = Released()
    with ThreadPoolExecutor(max_workers=1) as pool:
        deck = trim.Ahead(pool, process.simulate)
        assert process.started.wait(5)
        deck.close()
    assert process.killed


def test_extrapolated_period_follows_a_linear_drift():
    # the frequency falls linearly from 150 to 140 MHz over the window
    start, window = 1e-6, trim.WINDOW

    def frequency(time):
        return 150e6 - 10e6 * (time - start) / window

    edges, time = [start], start
    while time < start + window:
        time += 1 / frequency(time)
        edges.append(time)
    cycles = (150e6 + 140e6) / 2 * window
    period = trim.extrapolated_period(edges, start, start + trim.WHOLE_STATE1)
    assert window / period == pytest.approx(cycles, abs=0.05)
    # the whole window simulated gives its own mean
    assert trim.window_period(edges, start, start + window) == pytest.approx(window / cycles,
                                                                             rel=1e-5)


def test_extrapolated_period_follows_a_curving_drift_with_a_parabola():
    # the frequency falls from 180 MHz ever faster, by 9 MHz over the window
    start, window = 1e-6, trim.WINDOW

    def frequency(time):
        return 180e6 - 9e6 * ((time - start) / window) ** 2

    edges, time = [start], start
    while time < start + window:
        time += 1 / frequency(time)
        edges.append(time)
    cycles = (180e6 - 9e6 / 3) * window
    end = start + trim.WHOLE_STATE0
    parabola = trim.extrapolated_period(edges, start, end, degree=2)
    assert window / parabola == pytest.approx(cycles, abs=0.05)
    # a line misses the curve
    line = trim.extrapolated_period(edges, start, end)
    assert window / line - cycles > 1


def test_extrapolated_period_needs_edges_in_its_last_half():
    edges = [1e-6 + index * 10e-9 for index in range(60)]
    with pytest.raises(analog_bench.BenchError):
        trim.extrapolated_period(edges, 1e-6, 3e-6)


PLAYBACK_CASES = ROOT / "tests" / "cases" / "playback"


def played(folder, name, reachable, periods_name=None):
    table = (PLAYBACK_CASES / name).read_text()
    periods = trim_search.read_periods(PLAYBACK_CASES / (periods_name or name), complete=False)
    return trim.playback(folder, periods, reachable, table=table)


def test_playback_keeps_the_known_code(tmp_path):
    code, cal_time = played(tmp_path, "known_17.txt", {17})
    assert code == 17
    assert cal_time == pytest.approx(86.25e-6, abs=1e-12)
    log = (tmp_path / "playback" / "vvp.log").read_text()
    windows, _, _ = trim.read_playback(log)
    # the trials of centre_16_9, the last one kept
    assert [load for load, _ in windows][2::2] == [(16, 0), (24, 0), (20, 0), (18, 0), (17, 0)]


def test_playback_exempts_the_untimed_code_of_the_hand_over(tmp_path):
    code, _ = played(tmp_path, "bottom_0.txt", {0})
    assert code == 0


def test_playback_fails_on_a_counted_load_not_timed(tmp_path):
    with pytest.raises(analog_bench.BenchError, match="untimed load code 18 state 0"):
        played(tmp_path, "lacks_18_0.txt", {17})


def test_playback_fails_on_a_garbled_table(tmp_path):
    with pytest.raises(analog_bench.BenchError, match="garbled line period 17 1 14,39"):
        played(tmp_path, "garbled.txt", {17}, periods_name="known_17.txt")


def test_playback_fails_on_a_code_outside_the_reachable_set(tmp_path):
    with pytest.raises(analog_bench.BenchError, match="code 17 is not reachable"):
        played(tmp_path, "known_17.txt", {16, 18})


def test_playback_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(analog_bench.BenchError, match="iverilog is not installed"):
        played(tmp_path, "known_17.txt", {17})


PLAYBACK_FIGURES = {"windows": 12, "code": 17, "cal_fault": 0, "cal_done_ns": 86250,
                    "failures": 0}
# counts of centre_16_9: references 1210 + 832, then 16, 24, 20, 18 and 17
PLAYBACK_COUNTS = [("ref0", 1210), ("ref1", 832), ((16, 0), 1219), ((16, 1), 837),
                   ((24, 0), 1170), ((24, 1), 813), ((20, 0), 1194), ((20, 1), 825),
                   ((18, 0), 1207), ((18, 1), 831), ((17, 0), 1213), ((17, 1), 834)]


def known_periods():
    return trim_search.read_periods(PLAYBACK_CASES / "known_17.txt", complete=False)


def test_judge_passes_the_logic_own_counts():
    trim.judge_playback(PLAYBACK_COUNTS, dict(PLAYBACK_FIGURES), [], known_periods(), {17})


@pytest.mark.parametrize("index, count", [(4, 1171), (4, 1168), (11, 832)])
def test_judge_fails_a_count_off_its_load(index, count):
    # code 24 in state 0 is 1169.6 edges, code 17 in state 1 833.7
    windows = list(PLAYBACK_COUNTS)
    windows[index] = (windows[index][0], count)
    with pytest.raises(analog_bench.BenchError, match=f"window {index} read {count}"):
        trim.judge_playback(windows, dict(PLAYBACK_FIGURES), [], known_periods(), {16, 17})


def test_judge_fails_when_the_rule_keeps_another_code():
    # code 17's pair at 1213 + 834 keeps the bit, so the rule gives 17 where the logic said 16
    figures = dict(PLAYBACK_FIGURES, code=16)
    with pytest.raises(analog_bench.BenchError, match="keeps code 17, the logic 16"):
        trim.judge_playback(PLAYBACK_COUNTS, figures, [], known_periods(), {16, 17})


@pytest.mark.parametrize("name, value", [("cal_fault", 1), ("failures", 1)])
def test_judge_fails_on_a_fault_or_a_failure(name, value):
    figures = dict(PLAYBACK_FIGURES, **{name: value})
    with pytest.raises(analog_bench.BenchError):
        trim.judge_playback(PLAYBACK_COUNTS, figures, [], known_periods(), {17})


def test_judge_fails_on_windows_out_of_the_search_order():
    windows = list(PLAYBACK_COUNTS)
    windows[4], windows[6] = windows[6], windows[4]
    with pytest.raises(analog_bench.BenchError, match="not the search's trials"):
        trim.judge_playback(windows, dict(PLAYBACK_FIGURES), [], known_periods(), {17})


@pytest.mark.parametrize("log", [
    "window 0 load ref0 count 1210\ncode = 17\ncal_fault = 0\ncal_done_ns = 86250\n",
    "window 0 load ref0 count 1210\nwindows = 1\ncode = 17\ncal_fault = 0\n"
    "cal_done_ns = 86250\nfailures = 0\ncode = 17\n",
    "window 1 load ref0 count 1210\nwindows = 1\ncode = 17\ncal_fault = 0\n"
    "cal_done_ns = 86250\nfailures = 0\n",
    "window 0 load ref0 count 12x0\nwindows = 1\ncode = 17\ncal_fault = 0\n"
    "cal_done_ns = 86250\nfailures = 0\n",
    "window 0 load ref0 count 1210\nwindows = 2\ncode = 17\ncal_fault = 0\n"
    "cal_done_ns = 86250\nfailures = 0\n",
])
def test_garbled_or_incomplete_playback_log_fails(log):
    with pytest.raises(analog_bench.BenchError):
        trim.read_playback(log)


def test_whole_bench_widens_the_walk_upwards_on_a_negative_shortfall(bench_folder, monkeypatch,
                                                                      capsys):
    # state 1 reads 10 counts more over the whole window, so code 16's 1000 + 600 can rise
    # to 1610 above the references' 1602 and keep its bit, and code 17 joins
    monkeypatch.setattr(trim.bench, "run_ngspice", FakeNgspice(shortfalls=(0.0, -10.0)))
    assert trim.entry() == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["shortfall_state1_counts"] == pytest.approx(-10.0, abs=0.05)
    assert figures["code"] == 15
    assert "codes = 15 16 17" in output.err
