#!/usr/bin/env python3
"""Writes the whole circuit bench's test waveforms and logs, with known answers.

An ideal run at G = 2: clk at 2 MHz, rst_n released at 1 us, osc_clk running only inside the
logic's windows with a period of 40 + 2 w ns in window w, so a window taken one clk cycle off
loses about half its edges. cal_done rises one ns after the 53rd rising clk edge, 51 cycles
after the synchronised release, the code ends at 13 and gate_base follows the FM0 pattern.
Each failure case changes one thing of that run."""

import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2] / "scripts"))

import fm0  # noqa: E402
import whole_circuit  # noqa: E402

MODE = whole_circuit.CI
VDD = 1.2
RAMP = 0.1e-9
CODE = 13
FIRST_EDGE = 1.125e-6
PERIOD = whole_circuit.CLOCK_PERIOD


def clock_edge(index):
    """Time of the index-th rising clk edge after the release, from 1."""
    return FIRST_EDGE + (index - 1) * PERIOD


def square(start, stop, half, first_level=0.0):
    points = [(0.0, first_level)]
    level, moment = first_level, start
    while moment < stop:
        points += [(moment, level), (moment + RAMP, VDD - level)]
        level = VDD - level
        moment += half
    return points


def step(moment, before, after):
    return [(0.0, before), (moment, before), (moment + RAMP, after)]


def waves(stop):
    clock = [(0.0, 0.0)]
    moment = 125e-9
    while moment < stop:
        clock += [(moment, 0.0), (moment + RAMP, VDD), (moment + PERIOD / 2, VDD),
                  (moment + PERIOD / 2 + RAMP, 0.0)]
        moment += PERIOD
    osc = [(0.0, 0.0)]
    counts = []
    for window in range(whole_circuit.WINDOWS):
        first, last = whole_circuit.window_edges(window, MODE.cycles)
        half = (40 + 2 * window) * 1e-9 / 2
        # the oscillator starts a quarter period after the boost cycle ends
        begin, end = clock_edge(first) + half / 2, clock_edge(last)
        edges = square(begin, end, half)[1:]
        if len(edges) % 4:
            edges += [(end + 1e-9, VDD), (end + 1e-9 + RAMP, 0.0)]
        osc += edges
        counts.append(sum(1 for moment, _ in edges[::2] if moment <= end))
    done = clock_edge(2 + whole_circuit.calibration_cycles(MODE.cycles)) + 1e-9
    levels = fm0.encode(MODE.bits)
    gate = [(0.0, 0.0)]
    for index, level in enumerate(levels):
        moment = whole_circuit.pattern_start(MODE) + index * whole_circuit.HALF_BIT + 50e-9
        gate += [(moment, gate[-1][1]), (moment + RAMP, level * VDD)]
    signals = {
        "v(clk)": clock,
        "v(rst_n)": step(1e-6, 0.0, VDD),
        "v(osc_clk)": osc,
        "v(cal_done)": step(done, 0.0, VDD),
        "v(cal_fault)": [(0.0, 0.0)],
        "v(xdut.gate_base)": gate,
    }
    for bit, node in zip(range(4, -1, -1), whole_circuit.TRIM_NODES):
        signals[f"v({node})"] = [(0.0, VDD * (CODE >> bit & 1))]
    return signals, counts


def write_waves(path, signals, end):
    """One line a signal, its name and then time and value pairs, all of them ending at end."""
    lines = []
    for name, points in signals.items():
        kept = [(t, v) for t, v in points if t < end]
        kept.append((end, kept[-1][1]))
        lines.append(name + " " + " ".join(f"{t:.9e} {v:g}" for t, v in kept))
    path.write_text("\n".join(lines) + "\n")


def log_lines(counts):
    lines = []
    for window, count in enumerate(counts):
        _, last = whole_circuit.window_edges(window, MODE.cycles)
        moment = round((clock_edge(last + 2) + 1e-9) * 1e12)
        lines.append(f"window {window} count {count} code {CODE} at {moment} ns")
    return lines


def main():
    stop = whole_circuit.stop_time(MODE)
    signals, counts = waves(stop + 1e-9)
    write_waves(HERE / "good_waves.txt", signals, stop + 1e-9)
    write_waves(HERE / "stopped_waves.txt", signals, 20e-6)
    late = dict(signals)
    moment = signals["v(cal_done)"][1][0] + PERIOD
    late["v(cal_done)"] = step(moment, 0.0, VDD)
    write_waves(HERE / "late_done_waves.txt", late, stop + 1e-9)
    fault = dict(signals)
    fault["v(cal_fault)"] = step(15e-6, 0.0, VDD)
    write_waves(HERE / "fault_waves.txt", fault, stop + 1e-9)

    good = log_lines(counts)
    (HERE / "good_log.txt").write_text("\n".join(good) + "\nReference value :  3.4e-05\n")
    (HERE / "eleven_log.txt").write_text("\n".join(good[:11]) + "\n")
    off = list(good)
    window, count = 5, counts[5] + 2
    off[5] = off[5].replace(f"count {counts[5]} ", f"count {count} ")
    (HERE / "off_by_two_log.txt").write_text("\n".join(off) + "\n")
    behind = good + ["XSPICE time is behind vtime:", "Reference value :  3.4e-05"]
    (HERE / "behind_log.txt").write_text("\n".join(behind) + "\n")
    (HERE / "stopped_log.txt").write_text(
        "\n".join(good[:6]) + "\ndoAnalyses: TRAN:  Timestep too small; time = 1.5e-05\n"
        "simulation(s) aborted\n")
    iref_open(signals)
    print(" ".join(str(count) for count in counts))


def iref_open(signals):
    """With iref open the first window reads no edge, cal_fault rises at the end sample and
    cal_done one clk cycle later, 10 cycles after the synchronised release."""
    os.environ["THEMBS_IREF"] = "open"
    stop = whole_circuit.stop_time(MODE)
    _, last = whole_circuit.window_edges(0, MODE.cycles)
    fault = dict(signals)
    fault["v(osc_clk)"] = [(0.0, 0.0)]
    fault["v(cal_fault)"] = step(clock_edge(last + 2) + 1e-9, 0.0, VDD)
    fault["v(cal_done)"] = step(clock_edge(2 + whole_circuit.fault_cycles(MODE.cycles)) + 1e-9,
                                0.0, VDD)
    levels = fm0.encode(MODE.bits)
    gate = [(0.0, 0.0)]
    for index, level in enumerate(levels):
        moment = whole_circuit.pattern_start(MODE) + index * whole_circuit.HALF_BIT + 50e-9
        gate += [(moment, gate[-1][1]), (moment + RAMP, level * VDD)]
    fault["v(xdut.gate_base)"] = gate
    for bit, node in zip(range(4, -1, -1), whole_circuit.TRIM_NODES):
        fault[f"v({node})"] = [(0.0, VDD * (whole_circuit.RESET_CODE >> bit & 1))]
    write_waves(HERE / "iref_open_waves.txt", fault, stop + 1e-9)
    moment = round((clock_edge(last + 2) + 1e-9) * 1e12)
    (HERE / "iref_open_log.txt").write_text(
        f"window 0 count 0 code {whole_circuit.RESET_CODE} at {moment} ns\n")
    del os.environ["THEMBS_IREF"]


if __name__ == "__main__":
    main()
