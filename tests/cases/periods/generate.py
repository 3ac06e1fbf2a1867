#!/usr/bin/env python3
"""Writes the synthetic period tables that the trim search's tests and the Icarus
test of thembs_cal both read, with the index of cases and the broken tables."""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2] / "scripts"))
import trim_search  # noqa: E402

NS_PER_FF = 0.15
CYCLES = trim_search.CYCLES
CLOCK_NS = trim_search.CLOCK_PERIOD * 1e9

# period proportional to load, replica base + code x LSB, references at centre + 0.5 LSB
# name: (base0_fF, base1_fF, lsb_fF, centre0, centre1, description)
CASES = {
    "centre_3_9": (60.0, 90.0, 0.35, 3.9, 3.9, "replica centred at code 3.9 in both states"),
    "centre_16_9": (60.0, 90.0, 0.35, 16.9, 16.9, "replica centred at code 16.9 in both states"),
    "centre_27_9": (60.0, 90.0, 0.35, 27.9, 27.9, "replica centred at code 27.9 in both states"),
    "centre_8_1": (60.0, 90.0, 0.35, 8.1, 8.1, "replica centred at code 8.1 in both states"),
    "swapped_16_9": (90.0, 60.0, 0.35, 16.9, 16.9,
                     "centre_16_9 with the states exchanged, so state 1 has the shorter periods"),
    "unequal_state0_low": (60.0, 90.0, 0.35, 9.0, 19.0,
                           "state 0 centred at code 9.0 and state 1 at code 19.0"),
    "unequal_state1_low": (60.0, 90.0, 0.35, 19.2, 9.2,
                           "state 0 centred at code 19.2 and state 1 at code 9.2"),
    "bottom_0_2": (60.0, 90.0, 0.35, 0.2, 0.2, "replica centred at code 0.2 in both states"),
    "top_30_8": (60.0, 90.0, 0.35, 30.8, 30.8, "replica centred at code 30.8 in both states"),
    "fast_16_9": (30.0, 45.0, 0.2, 16.9, 16.9,
                  "periods from 4.5 ns, the fastest load at the fast corner, centred at code 16.9"),
    "slow_16_9": (95.0, 135.0, 1.0, 16.9, 16.9,
                  "periods up to 24.9 ns, the largest load at the slow corner, centred at code 16.9"),
}

HEADER = """# Synthetic oscillator periods in ns, written by tests/cases/periods/generate.py.
# Do not edit by hand. Period is {ns_per_ff} ns per fF of load. The replica is base + code x LSB
# and each reference is base + (centre + 0.5) x LSB of its state, rounded to 1 ps, and moved
# by 1 ps where a window of {windows} clk cycles would read a whole number of edges.
# Case {name}, {description}.
# State 0 base {base0} fF, state 1 base {base1} fF, LSB {lsb} fF.
"""

# one defect each, made from centre_16_9 by rewriting one line
BROKEN = {
    "missing_load": ("period 5 1 ", lambda line: [], "the line of code 5 in state 1 is left out"),
    "not_a_number": ("period 7 0 ", lambda line: [line[:-2] + "O" + line[-1]],
                     "a letter O stands in a period"),
    "negative": ("period_ref1 ", lambda line: [line.replace(" ", " -")],
                 "the state 1 reference is negative"),
    "zero": ("period 31 1 ", lambda line: ["period 31 1 0"], "a period is zero"),
    "not_finite": ("period 0 0 ", lambda line: ["period 0 0 nan"], "a period is not a number"),
    "infinite": ("period 12 1 ", lambda line: ["period 12 1 inf"], "a period is infinite"),
    "duplicate": ("period 20 0 ", lambda line: [line, line], "a load is given twice"),
    "no_such_load": ("period 9 1 ", lambda line: [line, "period 32 1 15.180"],
                     "a code 32 appears"),
    "short_line": ("period 3 0 ", lambda line: ["period 3 0"], "a line has no period"),
}


# windows that the tables must suit, so that a change of G needs no new tables
WINDOWS = sorted({CYCLES, *range(8, 13)})


def whole_count(period, cycles):
    edges = 2 * cycles * CLOCK_NS / period
    return abs(edges - round(edges)) < 1e-3


def period_ns(base, lsb, code):
    """A whole number of edges would let an edge fall on a window's end sample, so such a
    period is moved up by 1 ps until no window in WINDOWS reads one."""
    period = round(NS_PER_FF * (base + code * lsb), 3)
    while any(whole_count(period, cycles) for cycles in WINDOWS):
        period = round(period + 0.001, 3)
    return period


def table(base0, base1, lsb, centre0, centre1):
    periods = {"ref0": period_ns(base0, lsb, centre0 + 0.5),
               "ref1": period_ns(base1, lsb, centre1 + 0.5)}
    for code in range(32):
        periods[(code, 0)] = period_ns(base0, lsb, code)
        periods[(code, 1)] = period_ns(base1, lsb, code)
    for load, period in periods.items():
        if whole_count(period, CYCLES):
            raise SystemExit(f"{load} at {period} ns gives a whole count, move a parameter")
    return periods


def lines(periods):
    text = [f"period_ref0 {periods['ref0']:.3f}", f"period_ref1 {periods['ref1']:.3f}"]
    for code in range(32):
        for state in (0, 1):
            text.append(f"period {code} {state} {periods[(code, state)]:.3f}")
    return text


def main():
    names = []
    for name, (base0, base1, lsb, centre0, centre1, description) in CASES.items():
        header = HEADER.format(ns_per_ff=NS_PER_FF, name=name, description=description,
                               base0=base0, base1=base1, lsb=lsb,
                               windows=f"{WINDOWS[0]} to {WINDOWS[-1]}")
        body = lines(table(base0, base1, lsb, centre0, centre1))
        (HERE / f"{name}.txt").write_text(header + "\n".join(body) + "\n")
        names.append(name)
    (HERE / "cases.list").write_text(
        "# Cases of good periods, written by tests/cases/periods/generate.py.\n"
        + "\n".join(names) + "\n")

    source = lines(table(*CASES["centre_16_9"][:5]))
    broken = HERE / "broken"
    broken.mkdir(exist_ok=True)
    for name, (start, replacement, description) in BROKEN.items():
        matches = [index for index, line in enumerate(source) if line.startswith(start)]
        if len(matches) != 1:
            raise SystemExit(f"{name}: {start!r} matches {len(matches)} lines")
        index = matches[0]
        body = source[:index] + replacement(source[index]) + source[index + 1:]
        header = (f"# Periods of centre_16_9 in ns, broken on purpose, written by "
                  f"tests/cases/periods/generate.py.\n# Defect: {description}.\n")
        (broken / f"{name}.txt").write_text(header + "\n".join(body) + "\n")


if __name__ == "__main__":
    main()
