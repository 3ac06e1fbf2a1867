#!/usr/bin/env python3
"""Calibrated bench: reset, calibration and FM0 in one transient, then .ac per state."""

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import fm0  # noqa: E402
import reflection  # noqa: E402
from analog_bench import (BenchError, TRIM_NODES, SOURCE_RESISTANCE, antenna_lines,  # noqa: E402
                          common_includes, environment, pwl, run_ngspice, rusage_value,
                          spiceinit, supply_lines, value_of)
import analog_bench  # noqa: E402
import trim_search  # noqa: E402

CLOCK_PERIOD = trim_search.CLOCK_PERIOD
RESET_RELEASE = 1e-6
START_CYCLES = 4


def calibration_cycles(cycles=trim_search.CYCLES):
    """clk cycles of the logic's sequence: start, two reference windows, five steps of two
    windows and a decision, then the hand-over. Each window is a boost cycle and G counted."""
    window = 1 + cycles
    return START_CYCLES + 2 * window + 5 * (2 * window + 2) + 1


def fault_cycles(cycles=trim_search.CYCLES):
    """clk cycles to the hand-over after an implausible first window."""
    return START_CYCLES + 1 + cycles + 2 + 1


# The FM0 edges step by 31.25 ns against the clk's edges every half-bit, so this phase keeps
# each at least 15.6 ns from a clk edge. An fm0 edge at the instant of a clk edge handed
# d_cosim two inputs at one time ('XSPICE time is behind vtime'), and the slow run stopped
# there once.
PATTERN_PHASE = CLOCK_PERIOD / 32
# the pattern begins five clk cycles after the hand-over
PATTERN_START = RESET_RELEASE + (calibration_cycles() + 5) * CLOCK_PERIOD + PATTERN_PHASE
# With iref open the logic gives up at the end of its first reference window.
PATTERN_START_IREF_OPEN = RESET_RELEASE + (fault_cycles() + 5) * CLOCK_PERIOD + PATTERN_PHASE
HALF_BIT = 781.25e-9
# data bits of the FM0 pattern: a run of zeros between ones
PATTERN_BITS = [1, 0, 1, 1, 0, 0, 0, 0, 0, 1]
RESET_CODE = 16
WINDOW_LINE = re.compile(r"window (\d+) count (\d+) code (\d+) at \d+ ns")
EDGE = 1e-9
PAD_CAPACITANCE = "0.5p"
# The kit's PSP models have no iteration limiting, and a small device's charge is below
# ngspice's chgtol, so a comparator flip taken in one long step can send Newton to NaN, from
# which ngspice never recovers, so the run keeps the timing decks' step cap. With iref open
# nothing oscillates, but 0.5 ns steps stopped where the fallback reference wakes the
# drivers and they pull the floating gates to their rails.
MAX_STEP = analog_bench.TIMING_STEP
MAX_STEP_IREF_OPEN = 0.2e-9


def pattern_start():
    return PATTERN_START_IREF_OPEN if iref_open() else PATTERN_START


def stop_time():
    return pattern_start() + len(fm0.encode(PATTERN_BITS)) * HALF_BIT + 1e-6


def iref_open():
    """The design review's silent-oscillator case: the bench leaves iref open."""
    return os.environ.get("THEMBS_IREF") == "open"


def transient_deck(env, image):
    vdd = float(env["SIGNOFF_VDD"])
    levels = fm0.encode(PATTERN_BITS)
    stop = stop_time()
    fm0_points = [(0.0, 0.0)]
    for index, level in enumerate(levels):
        start = pattern_start() + index * HALF_BIT
        previous = fm0_points[-1][1]
        fm0_points += [(start, previous), (start + EDGE, level * vdd)]
    reset_points = [(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + EDGE, vdd)]
    return f"""* THEMBS calibrated run, transient
{common_includes(env)}
{analog_bench.TIMING_OPTIONS}

{supply_lines(reference=not iref_open())}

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
save v(xdut.gate_base) v(osc_clk) v(sel0) v(sel1) v(state) v(boost) v(cal_done) v(cal_fault) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(rst_n) v(fm0) v(osc_en)
tran 1n {stop:.6e} 0 {MAX_STEP_IREF_OPEN if iref_open() else MAX_STEP:.3e}
rusage all
meas tran reset_release when v(rst_n)={vdd / 2:.4f} rise=1
meas tran done_at when v(cal_done)={vdd / 2:.4f} rise=1
let last = length(time) - 1
let fault_level = v(cal_fault)[last]
echo "fault_level = $&fault_level"
echo "release_time = $&reset_release"
echo "done_time = $&done_at"
{chr(10).join(f'let {node}_level = v({node})[last]{chr(10)}echo "{node}_level = $&{node}_level"' for node in TRIM_NODES)}
wrdata gate.txt v(xdut.gate_base)
.endc
.end
"""


def ac_deck(env, code):
    runs = [("state0", 0, code), ("state1", 1, code), ("reset0", 0, RESET_CODE),
            ("reset1", 1, RESET_CODE)]
    return analog_bench.ac_deck(env, runs, "* THEMBS calibrated run, .ac in each state")


def window_counts(output):
    """The logic's window counts as its co-simulation wrapper prints them."""
    return [(int(window), int(count), int(code)) for window, count, code in
            WINDOW_LINE.findall(output)]


def read_gate(path):
    times, values = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
    if not times:
        raise BenchError(f"{path} holds no samples")
    return times, values


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    vdd = float(env["SIGNOFF_VDD"])

    image = folder / "thembs_cal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "thembs_cal.sv"),
                    str(ROOT / "benches" / "thembs_cal_cosim.sv")], check=True)

    output = run_ngspice(folder, "transient", transient_deck(env, image), progress=WINDOW_LINE)
    points = rusage_value(output, "Transient timepoints")
    iterations = rusage_value(output, "Transient iterations")
    release = value_of(output, "release_time")
    done = value_of(output, "done_time")
    fault = value_of(output, "fault_level") > vdd / 2
    code = sum((value_of(output, f"{node}_level") > vdd / 2) << bit
               for bit, node in zip(range(4, -1, -1), TRIM_NODES))
    windows = window_counts(output)
    (folder / "windows.txt").write_text(
        "".join(f"{window} {count} {trial}\n" for window, count, trial in windows))
    if not fault and len(windows) != 12:
        raise BenchError(f"the logic printed {len(windows)} window counts, not 12")
    if done > pattern_start():
        raise BenchError(f"calibration ended at {done * 1e6:.2f} us, after the pattern began")

    times, gate = read_gate(folder / "gate.txt")
    if times[-1] < stop_time() - MAX_STEP:
        raise BenchError(f"the transient ended at {times[-1] * 1e6:.3f} us, "
                         f"before {stop_time() * 1e6:.3f} us")
    levels = fm0.encode(PATTERN_BITS)
    errors = fm0.count_errors(times, gate, levels, pattern_start(), HALF_BIT, vdd / 2)

    ac_output = run_ngspice(folder, "ac", ac_deck(env, code))
    (folder / "ac_results.txt").write_text(ac_output)
    figures = reflection.evaluate((folder / "ac.sp").read_text(), ac_output,
                                  [("", "state0", "state1"), ("untrimmed_", "reset0", "reset1")])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report = {
        "cal_time_us": (done - release) * 1e6,
        "pattern_errors": errors,
        "code": code,
        "cal_fault": int(fault),
        "separation": figures["separation"],
        "mag_diff": figures["mag_diff"],
        "mag_diff_untrimmed": figures["untrimmed_mag_diff"],
        "absorbed_0": figures["absorbed_0"],
        "absorbed_1": figures["absorbed_1"],
        "d_ohm": figures["d_ohm"],
        "a_ohm": figures["a_ohm"],
        "r0_ohm": figures["r0_ohm"],
        "r1_ohm": figures["r1_ohm"],
        "d_untrimmed_ohm": figures["untrimmed_d_ohm"],
        "points_per_us": points / (stop_time() * 1e6),
        "iterations_per_point": iterations / points,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, reflection.ReflectionError, subprocess.CalledProcessError) as error:
        print(f"calibrated: {error}", file=sys.stderr)
        sys.exit(1)
