import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_bench.py"
PLANTED = ROOT / "tests" / "faults" / "bit_decision_reversed.patch"
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402

CASE_LINES = "CASE nominal_tt missed 0 checks\nCASE dead_oscillator missed 0 checks\n"


def run_script(folder, *arguments, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def count_of(done):
    assert done.returncode == 0, done.stdout + done.stderr
    return logic_bench.failures(done.stdout)


def test_good_log_gives_its_count():
    assert logic_bench.failures(CASE_LINES + "failures = 12\n$finish called\n") == 12
    assert logic_bench.failures("failures = 0\n") == 0


def test_missing_line_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.failures(CASE_LINES)


def test_two_lines_fail():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.failures("failures = 0\n" + CASE_LINES + "failures = 3\n")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures = 1.5",
                                  "failures = ", "failures =2", " failures = 2",
                                  "Failures = 2", "failures = 2 of 9"])
def test_garbled_count_fails(line):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.failures(CASE_LINES + line + "\n")


def test_missing_rtl_fails(tmp_path):
    done = run_script(tmp_path, tmp_path / "no_such_rtl.sv")
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_missing_icarus_fails(tmp_path):
    done = run_script(tmp_path, path=str(tmp_path))
    assert done.returncode != 0
    assert "iverilog is not installed" in done.stderr


def test_rtl_that_does_not_build_fails(tmp_path):
    rtl = tmp_path / "thembs_cal.sv"
    rtl.write_text("module thembs_cal (\n")
    done = run_script(tmp_path / "run", rtl)
    assert done.returncode != 0
    assert "iverilog exited" in done.stderr
    assert "failures" not in done.stdout


def test_planted_reversed_decision_is_caught(tmp_path):
    assert shutil.which("patch"), "patch is not installed"
    assert "deliberate test bug" in PLANTED.read_text().splitlines()[0].lower()
    (tmp_path / "rtl").mkdir()
    rtl = tmp_path / "rtl" / "thembs_cal.sv"
    shutil.copy(ROOT / "rtl" / "thembs_cal.sv", rtl)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PLANTED)], cwd=tmp_path,
                   check=True, capture_output=True)
    assert rtl.read_text() != (ROOT / "rtl" / "thembs_cal.sv").read_text()
    done = run_script(tmp_path / "run", rtl)
    print(f"planted bit_decision_reversed: failures = {count_of(done)}")
    assert count_of(done) > 0
    assert "FAIL nominal_tt: code 31 where its counts give" in done.stderr


def test_rtl_passes_the_bench(tmp_path):
    done = run_script(tmp_path)
    print(f"rtl/thembs_cal.sv: failures = {count_of(done)}")
    assert count_of(done) == 0, done.stderr
    # every case ran and reported
    for case in ("nominal_tt", "nominal_slow", "nominal_fast", "centre_16_9_rounds_up",
                 "dead_oscillator", "runaway_oscillator", "slows_in_boost",
                 "replica_slows_in_boost", "reset_in_window", "reset_in_decision",
                 "reset_after_fault", "fm0_640k_after_handover", "fm0_after_fault"):
        assert f"CASE {case} missed 0 checks" in done.stderr
