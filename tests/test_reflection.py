import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reflection"
SCRIPT = ROOT / "scripts" / "reflection.py"


def run(results, deck="antenna.sp", *extra):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / deck), str(CASES / results), *extra],
        capture_output=True, text=True, check=False)


def figures(results, deck="antenna.sp", *extra):
    done = run(results, deck, *extra)
    assert done.returncode == 0, done.stderr
    output = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        output[name] = float(value)
    return output


# expected values worked out by hand from Z_A = 50 + j250.086 ohm at 915 MHz
KNOWN = {
    "matched.txt": {"separation": 0.0, "mag_diff": 0.0, "absorbed_0": 1.0, "absorbed_1": 1.0,
                    "d_ohm": 0.0, "a_ohm": 0.0, "r0_ohm": 0.0, "r1_ohm": 0.0},
    "nominal.txt": {"separation": 0.8000, "mag_diff": 0.001238, "absorbed_0": 0.8006,
                    "absorbed_1": 0.7994, "d_ohm": 0.08648, "a_ohm": 50.0, "r0_ohm": 0.0,
                    "r1_ohm": 0.0},
    "off_centre.txt": {"separation": 0.7962, "mag_diff": 0.1419, "absorbed_0": 0.7359,
                       "absorbed_1": 0.8616, "d_ohm": -9.914, "a_ohm": 50.0},
    "lossy.txt": {"separation": 0.7700, "mag_diff": 0.01636, "absorbed_0": 0.8138,
                  "absorbed_1": 0.7994, "r0_ohm": 5.0, "r1_ohm": 0.0},
    "uneven.txt": {"separation": 0.4567, "mag_diff": 0.08997, "absorbed_0": 0.9193,
                   "absorbed_1": 0.9623, "d_ohm": -4.914, "a_ohm": 25.0, "r0_ohm": 1.0,
                   "r1_ohm": 2.0},
}


@pytest.mark.parametrize("case", sorted(KNOWN))
def test_known_answers(case):
    output = figures(case)
    for name, expected in KNOWN[case].items():
        assert output[name] == pytest.approx(expected, rel=1e-3, abs=1e-4), name


def test_open_reflects_everything():
    output = figures("open.txt")
    assert output["absorbed_0"] == pytest.approx(0.0, abs=1e-6)
    assert output["absorbed_1"] == pytest.approx(0.0, abs=1e-6)
    assert output["separation"] == pytest.approx(0.0, abs=1e-6)


def test_swapped_states_flip_the_swing_only():
    nominal = figures("nominal.txt")
    swapped = figures("swapped.txt")
    assert swapped["a_ohm"] == pytest.approx(-nominal["a_ohm"])
    assert swapped["d_ohm"] == pytest.approx(nominal["d_ohm"])
    assert swapped["separation"] == pytest.approx(nominal["separation"])
    assert swapped["mag_diff"] == pytest.approx(nominal["mag_diff"])
    assert swapped["absorbed_0"] == pytest.approx(nominal["absorbed_1"])
    assert swapped["absorbed_1"] == pytest.approx(nominal["absorbed_0"])


def test_named_pair_prefix():
    output = figures("nominal.txt", "antenna.sp", "--pair", "untrimmed_", "state1", "state0")
    assert output["untrimmed_a_ohm"] == pytest.approx(-50.0)
    assert "separation" not in output


@pytest.mark.parametrize("case", ["garbled.txt", "missing_state.txt", "not_finite.txt",
                                  "two_frequencies.txt", "no_such_file.txt"])
def test_bad_results_fail(case):
    done = run(case)
    assert done.returncode != 0
    assert done.stdout == ""


def test_deck_without_coil_fails():
    done = run("nominal.txt", "antenna_no_coil.sp")
    assert done.returncode != 0
    assert "rcoil" in done.stderr
