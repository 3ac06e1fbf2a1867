import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "drawn_branch"
sys.path.insert(0, str(ROOT / "scripts"))
import analog_bench  # noqa: E402
import drawn_branch  # noqa: E402
import reflection  # noqa: E402

db = pytest.importorskip("klayout.db")

DECK = analog_bench.antenna_lines()
ANTENNA = complex(50, 2 * math.pi * 915e6 * 43.5e-9)


def write_layout(path, labelled_rings, plain_gates, stray_label=False):
    """Gates of 0.3 by 0.2 um, each RF one inside a closed ptap ring with the cell's label."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    activ = layout.layer(1, 0)
    poly = layout.layer(5, 0)
    psd = layout.layer(14, 0)
    text = layout.layer(63, 0)
    x = 0
    for label in labelled_rings:
        top.shapes(activ).insert(db.Box(x + 1000, 1000, x + 1300, 1900))
        top.shapes(poly).insert(db.Box(x + 800, 1350, x + 1500, 1550))
        ring = db.Region(db.Box(x, 0, x + 2300, 2900)) - db.Region(db.Box(x + 320, 320, x + 1980, 2580))
        top.shapes(activ).insert(ring)
        top.shapes(psd).insert(ring)
        if label:
            top.shapes(text).insert(db.Text(label, db.Trans(x + 1150, 2740)))
        x += 3000
    for _ in range(plain_gates):
        top.shapes(activ).insert(db.Box(x + 1000, 1000, x + 1300, 1900))
        top.shapes(poly).insert(db.Box(x + 800, 1350, x + 1500, 1550))
        x += 3000
    if stray_label:
        top.shapes(text).insert(db.Text("rfnmos", db.Trans(x + 1000, 1000)))
    layout.write(str(path))
    return path


def test_gates_inside_a_labelled_ring_are_rf(tmp_path):
    path = write_layout(tmp_path / "mixed.gds", ["rfnmos", "RFNMOS"], 3)
    assert drawn_branch.drawn_gates(path) == (2, 3)


def test_a_ring_without_the_label_or_a_label_without_a_ring_is_plain(tmp_path):
    path = write_layout(tmp_path / "unlabelled.gds", [None, "TIE"], 1, stray_label=True)
    assert drawn_branch.drawn_gates(path) == (0, 3)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(analog_bench.BenchError):
        drawn_branch.drawn_gates(tmp_path / "none.gds")


def test_layout_without_gates_fails(tmp_path):
    path = write_layout(tmp_path / "empty.gds", [], 0)
    with pytest.raises(analog_bench.BenchError):
        drawn_branch.drawn_gates(path)


def netlist():
    return (CASES / "netlist_three.spice").read_text()


def test_plain_cells_lose_the_flag():
    text, flagged = drawn_branch.as_drawn(netlist(), 0, 3)
    assert flagged == 2
    devices = [line for line in text.splitlines() if "sg13_lv_nmos" in line]
    assert len(devices) == 3
    assert all(line.endswith("rfmode=0") for line in devices)
    assert "rfmode=1" not in text
    assert "X3 rf gate_a cap_cmim w=1.47u l=1.47u" in text


def test_rf_cells_carry_the_flag_on_every_device():
    text, flagged = drawn_branch.as_drawn(netlist(), 3, 0)
    assert flagged == 2
    devices = [line for line in text.splitlines() if "sg13_lv_nmos" in line]
    assert all(line.count("rfmode=1") == 1 for line in devices)


def test_mixed_cells_fail():
    with pytest.raises(analog_bench.BenchError):
        drawn_branch.as_drawn(netlist(), 1, 2)


def test_device_count_unlike_the_gates_fails():
    with pytest.raises(analog_bench.BenchError):
        drawn_branch.as_drawn(netlist(), 0, 4)
    with pytest.raises(analog_bench.BenchError):
        drawn_branch.as_drawn(netlist(), 2, 0)


def test_top_level_drops_the_wiring_estimates_only():
    analog = (ROOT / "spice" / "thembs_analog.sp").read_text()
    top = drawn_branch.drawn_top(analog)
    lines = top.splitlines()
    assert lines[1].startswith(".subckt thembs_drawn rf iref state")
    assert lines[-1] == ".ends thembs_drawn"
    assert not any(line.lower().startswith("cwire") for line in lines)
    assert any(line.startswith("xcore ") for line in lines)
    assert any(line.startswith("xdrive_base ") for line in lines)
    estimates = len([line for line in analog.splitlines() if line.startswith("cwire_")])
    instances = len([line for line in analog.splitlines() if line.startswith("x")])
    assert estimates == 16
    assert len(lines) - 3 == instances


def test_top_level_without_estimates_fails():
    analog = "\n".join(line for line in (ROOT / "spice" / "thembs_analog.sp").read_text()
                       .splitlines() if not line.startswith("cwire_"))
    with pytest.raises(analog_bench.BenchError):
        drawn_branch.drawn_top(analog)


def test_branch_reactance_and_reflection_by_code():
    output = (CASES / "ac_two_codes.txt").read_text()
    by_code = drawn_branch.branch_by_code(DECK, output, [0, 16])
    assert by_code[16]["x0_ohm"] == pytest.approx(-300)
    assert by_code[16]["x1_ohm"] == pytest.approx(-200)
    assert by_code[0]["x1_ohm"] == pytest.approx(-230)
    gamma0 = (complex(51, -300) - ANTENNA.conjugate()) / (complex(51, -300) + ANTENNA)
    gamma1 = (complex(50.5, -200) - ANTENNA.conjugate()) / (complex(50.5, -200) + ANTENNA)
    assert by_code[16]["separation"] == pytest.approx(abs(gamma0 - gamma1), rel=1e-9)
    assert by_code[16]["absorbed_0"] == pytest.approx(1 - abs(gamma0) ** 2, rel=1e-9)


@pytest.mark.parametrize("name", ["ac_missing.txt", "ac_garbled.txt"])
def test_missing_or_garbled_results_fail(name):
    with pytest.raises(reflection.ReflectionError):
        drawn_branch.branch_by_code(DECK, (CASES / name).read_text(), [0, 16])


def figures(separation, absorbed_0, absorbed_1):
    return {"separation": separation, "absorbed_0": absorbed_0, "absorbed_1": absorbed_1}


def test_best_absorbed_takes_the_worse_state_of_each_code():
    # code 3 has the largest single absorbed fraction but the worse state decides
    by_code = {3: figures(0.7, 0.95, 0.52), 9: figures(0.8, 0.76, 0.78)}
    best = drawn_branch.best_over_codes(by_code)
    assert best["absorbed_best"] == pytest.approx(0.76)
    assert best["absorbed_best_code"] == 9
    assert best["separation_best"] == pytest.approx(0.8)
    assert best["separation_best_code"] == 9


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_best_is_the_largest_in_either_order(order):
    values = {1: figures(0.61, 0.70, 0.80), 2: figures(0.59, 0.81, 0.79)}
    best = drawn_branch.best_over_codes({code: values[code] for code in order})
    assert (best["separation_best"], best["separation_best_code"]) == (0.61, 1)
    assert (best["absorbed_best"], best["absorbed_best_code"]) == (0.79, 2)


def test_no_code_fails():
    with pytest.raises(analog_bench.BenchError):
        drawn_branch.best_over_codes({})
