#!/usr/bin/env python3
"""The analog top level as transistors with thembs_cal in d_cosim, through reset, the whole
calibration and an FM0 pattern in one transient.

The default run shortens the logic's window to G = 2 at a 0.1 ns step cap and proves function
against its own waveform. The product run (--product) keeps G = 12, the 0.05 ns cap, the long
pattern and the .ac in each state."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import fm0  # noqa: E402
import reflection  # noqa: E402
from analog_bench import (BenchError, TRIM_NODES, SOURCE_RESISTANCE, antenna_lines,  # noqa: E402
                          common_includes, environment, pwl, run_ngspice, rusage_value,
                          spiceinit)
import analog_bench  # noqa: E402
import trim_search  # noqa: E402

CLOCK_PERIOD = trim_search.CLOCK_PERIOD
RESET_RELEASE = 1e-6
START_CYCLES = 4
WINDOWS = 12
# the logic's windows that a decision of two clk cycles follows
DECISION_AFTER = (3, 5, 7, 9, 11)
DECISION_CYCLES = 2


@dataclass(frozen=True)
class Mode:
    name: str
    cycles: int
    max_step: float
    bits: tuple
    # clk cycles from the end of the logic's sequence count to the pattern
    gap_cycles: float
    tail: float
    ac: bool
    options: str


# At G = 2 and a 0.1 ns cap the run proves function. Its window counts are judged against the
# osc_clk edges of its own waveform, not against the product's figures. It takes the
# trapezoidal rule, about a fifth fewer points than gear, although trap misreads the
# replica's drift over long windows, so its code is not the product's (design notes, Whole
# circuit at G = 2).
FUNCTION_OPTIONS = ".option method=trap trtol=7 xtrtol=7"
CI = Mode("ci", cycles=2, max_step=0.1e-9, bits=(1, 0, 0, 1), gap_cycles=2.5, tail=0.5e-6,
          ac=False, options=FUNCTION_OPTIONS)
PRODUCT = Mode("product", cycles=trim_search.CYCLES, max_step=analog_bench.TIMING_STEP,
               bits=(1, 0, 1, 1, 0, 0, 0, 0, 0, 1), gap_cycles=5, tail=1e-6, ac=True,
               options=analog_bench.TIMING_OPTIONS)


def calibration_cycles(cycles=trim_search.CYCLES):
    """clk cycles of the logic's sequence: start, two reference windows, five steps of two
    windows and a decision, then the hand-over. Each window is a boost cycle and G counted."""
    window = 1 + cycles
    return START_CYCLES + 2 * window + 5 * (2 * window + 2) + 1


def fault_cycles(cycles=trim_search.CYCLES):
    """clk cycles to the hand-over after an implausible first window."""
    return START_CYCLES + 1 + cycles + 2 + 1


def window_edges(window, cycles):
    """First and last clk edge of a window, counted from 1 at the first rising clk edge after
    rst_n rises. The sequencer leaves reset at edge 3, and edge 6 ends its start phase and
    begins window 0's boost cycle. A window counts from the edge that ends its boost cycle to
    G edges later."""
    boost = 2 + START_CYCLES + window * (1 + cycles)
    boost += DECISION_CYCLES * sum(1 for earlier in DECISION_AFTER if earlier < window)
    return boost + 1, boost + 1 + cycles


# The FM0 edges step by 31.25 ns against the clk's edges every half-bit, so this phase keeps
# each at least 15.6 ns from a clk edge. An fm0 edge at the instant of a clk edge handed
# d_cosim two inputs at one time ('XSPICE time is behind vtime'), and the slow run stopped
# there once.
PATTERN_PHASE = CLOCK_PERIOD / 32
HALF_BIT = 781.25e-9
RESET_CODE = 16
# The wrapper's $time comes out in picoseconds under d_cosim, whatever the label says.
WINDOW_LINE = re.compile(r"window (\d+) count (\d+) code (\d+) at (\d+) ns")
# Messages of d_cosim that mean the logic no longer follows the analog time.
COSIM_FAILURE = re.compile(r"mismatched XSPICE/co-simulator[^\n]*|XSPICE time is behind vtime",
                           re.IGNORECASE)
EDGE = 1e-9
PAD_CAPACITANCE = "0.5p"
# With iref open nothing oscillates, but 0.5 ns steps stopped where the fallback reference
# wakes the drivers and they pull the floating gates to their rails.
MAX_STEP_IREF_OPEN = 0.2e-9
WAVES = ["v(clk)", "v(rst_n)", "v(osc_clk)", "v(cal_done)", "v(cal_fault)", "v(xdut.gate_base)"]
WAVES += [f"v({node})" for node in TRIM_NODES]


def iref_open():
    """The design review's silent-oscillator case: the bench leaves iref open."""
    return os.environ.get("THEMBS_IREF") == "open"


def sequence_cycles(mode):
    return fault_cycles(mode.cycles) if iref_open() else calibration_cycles(mode.cycles)


def pattern_start(mode):
    return RESET_RELEASE + (sequence_cycles(mode) + mode.gap_cycles) * CLOCK_PERIOD + PATTERN_PHASE


def stop_time(mode):
    return pattern_start(mode) + len(fm0.encode(mode.bits)) * HALF_BIT + mode.tail


def max_step(mode):
    return MAX_STEP_IREF_OPEN if iref_open() else mode.max_step


def transient_deck(env, image, mode):
    vdd = float(env["SIGNOFF_VDD"])
    levels = fm0.encode(mode.bits)
    stop = stop_time(mode)
    fm0_points = [(0.0, 0.0)]
    for index, level in enumerate(levels):
        start = pattern_start(mode) + index * HALF_BIT
        previous = fm0_points[-1][1]
        fm0_points += [(start, previous), (start + EDGE, level * vdd)]
    reset_points = [(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + EDGE, vdd)]
    return f"""* THEMBS whole circuit, transient, window of {mode.cycles} clk cycles
{common_includes(env)}
{mode.options}

{analog_bench.supply_lines(reference=not iref_open())}

* bench logic sources through 1 kohm and a pad into kit cells
vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_PERIOD / 4:.3e} {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE:.4e} {CLOCK_PERIOD})
rclock clock_source clock_pin {SOURCE_RESISTANCE}
cpad_clock clock_pin 0 {PAD_CAPACITANCE}
xclock_in clk clock_pin vdd 0 sg13g2_buf_1
vreset reset_source 0 {pwl(reset_points)}
rreset reset_source reset_pin {SOURCE_RESISTANCE}
cpad_reset reset_pin 0 {PAD_CAPACITANCE}
xreset_in rst_n reset_pin vdd 0 sg13g2_buf_1
vfm0 fm0_source 0 {pwl(fm0_points)}
rfm0 fm0_source fm0_pin {SOURCE_RESISTANCE}
cpad_fm0 fm0_pin 0 {PAD_CAPACITANCE}
xfm0_in fm0 fm0_pin vdd 0 sg13g2_buf_1

* calibration logic in Icarus
* The image is named from the run folder, where ngspice starts, because ngspice lowercases
* the .model line and a path with capitals then names no file.
* One threshold on the input bridge. Between two thresholds the bridge gives the logic an
* unknown level, and Icarus takes both 0 to x and x to 1 as a rising edge, so an edge that a
* time point caught half way counted twice on clk and on osc_clk.
abridge_in [clk rst_n fm0 osc_clk] [d_clk d_rst_n d_fm0 d_osc_clk] logic_in
.model logic_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=10p fall_delay=10p
alogic [d_clk d_rst_n d_fm0 d_osc_clk] [d_state d_boost d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_osc_en d_sel1 d_sel0 d_cal_done d_cal_fault] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["{pathlib.Path(image).name}"]
abridge_out [d_state d_boost d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_osc_en d_sel1 d_sel0 d_cal_done d_cal_fault] [state boost trim4 trim3 trim2 trim1 trim0 osc_en sel1 sel0 cal_done cal_fault] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

{analog_bench.DUT} thembs_analog
cosc_clk_load osc_clk 0 2f

{antenna_lines()}

.control
save {' '.join(WAVES)}
tran 1n {stop:.6e} 0 {max_step(mode):.3e}
rusage all
set filetype=binary
write waves.raw {' '.join(WAVES)}
.endc
.end
"""


def ac_deck(env, code):
    runs = [("state0", 0, code), ("state1", 1, code), ("reset0", 0, RESET_CODE),
            ("reset1", 1, RESET_CODE)]
    return analog_bench.ac_deck(env, runs, "* THEMBS whole circuit, .ac in each state")


def window_counts(output):
    """The logic's window counts as its co-simulation wrapper prints them."""
    return [(int(window), int(count), int(code)) for window, count, code, _ in
            WINDOW_LINE.findall(output)]


def window_times(output):
    """The time of each printed window line, in seconds."""
    return [int(moment) * 1e-12 for _, _, _, moment in WINDOW_LINE.findall(output)]


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real transient, by lower-case name."""
    data = pathlib.Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        variables = int(next(line for line in header if line.startswith("No. Variables:"))
                        .split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
    except (StopIteration, ValueError) as error:
        raise BenchError(f"{path} has no readable header") from error
    if any("complex" in line for line in header if line.startswith("Flags:")):
        raise BenchError(f"{path} holds complex data")
    names = [line.split()[1].lower() for line in header[first:first + variables]]
    values = numpy.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if len(names) != variables or values.size != variables * points:
        raise BenchError(f"{path} holds {values.size} values, not {variables} x {points}")
    table = values.reshape(points, variables)
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(times, values, threshold, direction):
    """Times at which values cross threshold, rising (+1), falling (-1) or both (0)."""
    above = values > threshold
    change = numpy.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    t0, t1 = times[change], times[change + 1]
    v0, v1 = values[change], values[change + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def check(waves, output, mode, vdd, fault_expected=False):
    """Problems of one transient, an empty list when it passed, and its figures."""
    problems = []
    figures = {}
    names = ["time"] + WAVES
    missing = [name for name in names if name not in waves]
    if missing:
        return [f"the waveform lacks {', '.join(missing)}"], figures
    times = waves["time"]
    threshold = vdd / 2
    stop = stop_time(mode)
    if len(times) < 2 or times[-1] < stop - max_step(mode):
        problems.append(f"the transient ended at {times[-1] * 1e6:.3f} us, "
                        f"before {stop * 1e6:.3f} us")
    for message in COSIM_FAILURE.findall(output):
        problems.append(f"d_cosim: {message}")

    releases = crossings(times, waves["v(rst_n)"], threshold, 1)
    if releases.size == 0:
        return problems + ["rst_n never rose"], figures
    release = releases[0]
    clock = crossings(times, waves["v(clk)"], threshold, 1)
    clock = clock[clock > release]
    if clock.size < 3:
        return problems + ["fewer than three clk edges after the release"], figures

    after = times >= release
    fault_high = bool(numpy.any(waves["v(cal_fault)"][after] > threshold))
    if fault_expected and waves["v(cal_fault)"][-1] <= threshold:
        problems.append("cal_fault is low at the end with iref open")
    if not fault_expected and fault_high:
        problems.append("cal_fault rose")

    # the second rising clk edge after rst_n rises releases the synchroniser
    expected = fault_cycles(mode.cycles) if fault_expected else calibration_cycles(mode.cycles)
    done = crossings(times, waves["v(cal_done)"], threshold, 1)
    if done.size == 0:
        problems.append("cal_done never rose")
    else:
        figures["cal_time_us"] = (done[0] - release) * 1e6
        edge = int(numpy.searchsorted(clock, done[0])) - 1
        cycles = edge - 1
        if cycles != expected:
            problems.append(f"cal_done rose {cycles} clk cycles after the synchronised release, "
                            f"not {expected}")

    windows = window_counts(output)
    printed = window_times(output)
    figures["windows"] = windows
    wanted = 1 if fault_expected else WINDOWS
    if [window for window, _, _ in windows] != list(range(wanted)):
        problems.append(f"the logic printed windows {[window for window, _, _ in windows]}, "
                        f"not 0 to {wanted - 1}")
    # Each window's two edges come from the clk waveform. The printed time, two clk edges after
    # the window's last edge, only confirms that the edges were found where the logic sampled.
    osc = crossings(times, waves["v(osc_clk)"], threshold, 0)
    figures["edges"] = []
    for (window, count, _), moment in zip(windows, printed):
        first, last = window_edges(window, mode.cycles)
        if last + 2 > clock.size:
            problems.append(f"window {window} ends after the waveform")
            continue
        start, end = clock[first - 1], clock[last - 1]
        edges = int(numpy.count_nonzero((osc > start) & (osc <= end)))
        figures["edges"].append(edges)
        if abs(count - edges) > 1:
            problems.append(f"window {window} counted {count}, the waveform holds {edges} "
                            f"osc_clk edges")
        if abs(moment - clock[last + 1]) > 5e-9:
            problems.append(f"window {window} was printed at {moment * 1e6:.4f} us, not at "
                            f"the clk edge at {clock[last + 1] * 1e6:.4f} us")

    code = sum(int(waves[f"v({node})"][-1] > threshold) << bit
               for bit, node in zip(range(4, -1, -1), TRIM_NODES))
    figures["code"] = code
    figures["cal_fault"] = int(fault_high)
    levels = fm0.encode(mode.bits)
    figures["pattern_errors"] = fm0.count_errors(list(times), list(waves["v(xdut.gate_base)"]),
                                                 levels, pattern_start(mode), HALF_BIT, threshold)
    return problems, figures


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--product", action="store_true",
                        help="G = 12 at the 0.05 ns cap, the long pattern and the .ac figures")
    mode = PRODUCT if parser.parse_args(arguments).product else CI

    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    vdd = float(env["SIGNOFF_VDD"])

    image = folder / "thembs_cal.vvp"
    subprocess.run(["iverilog", "-g2012", "-P", f"thembs_cal_cosim.WINDOW_CYCLES={mode.cycles}",
                    "-o", str(image), str(ROOT / "rtl" / "thembs_cal.sv"),
                    str(ROOT / "benches" / "thembs_cal_cosim.sv")], check=True)

    output = run_ngspice(folder, "transient", transient_deck(env, image, mode),
                         progress=WINDOW_LINE)
    points = rusage_value(output, "Transient timepoints")
    iterations = rusage_value(output, "Transient iterations")
    problems, figures = check(read_raw(folder / "waves.raw"), output, mode, vdd,
                              fault_expected=iref_open())
    (folder / "windows.txt").write_text("".join(
        f"{window} {count} {trial} {edges}\n"
        for (window, count, trial), edges in zip(figures.get("windows", []),
                                                  figures.get("edges", []))))
    if problems:
        raise BenchError("; ".join(problems))

    report = {
        "cal_time_us": figures["cal_time_us"],
        "pattern_errors": figures["pattern_errors"],
        "code": figures["code"],
        "cal_fault": figures["cal_fault"],
    }
    if mode.ac:
        ac_output = run_ngspice(folder, "ac", ac_deck(env, figures["code"]))
        (folder / "ac_results.txt").write_text(ac_output)
        ac = reflection.evaluate((folder / "ac.sp").read_text(), ac_output,
                                 [("", "state0", "state1"), ("untrimmed_", "reset0", "reset1")])
        report.update({
            "separation": ac["separation"],
            "mag_diff": ac["mag_diff"],
            "mag_diff_untrimmed": ac["untrimmed_mag_diff"],
            "absorbed_0": ac["absorbed_0"],
            "absorbed_1": ac["absorbed_1"],
            "d_ohm": ac["d_ohm"],
            "a_ohm": ac["a_ohm"],
            "r0_ohm": ac["r0_ohm"],
            "r1_ohm": ac["r1_ohm"],
            "d_untrimmed_ohm": ac["untrimmed_d_ohm"],
        })
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report.update({
        "simulated_us": stop_time(mode) * 1e6,
        "points_per_us": points / (stop_time(mode) * 1e6),
        "iterations_per_point": iterations / points,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    })
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, reflection.ReflectionError, subprocess.CalledProcessError) as error:
        print(f"whole_circuit: {error}", file=sys.stderr)
        sys.exit(1)
