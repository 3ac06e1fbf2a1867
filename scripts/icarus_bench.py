"""Shared steps of the logic's Icarus benches, each of which ends with one failures = N line."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "thembs_cal.sv"
FAILURES = re.compile(r"failures = (\d+)")


class IcarusBenchError(Exception):
    pass


def failures(log):
    """The count of the bench's one failures line."""
    lines = [line for line in log.splitlines() if "failures" in line.lower()]
    if len(lines) != 1:
        raise IcarusBenchError(f"{len(lines)} failures lines in the log, not 1")
    match = FAILURES.fullmatch(lines[0])
    if not match:
        raise IcarusBenchError(f"garbled line: {lines[0]!r}")
    return int(match[1])


def simulate(rtl, benches, image, folder):
    """The log of the bench files on rtl, built as image and run in folder."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise IcarusBenchError(f"{tool} is not installed")
    for source in (rtl, *benches):
        if not pathlib.Path(source).is_file():
            raise IcarusBenchError(f"no file at {source}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / image
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl),
                            *map(str, benches)], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise IcarusBenchError(f"iverilog exited {build.returncode}: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / "vvp.log").write_text(log)
    if run.returncode != 0:
        raise IcarusBenchError(f"vvp exited {run.returncode}")
    return log


def main(name, benches, image):
    """Runs the bench on the RTL named on the command line, or rtl/thembs_cal.sv."""
    rtl = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else RTL
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    try:
        log = simulate(rtl, benches, image, folder)
        count = failures(log)
    except (IcarusBenchError, OSError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        return 1
    # the bench's own lines go to stderr, so that only the count reads as a figure
    for line in log.splitlines():
        if not FAILURES.fullmatch(line):
            print(line, file=sys.stderr)
    print(f"failures = {count}")
    return 0
