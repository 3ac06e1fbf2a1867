#!/usr/bin/env python3
"""Reset test of thembs_cal in Icarus. Prints the bench's count as failures = N.

Usage: logic_reset.py [RTL], by default rtl/thembs_cal.sv, built in $SIGNOFF_DIR
or else build/logic_reset.
"""

import sys

from icarus_bench import ROOT, IcarusBenchError as ResetTestError, failures, main  # noqa: F401

BENCHES = [ROOT / "tests" / "thembs_cal_reset_tb.sv"]

if __name__ == "__main__":
    sys.exit(main("logic_reset", BENCHES, "thembs_cal_reset_tb.vvp"))
