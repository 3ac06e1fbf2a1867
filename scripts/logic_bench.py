#!/usr/bin/env python3
"""Logic bench of thembs_cal around the branch model in Icarus. Prints the
bench's count as failures = N.

Usage: logic_bench.py [RTL], by default rtl/thembs_cal.sv, built in $SIGNOFF_DIR
or else build/logic_bench.
"""

import sys

from icarus_bench import ROOT, IcarusBenchError as LogicBenchError, failures, main  # noqa: F401

BENCHES = [ROOT / "tests" / "thembs_branch_model.sv", ROOT / "tests" / "thembs_cal_logic_tb.sv"]

if __name__ == "__main__":
    sys.exit(main("logic_bench", BENCHES, "thembs_cal_logic_tb.vvp"))
