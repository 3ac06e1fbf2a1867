import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_reset.py"
PLANTED = ROOT / "tests" / "cases" / "logic_reset" / "x_on_reset.patch"
sys.path.insert(0, str(ROOT / "scripts"))
import logic_reset  # noqa: E402

SUMMARY = "200 resets, 54049 checks of unknowns, 3629 of reset values\n"


def run_script(folder, *arguments, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def count_of(done):
    assert done.returncode == 0, done.stdout + done.stderr
    return logic_reset.failures(done.stdout)


def test_good_log_gives_its_count():
    assert logic_reset.failures(SUMMARY + "failures = 7\n$finish called\n") == 7
    assert logic_reset.failures("failures = 0\n") == 0


def test_missing_line_fails():
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.failures(SUMMARY)


def test_two_lines_fail():
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.failures("failures = 0\nfailures = 0\n")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures = 1.5",
                                  "failures = ", "failures =2", " failures = 2",
                                  "Failures = 2", "failures = 2 of 9"])
def test_garbled_count_fails(line):
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.failures(SUMMARY + line + "\n")


def test_missing_rtl_fails(tmp_path):
    done = run_script(tmp_path, tmp_path / "no_such_rtl.sv")
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_missing_icarus_fails(tmp_path):
    done = run_script(tmp_path, path=str(tmp_path))
    assert done.returncode != 0
    assert "iverilog is not installed" in done.stderr


def test_planted_reset_bug_is_caught(tmp_path):
    assert shutil.which("patch"), "patch is not installed"
    rtl = tmp_path / "thembs_cal.sv"
    shutil.copy(ROOT / "rtl" / "thembs_cal.sv", rtl)
    subprocess.run(["patch", "--batch", "--forward", str(rtl), str(PLANTED)], check=True,
                   capture_output=True)
    assert rtl.read_text() != (ROOT / "rtl" / "thembs_cal.sv").read_text()
    done = run_script(tmp_path / "run", rtl)
    print(f"planted x_on_reset: failures = {count_of(done)}")
    assert count_of(done) > 0
    assert "unknown output" in done.stderr and "cal_fault x" in done.stderr


def test_rtl_holds_its_reset(tmp_path):
    done = run_script(tmp_path)
    print(f"rtl/thembs_cal.sv: failures = {count_of(done)}")
    assert count_of(done) == 0, done.stdout
