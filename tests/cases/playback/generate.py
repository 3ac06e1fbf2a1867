#!/usr/bin/env python3
"""Writes the playback's tables: the loads that the trim search times on two of the period
cases, one of them without a load that the logic counts, and one with a garbled period."""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import trim  # noqa: E402
import trim_search  # noqa: E402


def timed_table(case):
    periods = trim_search.read_periods(ROOT / "tests" / "cases" / "periods" / case)
    timed = {}

    def period_of(load):
        timed[load] = periods[load]
        return periods[load]

    trim_search.search(period_of)
    return trim.playback_table(timed)


def main():
    table = timed_table("centre_16_9.txt")
    (HERE / "known_17.txt").write_text(
        "# Loads that the search times on tests/cases/periods/centre_16_9.txt, code 17.\n"
        + table)
    lines = [line for line in table.splitlines() if not line.startswith("period 18 0 ")]
    (HERE / "lacks_18_0.txt").write_text(
        "# known_17.txt without code 18 in state 0, which the logic counts.\n"
        + "\n".join(lines) + "\n")
    lines = table.splitlines()
    lines[3] = lines[3].replace(".", ",", 1)
    (HERE / "garbled.txt").write_text("# known_17.txt with a comma in one period.\n"
                                      + "\n".join(lines) + "\n")
    (HERE / "bottom_0.txt").write_text(
        "# Loads that the search times on tests/cases/periods/bottom_0_2.txt, code 0, which is\n"
        "# never timed and is held in the hand-over cycle alone.\n"
        + timed_table("bottom_0_2.txt"))


if __name__ == "__main__":
    main()
