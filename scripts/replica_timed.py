#!/usr/bin/env python3
"""Timed replica bench: the replica as the oscillator times it, against one eighth of the array."""

import math
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import analog_bench as bench  # noqa: E402
import model  # noqa: E402
import reflection  # noqa: E402
import trim  # noqa: E402
import trim_search  # noqa: E402

CODES = (4, 8, 16, 24)
# The replica keeps its 1 us sample, against which its rows were set. The trim bench's
# shorter sample is corrected by a whole-window shortfall, which this bench does not take.
REPLICA_MEASURE = 1e-6
STATES = (0, 1)
FREQUENCY = 915e6
RECTIFIER = 50.0
# The replica, ref0 and ref1 are inner nodes of thembs_analog. The probe copy drops the
# oscillator, which parks the loads that it does not time on a common node, and brings the
# three out as ports so that the .ac can drive each one from its own source.
PROBED = ("replica", "ref0", "ref1")


def capacitance(imaginary, frequency=FREQUENCY):
    """Series capacitance of an impedance's imaginary part, in farads."""
    if not (math.isfinite(imaginary) and math.isfinite(frequency)) or frequency <= 0:
        raise bench.BenchError(f"no capacitance from {imaginary} ohm at {frequency} Hz")
    if imaginary >= 0:
        raise bench.BenchError(f"reactance {imaginary:.4g} ohm is not capacitive")
    return -1 / (2 * math.pi * frequency * imaginary)


def timed_capacitance(period, references):
    """Capacitance of a load from its period, on the straight line through the references.

    references maps each reference's small-signal capacitance to its period. The period must
    grow with the capacitance, so references in the wrong order of period fail."""
    if len(references) != 2:
        raise bench.BenchError("the line needs exactly two references")
    (low_c, low_p), (high_c, high_p) = sorted(references.items())
    values = (period, low_c, low_p, high_c, high_p)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise bench.BenchError(f"period or reference not a positive number: {values}")
    if high_p <= low_p:
        raise bench.BenchError("the larger reference does not run slower")
    return low_c + (period - low_p) * (high_c - low_c) / (high_p - low_p)


def spread(values):
    """Largest less smallest."""
    values = list(values)
    if not values:
        raise bench.BenchError("no value to spread")
    return max(values) - min(values)


def probe_top(analog_text):
    """thembs_analog without its oscillator, the oscillator's three loads brought out as ports."""
    lines = trim.subcircuit_lines(analog_text, "thembs_analog")
    header = lines[0].split()
    oscillators = [line for line in lines[1:-1] if line.split()[-1].lower() == "thembs_osc"]
    kept = [line for line in lines[1:-1] if line not in oscillators]
    body = " ".join(kept).split()
    missing = [node for node in PROBED if node not in body]
    if len(oscillators) != 1 or missing or any(node in header for node in PROBED):
        raise bench.BenchError(f"thembs_analog does not hold one oscillator and "
                               f"{', '.join(PROBED)} as inner nodes")
    return "\n".join(["* thembs_analog without its oscillator, made by scripts/replica_timed.py",
                      " ".join([".subckt thembs_probe", *header[2:], *PROBED]),
                      *kept, ".ends thembs_probe"])


def label(code, state):
    return f"code{code}_state{state}"


def ac_deck(env, probe_text, codes=CODES):
    """One .ac at 915 MHz of every code and state with every driver in trickle, as the trim
    bench's .ac deck holds them, first from the antenna and then from the replica's node,
    and one of each reference. The replica and the references are taken without the
    oscillator, whose capacitance is the same on every load and so sits in the line's
    intercept."""
    vdd = float(env["SIGNOFF_VDD"])
    control = [bench.OPERATING_TRANSIENT]
    sources = ["vsource"] + [f"vprobe_{node}" for node in PROBED]

    def drive(only):
        return [f"alter @{source}[acmag] = {1 if source == only else 0}" for source in sources]

    for code in codes:
        for state in STATES:
            control.append(f"alter vstate dc={state * vdd}")
            for bit, node in zip(range(4, -1, -1), bench.TRIM_NODES):
                control.append(f"alter v{node} dc={((code >> bit) & 1) * vdd}")
            control += drive("vsource")
            control += bench.ac_lines(f"array_{label(code, state)}")
            control += drive("vprobe_replica")
            control += probe_lines(f"replica_{label(code, state)}", "vprobe_replica")
    for node in PROBED[1:]:
        control += drive(f"vprobe_{node}")
        control += probe_lines(node, f"vprobe_{node}")
    # osc_en is high, as while the replica is timed, because the replica's base follows
    # state only then.
    levels = {"osc_en": vdd}
    inputs = "\n".join(
        [f"v{node} {node}_source 0 dc {levels.get(node, 0)}\n"
         f"r{node} {node}_source {node} {bench.SOURCE_RESISTANCE}"
         for node in ["state", "boost", "osc_en", "sel0", "sel1", "cal_fault"] + bench.TRIM_NODES])
    probes = "\n".join(f"vprobe_{node} {node} 0 dc 0 ac 0" for node in PROBED)
    return f"""* THEMBS timed replica bench, .ac of the array, the replica and the references
{bench.common_includes(env, klu=False)}
{probe_text}

vdd vdd 0 {{vdd}}
ireference 0 iref dc 1u

* logic levels held through kit cells inside thembs_analog
{inputs}

{bench.DUT} {' '.join(PROBED)} thembs_probe
cosc_clk_load osc_clk 0 2f

* The oscillator's loads are held at 0 V, and one source at a time carries the ac drive.
{probes}

* as in the trim bench's .ac deck
.option rshunt=1e12

{bench.antenna_lines()}

.control
{chr(10).join(control)}
.endc
.end
"""


def probe_lines(name, source):
    """Impedance seen from a probe source at 915 MHz, labelled."""
    return [
        "ac lin 1 915meg 915meg",
        f"let load = -1 / i({source})",
        "let load_im = imag(load)",
        f'echo "{name}_im = $&load_im"',
    ]


def small_signal(output, codes=CODES):
    """One eighth of the array, the replica and both references, in farads."""
    figures = {}
    for code in codes:
        for state in STATES:
            name = label(code, state)
            frequency = bench.value_of(output, f"array_{name}_freq")
            if abs(frequency / FREQUENCY - 1) > 1e-6:
                raise bench.BenchError(f"array_{name} ran at {frequency} Hz")
            # the load seen from the antenna holds the rectifier's 50 ohm, real only
            figures[("eighth", code, state)] = capacitance(
                bench.value_of(output, f"array_{name}_im")) / 8
            figures[("replica", code, state)] = capacitance(
                bench.value_of(output, f"replica_{name}_im"))
    for node in PROBED[1:]:
        figures[node] = capacitance(bench.value_of(output, f"{node}_im"))
    return figures


def compare(periods, figures, codes=CODES):
    """Per code and state the timed replica, less one eighth of the array and less the
    replica's own small-signal capacitance, in fF, and the spread of each state over codes."""
    loads = [*PROBED[1:], *((code, state) for code in codes for state in STATES)]
    missing = [str(load) for load in loads if load not in periods]
    if missing:
        raise bench.BenchError(f"no period of {', '.join(missing)}")
    references = {figures[node]: periods[node] for node in PROBED[1:]}
    report = {}
    for code in codes:
        for state in STATES:
            timed = timed_capacitance(periods[(code, state)], references)
            name = label(code, state)
            report[f"timed_{name}_ff"] = timed * 1e15
            report[f"eighth_{name}_ff"] = figures[("eighth", code, state)] * 1e15
            report[f"replica_ss_{name}_ff"] = figures[("replica", code, state)] * 1e15
            report[f"timed_less_eighth_{name}_ff"] = (timed - figures[("eighth", code, state)]) * 1e15
            report[f"timed_less_ss_{name}_ff"] = (timed - figures[("replica", code, state)]) * 1e15
    for state in STATES:
        report[f"spread_state{state}_ff"] = spread(
            report[f"timed_less_eighth_{label(code, state)}_ff"] for code in codes)
    return report


def centred_references(report, offsets, codes=CODES):
    """Timed replica capacitance of each state half an LSB above the array's own centre, the
    references that make the logic round, in fF, by straight lines between the codes timed.

    offsets maps each code to the array's mean offset d in ohm."""
    target = model.centre_code(offsets) + 0.5
    codes = sorted(codes)
    lower = max([code for code in codes[:-1] if code <= target] or [codes[0]])
    upper = codes[codes.index(lower) + 1]
    result = {"centre_code": target - 0.5}
    for state in STATES:
        low = report[f"timed_{label(lower, state)}_ff"]
        high = report[f"timed_{label(upper, state)}_ff"]
        result[f"ref{state}_centred_ff"] = low + (high - low) * (target - lower) / (upper - lower)
    return result


def main():
    env = bench.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    bench.spiceinit(folder)
    analog_text = (ROOT / "spice" / "thembs_analog.sp").read_text()

    # The codes are fixed, so nothing is timed ahead of a search.
    timing_text = trim.timing_top(analog_text, (ROOT / "spice" / "thembs_core.sp").read_text())
    period_of = trim.Periods(env, folder, timing_text, "thembs_timing",
                             replica_measure=REPLICA_MEASURE, ahead=False)
    periods = {load: period_of(load) for load in
               [*trim_search.REFERENCES, *((code, state) for code in CODES for state in STATES)]}

    ac_text = ac_deck(env, probe_top(analog_text))
    output = bench.run_ngspice(folder, "ac", ac_text)
    figures = small_signal(output)
    report = compare(periods, figures)
    pairs = [(f"code{code}_", f"array_{label(code, 0)}", f"array_{label(code, 1)}")
             for code in CODES]
    swept = reflection.evaluate(ac_text, output, pairs)
    report.update(centred_references(report, {code: swept[f"code{code}_d_ohm"] for code in CODES}))
    report["counts_per_lsb"] = trim.visited_counts_per_lsb(period_of, CODES)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report.update({
        "period_ref0_ns": periods["ref0"] * 1e9,
        "period_ref1_ns": periods["ref1"] * 1e9,
        "ref0_ff": figures["ref0"] * 1e15,
        "ref1_ff": figures["ref1"] * 1e15,
        "simulated_us": sum(cost["simulated_us"] for cost in period_of.costs),
        "cpu_s": usage.ru_utime + usage.ru_stime,
    })
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


def entry():
    try:
        return main()
    except (bench.BenchError, reflection.ReflectionError, trim_search.PeriodError) as error:
        print(f"replica_timed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry())
