#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges, and their table."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "crossings/thembs_crossings.toml"
OUT = pathlib.Path("build/signoff")
BLOCK_BENCHES = ("unit_cv", "settle", "osc", "power")
# The trim bench costs about 2,600 s of CPU a corner, so it runs at the transistor
# crossings alone, where cap_cmim is typical.
SEARCH_BENCHES = ("trim",)
COMMAND_BENCHES = ("trim",)
JOBS = 3

# figures in the table, in order, with the row that judges each where there is one
FIGURES = {
    "unit_cv": ("unit_ratio", "r0_driver_ohm", "r1_driver_ohm", "gate_leak_na"),
    "settle": ("error_pct", "slew_ns"),
    "osc": ("start_ns", "idle_na"),
    "power": ("total_uw",),
    "trim": ("code", "separation", "mag_diff", "absorbed_0", "absorbed_1", "d_ohm",
             "counts_per_lsb_visited"),
}

ROW_LINE = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<detail>.*)$")
LIMIT = re.compile(r"\((?P<limit>at (?:most|least) [^)]*)\)")
FIGURE_PAIR = re.compile(r"^\w+=")
PRINTED = re.compile(r"^(?P<name>\w+) = (?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class CrossingError(Exception):
    pass


def crossing_corners(config=CONFIG):
    """The crossing configuration's own corners, in order, without the included ones."""
    with open(ROOT / config, "rb") as handle:
        data = tomllib.load(handle)
    corners = data.get("corner", [])
    if not corners:
        raise CrossingError(f"{config} names no corner of its own")
    return corners


def plan(corners):
    """(corner, bench) for every run: the block benches at each crossing, the search at the
    crossings whose cap_cmim is typical."""
    runs = [(corner["name"], bench) for corner in corners for bench in BLOCK_BENCHES]
    runs += [(corner["name"], bench) for corner in corners
             if corner.get("cap", "typ") == "typ" for bench in SEARCH_BENCHES]
    return runs


def run_name(corner, bench):
    return f"crossing_{corner}_{bench}"


def command(corner, bench, config=CONFIG):
    words = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1",
             "--out", str(OUT / run_name(corner, bench))]
    if bench in COMMAND_BENCHES:
        words += ["--samples", "0"]
    return words


def circuit_state():
    """Commit and the short status of spice/, as the run saw them."""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h"],
                                capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(ROOT), "status", "--short", "spice"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingError(f"no git state of the circuit: {error}") from error
    changed = "; ".join(line.strip() for line in status.splitlines() if line.strip())
    return commit, changed or "clean"


def run_one(corner, bench):
    """One signoff sim, its output in NAME.log and its record (exit, CPU) in NAME.run,
    both beside the folder that signoff empties."""
    name = run_name(corner, bench)
    words = command(corner, bench)
    commit, changed = circuit_state()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(ROOT / OUT / f"{name}.log", "w") as log:
        process = subprocess.Popen(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        # wait4 gives the CPU of signoff and of every process it waited for (ngspice)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = {"command": " ".join(words), "commit": commit, "spice": changed,
              "exit": str(process.returncode),
              "cpu_s": f"{usage.ru_utime + usage.ru_stime:.1f}"}
    (ROOT / OUT / f"{name}.run").write_text(
        "".join(f"{key} = {value}\n" for key, value in record.items()))
    return name, process.returncode


def run_all(runs, jobs):
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, code in pool.map(lambda run: run_one(*run), runs):
            print(f"{name}: exit {code}", flush=True)


def read_record(text):
    record = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        key, equals, value = line.partition(" = ")
        if not equals:
            raise CrossingError(f"record line {number} unparsed: {line!r}")
        record[key.strip()] = value.strip()
    for key in ("command", "commit", "spice", "exit", "cpu_s"):
        if key not in record:
            raise CrossingError(f"record has no {key}")
    return record


def read_log(text, bench, corner):
    """Rows and the stop message of one run's signoff output.

    Its first line is 'BENCH CORNER: name=value, ...' (cut short after some figures), or
    'BENCH CORNER: MESSAGE' for a run that signoff voided. Each row that signoff judged
    follows as 'row NAME, STATUS: DETAIL'."""
    prefix = f"{bench} {corner}: "
    rows, stop = {}, None
    seen = False
    for line in text.splitlines():
        if line.startswith(prefix) and not seen:
            seen = True
            body = line[len(prefix):].strip()
            if not FIGURE_PAIR.match(body):
                stop = body
            continue
        found = ROW_LINE.match(line)
        if found:
            limit = LIMIT.search(found.group("detail"))
            rows[found.group("row")] = {"status": found.group("status").strip(),
                                        "limit": limit.group("limit") if limit else None}
    if not seen:
        raise CrossingError(f"{bench} {corner}: no line for the run in signoff's output")
    return rows, stop


def read_figures(text):
    """Figures that a bench printed as 'name = number', each with all its values."""
    figures = {}
    for line in text.splitlines():
        found = PRINTED.match(line)
        if found:
            figures.setdefault(found.group("name"), []).append(float(found.group("value")))
    return figures


def bench_output(corner, bench):
    """The deck's ngspice log, or the command's own output."""
    folder = ROOT / OUT / run_name(corner, bench) / "spec" / bench / corner
    return folder / ("command.log" if bench in COMMAND_BENCHES else "run.log")


def row_of(rows, figure_rows, bench, figure, corner):
    """The row that signoff judged for BENCH.FIGURE, preferring one written for the corner."""
    judged = [(row, spec) for row, spec in figure_rows.items()
              if spec["figure"] == f"{bench}.{figure}" and row in rows]
    judged.sort(key=lambda item: corner not in item[1]["corners"])
    if not judged:
        return None, None
    return judged[0][0], rows[judged[0][0]]


def figure_rows(config=CONFIG):
    """Row name against its figure and corners, over the configuration and its includes,
    the configuration's own rows first."""
    found = {}
    pending = [config]
    while pending:
        with open(ROOT / pending.pop(), "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            found.setdefault(spec["name"], {"figure": spec["figure"],
                                            "corners": spec.get("corners", [])})
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
    return found


def number(values):
    low, high = min(values), max(values)
    if low == high:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def collect(runs):
    """Per run: its record, rows, stop and figures, or that it is missing."""
    results = {}
    for corner, bench in runs:
        name = run_name(corner, bench)
        record_path = ROOT / OUT / f"{name}.run"
        log_path = ROOT / OUT / f"{name}.log"
        if not record_path.exists() or not log_path.exists():
            results[(corner, bench)] = {"missing": True}
            continue
        record = read_record(record_path.read_text())
        rows, stop = read_log(log_path.read_text(), bench, corner)
        figures = {}
        if stop is None:
            output = bench_output(corner, bench)
            if not output.exists():
                raise CrossingError(f"{name}: no {output.relative_to(ROOT)}")
            figures = read_figures(output.read_text())
        results[(corner, bench)] = {"record": record, "rows": rows, "stop": stop,
                                    "figures": figures}
    return results


def cell(result, figure, judged):
    if result.get("missing"):
        return "not run"
    if result["stop"]:
        return "stopped" if result["stop"].startswith("ngspice:") else "void"
    values = result["figures"].get(figure)
    if not values:
        return "not printed"
    text = number(values)
    if judged:
        row, verdict = judged
        text += f" ({verdict['status']}, {row})"
    return text


def table(runs, results, corners):
    """An RST list-table: bench, figure, limit, then one column for each crossing."""
    rows = figure_rows()
    names = [corner["name"] for corner in corners]
    planned = set(runs)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - bench", "     - figure",
             "     - limit"]
    lines += [f"     - {name}" for name in names]
    for bench in BLOCK_BENCHES + SEARCH_BENCHES:
        for figure in FIGURES[bench] + ("cpu_s",):
            limit = "none"
            cells = []
            for name in names:
                if (name, bench) not in planned:
                    cells.append("not planned")
                    continue
                result = results[(name, bench)]
                if figure == "cpu_s":
                    cells.append("not run" if result.get("missing")
                                 else result["record"]["cpu_s"])
                    continue
                judged = None
                if not result.get("missing"):
                    row, verdict = row_of(result["rows"], rows, bench, figure, name)
                    if row:
                        judged = (row, verdict)
                        if verdict["limit"]:
                            limit = verdict["limit"]
                cells.append(cell(result, figure, judged))
            lines += [f"   * - {bench}", f"     - {figure}", f"     - {limit}"]
            lines += [f"     - {text}" for text in cells]
    return "\n".join(lines)


def stops(runs, results):
    lines = []
    for corner, bench in runs:
        result = results[(corner, bench)]
        if not result.get("missing") and result["stop"]:
            lines.append(f"{run_name(corner, bench)}: {result['stop']}")
    return lines


def states(runs, results):
    seen = sorted({(result["record"]["commit"], result["record"]["spice"])
                   for result in results.values() if not result.get("missing")})
    return [f"circuit {commit}, spice/ {changed}" for commit, changed in seen]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", nargs="?", choices=("run", "table"), default="table")
    parser.add_argument("-j", type=int, default=JOBS, help="runs at once, one core each")
    parser.add_argument("--only", help="CORNER:BENCH of the plan to run, with commas between")
    arguments = parser.parse_args(argv)
    corners = crossing_corners()
    runs = plan(corners)
    if arguments.action == "run":
        chosen = runs
        if arguments.only:
            chosen = [tuple(item.split(":", 1)) for item in arguments.only.split(",")]
            unknown = [item for item in chosen if item not in runs]
            if unknown:
                raise CrossingError(f"not in the plan: {unknown}")
        run_all(chosen, arguments.j)
    results = collect(runs)
    print(table(runs, results, corners))
    print()
    for line in states(runs, results) + stops(runs, results):
        print(line)
    missing = [run_name(*run) for run in runs if results[run].get("missing")]
    failed = [(run_name(*run), results[run]["record"]["exit"]) for run in runs
              if not results[run].get("missing") and results[run]["record"]["exit"] != "0"]
    for name in missing:
        print(f"{name}: not run", file=sys.stderr)
    for name, code in failed:
        print(f"{name}: signoff sim exited {code} (a row missed or a run void), see "
              f"{OUT / name}.log", file=sys.stderr)
    return 1 if failed or missing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
