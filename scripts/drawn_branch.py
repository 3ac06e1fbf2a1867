#!/usr/bin/env python3
"""The extracted core in the analog top level, each MOSCAP simulated as it is drawn, at every code."""

import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import analog_bench as bench  # noqa: E402
import reflection  # noqa: E402
from trim import subcircuit_lines  # noqa: E402

LAYOUT = ROOT / "build" / "gds" / "thembs_core.gds"
BLOCKS = ["thembs_driver", "thembs_edge_timer", "thembs_bias", "thembs_osc"]
CODES = range(32)
RESET_CODE = 16
# layers of the kit's GDS map
ACTIV, GATPOLY, PSD, TEXT = (1, 0), (5, 0), (14, 0), (63, 0)
# the kit's KLayout LVS takes a closed ptap ring with the cell's name inside as an RF device
RF_LABEL = "rfnmos"
MOS = re.compile(r"^(x\S*)\s.*\bsg13_lv_nmos\b", re.IGNORECASE)
RFMODE = re.compile(r"\brfmode\s*=\s*(\S+)", re.IGNORECASE)


def drawn_gates(path):
    """Gates drawn inside the kit's RF cell and gates drawn outside it.

    An RF cell is found as the kit's LVS finds it: a ptap ring, holes filled, that holds a
    text 'rfnmos' on TEXT."""
    import klayout.db as db

    if not path.exists():
        raise bench.BenchError(f"no layout at {path}; run make layout")
    layout = db.Layout()
    layout.read(str(path))
    cells = list(layout.top_cells())
    if len(cells) != 1:
        raise bench.BenchError(f"{path} has {len(cells)} top cells")
    top = cells[0]

    def region(number, kind):
        index = layout.find_layer(number, kind)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    gates = (region(*GATPOLY) & region(*ACTIV)).merged()
    if gates.is_empty():
        raise bench.BenchError(f"{path} holds no MOS gate")
    ptap = (region(*ACTIV) & region(*PSD)).merged()
    labels = db.Region()
    text_layer = layout.find_layer(*TEXT)
    if text_layer is not None:
        shapes = top.begin_shapes_rec(text_layer)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string.lower() == RF_LABEL:
                point = shapes.trans() * shape.text_pos
                labels.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            shapes.next()
    cells_rf = ptap.hulls().interacting(labels)
    inside = gates.inside(cells_rf)
    return inside.count(), gates.count() - inside.count()


def as_drawn(netlist_text, rf_gates, plain_gates):
    """The extracted netlist with each sg13_lv_nmos given the model flag of its drawn cell,
    and the count of devices that carried rfmode=1.

    The layout cannot be matched to the netlist device by device, so the cells must be all
    RF or all plain. Magic extracts one device per drawn gate, which the count checks."""
    lines = netlist_text.splitlines()
    devices = [index for index, line in enumerate(lines) if MOS.match(line.strip())]
    if len(devices) != rf_gates + plain_gates:
        raise bench.BenchError(f"the netlist has {len(devices)} sg13_lv_nmos devices where the "
                               f"layout draws {rf_gates + plain_gates} gates")
    if rf_gates and plain_gates:
        raise bench.BenchError(f"{rf_gates} gates are drawn as the RF cell and {plain_gates} "
                               "as plain cells; the flag cannot be given device by device")
    flag = "1" if rf_gates else "0"
    flagged = 0
    for index in devices:
        line = lines[index]
        match = RFMODE.search(line)
        if match:
            flagged += match.group(1) == "1"
            line = RFMODE.sub(f"rfmode={flag}", line)
        else:
            line = f"{line} rfmode={flag}"
        lines[index] = line
    return "\n".join(lines) + "\n", flagged


def drawn_top(analog_text):
    """thembs_analog without the core's wiring estimates, which the extraction replaces."""
    lines = subcircuit_lines(analog_text, "thembs_analog")
    kept = [line for line in lines[1:-1] if not line.lower().startswith("cwire_")]
    if len(kept) == len(lines) - 2:
        raise bench.BenchError("thembs_analog has no wiring estimates by the expected names")
    ports = lines[0].split()[2:]
    return "\n".join(["* thembs_analog without its core wiring estimates, made by "
                      "scripts/drawn_branch.py",
                      f".subckt thembs_drawn {' '.join(ports)}", *kept, ".ends thembs_drawn"])


def branch_by_code(deck_text, output, codes):
    """Reflection figures and the branch reactance in each state, by code."""
    elements = reflection.read_elements(deck_text)
    loads = reflection.read_results(output, [f"code{code}_state{state}"
                                             for code in codes for state in (0, 1)])
    by_code = {}
    for code in codes:
        frequency, load0 = loads[f"code{code}_state0"]
        _, load1 = loads[f"code{code}_state1"]
        antenna = reflection.antenna_impedance(elements, frequency)
        figures = reflection.figures(load0, load1, antenna, elements[reflection.RECTIFIER_ELEMENT])
        figures["x0_ohm"] = load0.imag
        figures["x1_ohm"] = load1.imag
        by_code[code] = figures
    return by_code


def best_over_codes(by_code):
    """Largest separation, and largest absorbed fraction of the worse state, over the codes."""
    if not by_code:
        raise bench.BenchError("no code to judge")
    separation_code = max(by_code, key=lambda code: by_code[code]["separation"])
    absorbed_code = max(by_code, key=lambda code: min(by_code[code]["absorbed_0"],
                                                      by_code[code]["absorbed_1"]))
    return {
        "separation_best": by_code[separation_code]["separation"],
        "separation_best_code": separation_code,
        "absorbed_best": min(by_code[absorbed_code]["absorbed_0"],
                             by_code[absorbed_code]["absorbed_1"]),
        "absorbed_best_code": absorbed_code,
    }


def main():
    env = bench.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    bench.spiceinit(folder)

    rf_gates, plain_gates = drawn_gates(LAYOUT)
    core_text, flagged = as_drawn(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(),
                                  rf_gates, plain_gates)
    core = folder / "core_as_drawn.spice"
    core.write_text(core_text)
    top = folder / "thembs_drawn.sp"
    top.write_text(drawn_top((ROOT / "spice" / "thembs_analog.sp").read_text()) + "\n")
    includes = "\n".join([f".include {env['SIGNOFF_HEADER']}", f".include {core}",
                          *[f".include {ROOT / 'spice' / (block + '.sp')}" for block in BLOCKS],
                          f".include {bench.stdcell_netlist()}", f".include {top}",
                          "* 64 plots of every node held 4.5 GB", ".save v(antenna) i(vsense)"])

    runs = [(f"code{code}_state{state}", state, code) for code in CODES for state in (0, 1)]
    deck = bench.ac_deck(env, runs, title="* THEMBS drawn branch, .ac at every code",
                         includes=includes, top="thembs_drawn")
    output = bench.run_ngspice(folder, "ac", deck)
    by_code = branch_by_code(deck, output, CODES)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report = {
        "x0_code16": by_code[RESET_CODE]["x0_ohm"],
        "x1_code16": by_code[RESET_CODE]["x1_ohm"],
        **best_over_codes(by_code),
        "drawn_rf_gates": rf_gates,
        "drawn_plain_gates": plain_gates,
        "extracted_rfmode_devices": flagged,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


def entry():
    try:
        return main()
    except (bench.BenchError, reflection.ReflectionError, OSError) as error:
        print(f"drawn_branch: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry())
