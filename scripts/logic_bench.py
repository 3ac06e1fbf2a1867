#!/usr/bin/env python3
"""Logic bench of thembs_cal around the branch model in Icarus. Prints the
bench's count as failures = N.

Usage: logic_bench.py [RTL], by default rtl/thembs_cal.sv, built in $SIGNOFF_DIR
or else build/logic_bench.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "thembs_cal.sv"
MODEL = ROOT / "tests" / "thembs_branch_model.sv"
BENCH = ROOT / "tests" / "thembs_cal_logic_tb.sv"
FAILURES = re.compile(r"failures = (\d+)")


class LogicBenchError(Exception):
    pass


def failures(log):
    """The count of the bench's one failures line."""
    lines = [line for line in log.splitlines() if "failures" in line.lower()]
    if len(lines) != 1:
        raise LogicBenchError(f"{len(lines)} failures lines in the log, not 1")
    match = FAILURES.fullmatch(lines[0])
    if not match:
        raise LogicBenchError(f"garbled line: {lines[0]!r}")
    return int(match[1])


def simulate(rtl, folder):
    """The log of the bench on rtl, built and run in folder."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicBenchError(f"{tool} is not installed")
    for source in (rtl, MODEL, BENCH):
        if not pathlib.Path(source).is_file():
            raise LogicBenchError(f"no file at {source}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "thembs_cal_logic_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl), str(MODEL),
                            str(BENCH)], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicBenchError(f"iverilog exited {build.returncode}: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / "vvp.log").write_text(log)
    if run.returncode != 0:
        raise LogicBenchError(f"vvp exited {run.returncode}")
    return log


def main():
    rtl = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else RTL
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    try:
        log = simulate(rtl, folder)
        count = failures(log)
    except (LogicBenchError, OSError) as error:
        print(f"logic_bench failed: {error}", file=sys.stderr)
        return 1
    # the bench's own lines go to stderr, so that only the count reads as a figure
    for line in log.splitlines():
        if not FAILURES.fullmatch(line):
            print(line, file=sys.stderr)
    print(f"failures = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
