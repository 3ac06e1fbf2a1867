import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIODS = ROOT / "tests" / "cases" / "periods"
sys.path.insert(0, str(ROOT / "scripts"))
import whole_circuit  # noqa: E402
import trim_search  # noqa: E402

CASES = ["centre_16_9_rounds_up", "state_follows_fm0", "centre_3_9_rounds_up",
         "centre_27_9_rounds_up", "centre_8_1_rounds_down", "centre_0_2_bottom",
         "centre_30_8_top", "dead_oscillator", "runaway_oscillator", "starved_oscillator",
         "oscillator_dies_mid_search", "oscillator_stops_in_boost", "replica_stops_in_boost"]
TABLES = [line.strip() for line in (PERIODS / "cases.list").read_text().splitlines()
          if line.strip() and not line.startswith("#")]
TABLE_LINE = re.compile(r"^TABLE (\S+) DONE code (\d+) fault ([01]) after (\d+) ns counts((?: \d+)*)$",
                        re.MULTILINE)
LIMIT_NS = 100_000
# reset release at a falling clk edge, then two rising edges through the synchroniser
SYNCHRONISER_NS = 750


def build(folder):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = folder / "thembs_cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image),
                    str(ROOT / "rtl" / "thembs_cal.sv"), str(ROOT / "tests" / "thembs_cal_tb.sv")],
                   check=True)
    return image


def simulate(image, *plusargs):
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                          timeout=300, check=True)
    assert re.search(r"^\d+ passed, \d+ failed$", done.stdout, re.MULTILINE), done.stdout
    return done.stdout


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("icarus"))


@pytest.fixture(scope="module")
def outcome(image):
    log = simulate(image, f"+periods={PERIODS}")
    results = dict(re.findall(r"^CASE (\S+) (PASS|FAIL)", log, re.MULTILINE))
    tables = {}
    for name, code, fault, took, counts in TABLE_LINE.findall(log):
        tables[name] = {"code": int(code), "fault": int(fault), "ns": int(took),
                        "counts": [int(count) for count in counts.split()]}
    return results, tables, log


@pytest.mark.parametrize("case", CASES)
def test_calibration_case(outcome, case):
    results, _, log = outcome
    assert results.get(case) == "PASS", log


def trials(code):
    """Trial codes of the five steps that end in code, MSB first."""
    return [(code >> bit + 1 << bit + 1) | 1 << bit for bit in range(4, -1, -1)]


@pytest.mark.parametrize("case", TABLES)
def test_table_case_matches_search(outcome, case):
    _, tables, log = outcome
    assert case in tables, log
    icarus = tables[case]
    search = trim_search.search(trim_search.table_period_of(
        trim_search.read_periods(PERIODS / f"{case}.txt")))
    assert icarus["fault"] == 0 and not search.fault
    assert icarus["ns"] <= LIMIT_NS
    assert icarus["code"] == search.code
    assert icarus["code"] in search.reachable

    # each window of the logic read floor(x) or floor(x) + 1 of its own load
    loads = ["ref0", "ref1"] + [(trial, state) for trial in trials(icarus["code"])
                                for state in (0, 1)]
    assert len(icarus["counts"]) == len(loads)
    periods = trim_search.read_periods(PERIODS / f"{case}.txt")
    for load, count in zip(loads, icarus["counts"]):
        edges = trim_search.edge_count(periods[load])
        assert count in (math.floor(edges), math.floor(edges) + 1), (load, count, edges)


def test_trials_of_a_known_code():
    assert trials(17) == [16, 24, 20, 18, 17]
    assert trials(0) == [16, 8, 4, 2, 1]


def test_icarus_rejects_broken_tables(image, tmp_path):
    broken = sorted((PERIODS / "broken").glob("*.txt"))
    assert broken
    for path in broken:
        shutil.copy(path, tmp_path / path.name)
    names = [path.stem for path in broken] + ["no_such_table"]
    (tmp_path / "cases.list").write_text("\n".join(names) + "\n")
    log = simulate(image, "+tables_only", f"+periods={tmp_path}")
    for name in names:
        assert re.search(rf"^TABLE {name} FAIL unreadable", log, re.MULTILINE), log
    assert re.search(rf"^0 passed, {len(names)} failed$", log, re.MULTILINE), log


def test_icarus_fails_without_a_case_list(image, tmp_path):
    log = simulate(image, "+tables_only", f"+periods={tmp_path / 'missing'}")
    assert re.search(r"^0 passed, 1 failed$", log, re.MULTILINE), log


def test_sequence_takes_the_whole_circuit_bench_cycles(outcome):
    # the whole circuit bench starts its pattern from this count of clk cycles
    results, tables, log = outcome
    assert tables, log
    for table in tables.values():
        assert table["ns"] == SYNCHRONISER_NS + 500 * whole_circuit.calibration_cycles(), log
    dead = re.search(r"^CASE dead_oscillator PASS code 16 fault 1 after (\d+) ns$", log,
                     re.MULTILINE)
    assert dead, log
    assert int(dead[1]) == SYNCHRONISER_NS + 500 * whole_circuit.fault_cycles()


@pytest.mark.parametrize("cycles, elaborates", [(1, False), (2, True), (12, True)])
def test_window_below_two_cycles_is_refused(tmp_path, cycles, elaborates):
    # with one cycle the start sample at cycle 2 comes after the window's end
    assert shutil.which("iverilog"), "iverilog is not installed"
    done = subprocess.run(["iverilog", "-g2012", "-P", f"thembs_cal_cosim.WINDOW_CYCLES={cycles}",
                           "-o", str(tmp_path / "cosim.vvp"), str(ROOT / "rtl" / "thembs_cal.sv"),
                           str(ROOT / "benches" / "thembs_cal_cosim.sv")],
                          capture_output=True, text=True, timeout=60)
    if elaborates:
        assert done.returncode == 0, done.stderr
        assert (tmp_path / "cosim.vvp").exists()
    else:
        assert done.returncode != 0
        assert "WINDOW_CYCLES below 2" in done.stderr, done.stderr
