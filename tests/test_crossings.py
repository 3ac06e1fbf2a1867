import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

MET = """settle fast_hot_low: v_before=0.0030797..1.0776, error_pct=0.60385, slew_ns=27.895
row settle, met on the schematic: 0.603851 % (at most 5) at fast_hot_low
Not a sign-off. Schematic of sg13g2_buf_1; runs in build/signoff/x/spec
"""

STOPPED = """settle slow_cold_high: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4e-07
row settle, not measured: 1 of 1 runs gave no value: at slow_cold_high, ngspice: doAnalyses
Not a sign-off.
"""

DECK_LOG = """Circuit: * THEMBS settle
Error: measure  v_sample  find(AT) : out of interval
rise_time           =  2.29887e-08 targ=  1.18e-06 trig=  1.16e-06
error_pct = 0.603851
slew_ns = 27.8951
slew_ns = 30.1
"""

RECORD = """command = signoff sim crossings/thembs_crossings.toml settle --corner fast_hot_low
commit = 7613524
spice = clean
exit = 0
cpu_s = 21.2
"""


def test_plan_runs_blocks_everywhere_and_the_search_at_transistor_crossings():
    corners = crossings.crossing_corners()
    runs = crossings.plan(corners)
    names = [corner["name"] for corner in corners]
    for name in names:
        for bench in crossings.BLOCK_BENCHES:
            assert (name, bench) in runs
    searched = sorted(name for name, bench in runs if bench == "trim")
    assert searched == sorted(corner["name"] for corner in corners
                              if corner.get("cap", "typ") == "typ")
    assert searched


def test_crossings_are_not_the_locked_corners():
    locked = {"tt", "slow", "fast", "cmim_low", "cmim_high"}
    assert not locked & {corner["name"] for corner in crossings.crossing_corners()}


def test_command_benches_leave_samples_out():
    assert "--samples" in crossings.command("fast_hot_low", "trim")
    assert "--samples" not in crossings.command("fast_hot_low", "settle")
    words = crossings.command("fast_hot_low", "settle")
    assert words[words.index("--out") + 1] == "build/signoff/crossing_fast_hot_low_settle"


def test_a_met_run_gives_its_row_and_limit():
    rows, stop = crossings.read_log(MET, "settle", "fast_hot_low")
    assert stop is None
    assert rows["settle"] == {"status": "met on the schematic", "limit": "at most 5"}


def test_a_stopped_run_is_a_stop_and_its_row_not_measured():
    rows, stop = crossings.read_log(STOPPED, "settle", "slow_cold_high")
    assert stop.startswith("ngspice: doAnalyses: TRAN:  Timestep too small")
    assert rows["settle"]["status"] == "not measured"
    assert rows["settle"]["limit"] is None


def test_output_without_the_run_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_log(MET, "settle", "slow_cold_high")


def test_only_printed_figures_are_read():
    figures = crossings.read_figures(DECK_LOG)
    assert figures == {"error_pct": [0.603851], "slew_ns": [27.8951, 30.1]}
    assert crossings.number(figures["slew_ns"]) == "27.9 to 30.1"


def test_a_record_without_cpu_fails():
    assert crossings.read_record(RECORD)["cpu_s"] == "21.2"
    with pytest.raises(crossings.CrossingError):
        crossings.read_record(RECORD.replace("cpu_s = 21.2\n", ""))
    with pytest.raises(crossings.CrossingError):
        crossings.read_record(RECORD + "garbled\n")


def test_stopped_and_missing_runs_never_show_a_value():
    stopped = {"stop": "ngspice: timestep too small", "figures": {"error_pct": [0.0]},
               "rows": {}}
    assert crossings.cell(stopped, "error_pct", None) == "stopped"
    voided = {"stop": "the measure sel11_last found nothing", "figures": {}, "rows": {}}
    assert crossings.cell(voided, "start_ns", None) == "void"
    assert crossings.cell({"missing": True}, "error_pct", None) == "not run"
    quiet = {"stop": None, "figures": {}, "rows": {}}
    assert crossings.cell(quiet, "error_pct", None) == "not printed"


def test_every_table_figure_has_a_bench_of_the_plan():
    assert set(crossings.FIGURES) == set(crossings.BLOCK_BENCHES + crossings.SEARCH_BENCHES)


def test_rows_are_read_through_the_includes():
    rows = crossings.figure_rows()
    assert rows["settle"]["figure"] == "settle.error_pct"
    assert rows["osc_start"]["figure"] == "osc.start_ns"


def test_the_row_written_for_a_corner_is_preferred():
    rows = {"settle": {"figure": "settle.error_pct", "corners": ["tt", "slow", "fast"]},
            "settle_crossing": {"figure": "settle.error_pct", "corners": ["slow_cold_high"]},
            "settle_crossing_cmim": {"figure": "settle.error_pct",
                                     "corners": ["fast_cmim_low"]}}
    judged = {name: {"status": "met on the schematic", "limit": "at most 5"} for name in rows}
    for corner, expected in (("slow_cold_high", "settle_crossing"),
                             ("fast_cmim_low", "settle_crossing_cmim")):
        row, _ = crossings.row_of(judged, rows, "settle", "error_pct", corner)
        assert row == expected
    only_locked = {"settle": judged["settle"]}
    row, _ = crossings.row_of(only_locked, rows, "settle", "error_pct", "fast_cmim_low")
    assert row == "settle"
    assert crossings.row_of(judged, rows, "settle", "slew_ns", "fast_cmim_low") == (None, None)
