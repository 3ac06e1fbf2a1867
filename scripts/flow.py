#!/usr/bin/env python3
"""Flow bench: the kit's stock OpenROAD flow on thembs_cal, slack at each corner and routing violations."""

import json
import math
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "corner_slack.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "thembs_cal"
VARIANT = "thembs"
CORNERS = ("slow", "fast")
NUM_CORES = 2
# the flow's own worst slack and ours read the same database and parasitics
AGREEMENT_NS = 0.002
# OpenSTA reports an unconstrained corner as a huge slack
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def number(document, key, where):
    if key not in document:
        raise FlowError(f"{where}: no {key}")
    value = document[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where}: {key} is not a number: {value!r}")
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise FlowError(f"{where}: {key} is out of range: {value!r}")
    return float(value)


def corner_slack(slack, corners=CORNERS):
    """Worst of setup and hold slack for each corner, in ns."""
    entries = slack.get("corners") if isinstance(slack, dict) else None
    if not isinstance(entries, list):
        raise FlowError("slack: no list of corners")
    found = {}
    for entry in entries:
        if not isinstance(entry, dict) or "name" not in entry:
            raise FlowError(f"slack: corner without a name: {entry!r}")
        name = entry["name"]
        if name in found:
            raise FlowError(f"slack: corner {name} twice")
        found[name] = {
            "setup": number(entry, "setup_ns", f"slack {name}"),
            "hold": number(entry, "hold_ns", f"slack {name}"),
        }
    missing = [name for name in corners if name not in found]
    if missing:
        raise FlowError(f"slack: no corner {', '.join(missing)}")
    return found


def figures(slack, route, report, corners=CORNERS):
    """The bench's figures from our corner slack, the router's metrics and the final report's."""
    per_corner = corner_slack(slack, corners)
    for check in ("setup", "hold"):
        ours = min(per_corner[name][check] for name in corners)
        theirs = number(report, f"finish__timing__{check}__ws", "final report")
        if abs(ours - theirs) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {ours:.4f} ns against the flow's {theirs:.4f} ns")
    violations = route.get("detailedroute__route__drc_errors")
    if isinstance(violations, bool) or not isinstance(violations, int) or violations < 0:
        raise FlowError(f"route: detailedroute__route__drc_errors is {violations!r}")
    result = {f"slack_{name}_ns": min(per_corner[name].values()) for name in corners}
    result["violations"] = violations
    return result


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from error


def work_home():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"


def make(flow_home, work, log, *arguments, extra=None):
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}", f"FLOW_VARIANT={VARIANT}", f"WORK_HOME={work}",
        f"NUM_CORES={NUM_CORES}", *arguments,
    ]
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env={**os.environ, **(extra or {})}).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{' '.join(command)} exited {status}, see {log}\n" + "\n".join(tail))


def run():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    work = work_home()
    # make would keep stale steps, since it does not track the configuration
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN / VARIANT, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    slack_json = work / "corner_slack.json"
    slack_json.unlink(missing_ok=True)

    start = time.monotonic()
    make(flow_home, work, work / "flow.log")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU on {NUM_CORES} cores")

    # make run pipes openroad through tee, so its status is lost and the JSON must show it ran
    make(flow_home, work, work / "corner_slack.log", "run", f"RUN_SCRIPT={SLACK_SCRIPT}",
         "RUN_LOG_NAME_STEM=corner_slack", extra={"THEMBS_SLACK_JSON": str(slack_json)})
    if not slack_json.is_file():
        raise FlowError(f"corner slack not written, see {work / 'corner_slack.log'}")

    return figures(read_json(slack_json), read_json(logs / "5_2_route.json"),
                   read_json(logs / "6_report.json"))


def main():
    try:
        result = run()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name in CORNERS:
        print(f"slack_{name}_ns = {result[f'slack_{name}_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
