#!/usr/bin/env python3
"""Writes the synthetic osc_clk waveforms that the trim bench's tests read, in the two
columns of ngspice's wrdata, with the index of cases in clock.list."""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.2
RISE_NS = 0.2
BOOST_PERIOD_NS = 30.0

# Two windows as the bench lays them out: boost from 0 and from 1100 ns, counts from 100 to
# 1100 ns (12.5 ns) and from 1600 to 2600 ns (15 ns). The oscillator runs slower in boost.
STEADY = [(0.0, BOOST_PERIOD_NS), (100.0, 12.5), (1100.0, BOOST_PERIOD_NS), (1600.0, 15.0)]
# One count from 100 to 1100 ns, 50 cycles of 10 ns and then 40 of 12.5 ns.
DRIFT = [(0.0, BOOST_PERIOD_NS), (100.0, 10.0), (600.0, 12.5)]


def edges(stretches, stop_ns):
    """Rising edges, each stretch starting with an edge at its own start."""
    times = []
    for index, (start, period) in enumerate(stretches):
        end = stretches[index + 1][0] if index + 1 < len(stretches) else stop_ns
        time = start
        while time < end - 1e-9:
            times.append(time)
            time += period
    return times


def waveform(stretches, stop_ns):
    """Trapezoid clock, high for half of each period, points at the corners only."""
    points = [(0.0, 0.0)]
    rises = edges(stretches, stop_ns)
    for index, rise in enumerate(rises):
        following = rises[index + 1] if index + 1 < len(rises) else stop_ns
        fall = rise + (following - rise) / 2
        points += [(rise, 0.0), (rise + RISE_NS, VDD), (fall, VDD), (fall + RISE_NS, 0.0)]
    points.append((stop_ns, 0.0))
    unique = []
    for time, value in points:
        if not unique or time > unique[-1][0]:
            unique.append((time, value))
    return unique


def write(name, points):
    lines = [f" {time * 1e-9:.10e}  {value:.10e} " for time, value in points]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    steady = waveform(STEADY, 2600.0)
    write("clock_steady.txt", steady)
    write("clock_drift.txt", waveform(DRIFT, 1100.0))
    # cut at 2 us, as a transient that stopped part way through the second count
    write("clock_truncated.txt", [point for point in steady if point[0] <= 2000.0])
    write("clock_dead.txt", [(0.0, 0.0), (1300.0, 0.0), (2600.0, 0.0)])
    garbled = [f" {time * 1e-9:.10e}  {value:.10e} " for time, value in steady]
    garbled[40] = garbled[40].replace("e", "x", 1)
    (HERE / "clock_garbled.txt").write_text("\n".join(garbled) + "\n")
    (HERE / "clock_empty.txt").write_text("")
    (HERE / "clock.list").write_text(
        "# osc_clk waveforms written by tests/cases/trim/generate.py; do not edit by hand.\n"
        "clock_steady.txt\nclock_drift.txt\nclock_truncated.txt\nclock_dead.txt\n"
        "clock_garbled.txt\nclock_empty.txt\n")


if __name__ == "__main__":
    main()
