#!/usr/bin/env python3
"""The trim search of thembs_cal, from the oscillator period of each load it times."""

import argparse
import math
import sys
from dataclasses import dataclass

CYCLES = 12
CLOCK_PERIOD = 500e-9
# plausible edges a clk cycle, as in the logic
EDGES_PER_CYCLE_MIN = 25
EDGES_PER_CYCLE_MAX = 350
COUNT_MIN = EDGES_PER_CYCLE_MIN * CYCLES
COUNT_MAX = EDGES_PER_CYCLE_MAX * CYCLES
RESET_CODE = 16
BITS = 5
REFERENCES = ("ref0", "ref1")


class PeriodError(Exception):
    pass


def edge_count(period, cycles=CYCLES, clock_period=CLOCK_PERIOD):
    """Edges of both polarities in a window of G clk cycles, x = 2 G Tclk / T."""
    return 2 * cycles * clock_period / period


def nominal_reading(load, count):
    return (math.floor(count),)


def every_reading(load, count):
    """The logic reads floor(x) or floor(x) + 1, depending on where the
    oscillator's phase puts its edges against the window's two samples."""
    return (math.floor(count), math.floor(count) + 1)


def widened_reading(shortfalls):
    """every_reading, with a replica window in state s reaching down to
    floor(x - shortfall_s). A shortfall is the count by which a whole window
    reads below its sample. One below zero, a whole window that reads above
    its sample, reaches up to floor(x - shortfall_s) + 1 instead."""
    def reading(load, count):
        if isinstance(load, str):
            return every_reading(load, count)
        shortfall = shortfalls.get(load[1], 0.0)
        lowest = math.floor(count - max(0.0, shortfall))
        highest = math.floor(count - min(0.0, shortfall)) + 1
        return tuple(range(lowest, highest + 1))
    return reading


def plausible(reading, count_min=COUNT_MIN, count_max=COUNT_MAX):
    return count_min <= reading <= count_max


def replica(code, state):
    return (code, state)


@dataclass(frozen=True)
class Search:
    code: int
    fault: bool
    reachable: frozenset
    fault_reachable: bool
    visited: tuple
    edges: dict


def search(period_of, cycles=CYCLES, clock_period=CLOCK_PERIOD,
           count_min=COUNT_MIN, count_max=COUNT_MAX, shortfalls=None, on_nominal=None):
    """Code that thembs_cal picks for the periods that period_of(load) returns.

    Loads are "ref0", "ref1" and (code, state). The nominal code takes every
    window as floor(x), which is what a window reads when an oscillator edge
    falls at its opening sample. The reachable codes are those of every
    reading of floor(x) or floor(x) + 1, each window on its own, found by a
    depth-first walk over the decisions that the readings leave open. With
    shortfalls, {state: counts}, each replica window can also read as far
    below as its state's shortfall. Periods are asked for lazily and once, in
    the order the walk first needs them. on_nominal, if given, is called with
    the nominal code before the walk over every reading, unless it faults."""
    periods = {}
    visited = []

    def count(load):
        if load not in periods:
            period = period_of(load)
            check_period(load, period)
            periods[load] = period
            visited.append(load)
        return edge_count(periods[load], cycles, clock_period)

    def sums(loads, reading):
        """Sums the pair of windows can read, and whether one reads implausible.

        The second load is only timed if the first can read plausible, since the
        logic ends the search on the first implausible count."""
        totals = {0}
        fault = False
        for load in loads:
            readings = reading(load, count(load))
            fault = fault or any(not plausible(value, count_min, count_max)
                                 for value in readings)
            good = [value for value in readings if plausible(value, count_min, count_max)]
            totals = {total + value for total in totals for value in good}
            if not totals:
                break
        return totals, fault

    def walk(reading):
        outcomes = set()
        references, fault = sums(REFERENCES, reading)
        if fault:
            outcomes.add((RESET_CODE, True))
        for reference in sorted(references):
            steps(reading, reference, BITS - 1, 0, outcomes)
        return outcomes

    def steps(reading, reference, bit, code, outcomes):
        if bit < 0:
            outcomes.add((code, False))
            return
        # code 0 with bit 4 set is the reset code 16, the first trial
        trial = code | 1 << bit
        totals, fault = sums([replica(trial, 0), replica(trial, 1)], reading)
        if fault:
            outcomes.add((RESET_CODE, True))
        # the bit stays set only when N0 + N1 > N_ref0 + N_ref1, so a tie clears it
        kept = sorted({total > reference for total in totals}, reverse=True)
        for keep in kept:
            steps(reading, reference, bit - 1, trial if keep else code, outcomes)

    (code, fault), = walk(nominal_reading)
    if on_nominal and not fault:
        on_nominal(code)
    everything = walk(widened_reading(shortfalls) if shortfalls else every_reading)
    return Search(
        code=code,
        fault=fault,
        reachable=frozenset(code for code, _ in everything),
        fault_reachable=any(fault for _, fault in everything),
        visited=tuple(visited),
        edges={load: edge_count(period, cycles, clock_period)
               for load, period in periods.items()},
    )


def trials(counts):
    """Code and fault that the logic's rule keeps from its window counts in order, with the
    replica's code of each window. The counts are those the logic read, references first
    and then a state-0 and state-1 window for each trial."""
    if len(counts) < 2:
        raise PeriodError(f"{len(counts)} window counts, too few for the references")
    loads = list(REFERENCES)
    for value in counts[:2]:
        if not plausible(value):
            return RESET_CODE, True, loads
    reference = counts[0] + counts[1]
    code = 0
    rest = list(counts[2:])
    for bit in range(BITS - 1, -1, -1):
        trial = code | 1 << bit
        total = 0
        for state in (0, 1):
            if not rest:
                raise PeriodError(f"{len(counts)} window counts end at bit {bit}, state {state}")
            value = rest.pop(0)
            loads.append(replica(trial, state))
            if not plausible(value):
                return RESET_CODE, True, loads
            total += value
        # the bit stays set only when N0 + N1 > N_ref0 + N_ref1
        code = trial if total > reference else code
    if rest:
        raise PeriodError(f"{len(counts)} window counts, more than the search reads")
    return code, False, loads


def check_period(load, period):
    if isinstance(period, bool) or not isinstance(period, (int, float)):
        raise PeriodError(f"period of {load!r} is not a number: {period!r}")
    if not math.isfinite(period) or period <= 0:
        raise PeriodError(f"period of {load!r} is not a positive finite number: {period!r}")


def all_loads():
    loads = list(REFERENCES)
    loads += [replica(code, state) for code in range(1 << BITS) for state in (0, 1)]
    return loads


def read_periods(path, complete=True):
    """Periods in seconds from a periods file, keyed by load.

    Each line is 'period_ref0 NS', 'period_ref1 NS' or 'period CODE STATE NS',
    with the period in ns; '#' starts a comment line. No load may appear twice,
    and with complete every load must appear."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PeriodError(f"cannot read {path}: {error}") from error
    periods = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if fields[0] in ("period_ref0", "period_ref1") and len(fields) == 2:
            load = fields[0].removeprefix("period_")
        elif fields[0] == "period" and len(fields) == 4:
            try:
                code, state = int(fields[1]), int(fields[2])
            except ValueError as error:
                raise PeriodError(f"{where}: garbled load: {line.strip()!r}") from error
            if not 0 <= code < 1 << BITS or state not in (0, 1):
                raise PeriodError(f"{where}: no such load: {line.strip()!r}")
            load = replica(code, state)
        else:
            raise PeriodError(f"{where}: garbled line: {line.strip()!r}")
        try:
            period = float(fields[-1]) * 1e-9
        except ValueError as error:
            raise PeriodError(f"{where}: not a number: {fields[-1]!r}") from error
        check_period(load, period)
        if load in periods:
            raise PeriodError(f"{where}: second entry for {load!r}")
        periods[load] = period
    missing = [load for load in all_loads() if load not in periods]
    if complete and missing:
        raise PeriodError(f"{path} lacks {', '.join(map(str, missing))}")
    return periods


def table_period_of(periods):
    def period_of(load):
        if load not in periods:
            raise PeriodError(f"no period for {load!r}")
        return periods[load]
    return period_of


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("periods", help="periods file, one load a line, in ns")
    args = parser.parse_args(argv)
    try:
        result = search(table_period_of(read_periods(args.periods)))
    except PeriodError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"fault = {int(result.fault)}")
    print(f"reachable = {' '.join(map(str, sorted(result.reachable)))}")
    print(f"fault_reachable = {int(result.fault_reachable)}")
    print(f"loads_timed = {len(result.visited)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
