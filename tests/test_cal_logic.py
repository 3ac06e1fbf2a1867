import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ["centre_16_9_rounds_up", "state_follows_fm0", "centre_3_9_rounds_up",
         "centre_27_9_rounds_up", "centre_8_1_rounds_down", "centre_0_2_bottom",
         "centre_30_8_top", "dead_oscillator", "runaway_oscillator",
         "oscillator_dies_mid_search"]


@pytest.fixture(scope="module")
def outcome(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path_factory.mktemp("icarus") / "thembs_cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image),
                    str(ROOT / "rtl" / "thembs_cal.sv"), str(ROOT / "tests" / "thembs_cal_tb.sv")],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                          timeout=300, check=True)
    results = dict(re.findall(r"^CASE (\S+) (PASS|FAIL)", done.stdout, re.MULTILINE))
    assert re.search(r"^\d+ passed, \d+ failed$", done.stdout, re.MULTILINE), done.stdout
    return results, done.stdout


@pytest.mark.parametrize("case", CASES)
def test_calibration_case(outcome, case):
    results, log = outcome
    assert results.get(case) == "PASS", log
