#!/usr/bin/env python3
"""Model bench: fits the Verilog-A branch model to transistor .ac runs and checks its separation."""

import math
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import analog_bench as bench  # noqa: E402
import reflection  # noqa: E402

SOURCE = ROOT / "model" / "thembs_branch.va"
MODULE = "thembs_branch"
STATES = (0, 1)
FIT_CODES = (0, 8, 16, 24, 31)
# Midway between the fit's codes, where a straight line strays most from a bent one. 12 and
# 4 are also near where calibration ends at tt and at fast.
CHECK_CODES = (4, 12, 20, 28)
PARAMETERS = ("c0_zero", "c0_slope", "c1_zero", "c1_slope", "r0", "r1")


def label(code, state):
    return f"code{code}_state{state}"


def branch_impedances(deck_text, output, codes):
    """Frequency and branch impedance at rf for each (code, state), the rectifier taken off."""
    elements = reflection.read_elements(deck_text)
    keys = [(code, state) for code in codes for state in STATES]
    loads = reflection.read_results(output, [label(*key) for key in keys])
    return {key: (loads[label(*key)][0],
                  loads[label(*key)][1] - elements[reflection.RECTIFIER_ELEMENT])
            for key in keys}


def capacitance(impedance, frequency):
    """C of Z = r + 1/(j w C)."""
    if not impedance.imag < 0:
        raise bench.BenchError(f"branch reactance {impedance.imag:.4g} ohm is not capacitive")
    return -1 / (2 * math.pi * frequency * impedance.imag)


def fit(samples):
    """C linear in code and r constant per state, by least squares over the given codes.

    samples maps (code, state) to (frequency, branch impedance)."""
    parameters = {}
    for state in STATES:
        points = sorted((code, *value) for (code, each), value in samples.items() if each == state)
        codes = np.array([code for code, _, _ in points], dtype=float)
        if len(set(codes)) < 2:
            raise bench.BenchError(f"state {state} has fewer than two codes to fit")
        capacitances = np.array([capacitance(impedance, frequency)
                                 for _, frequency, impedance in points])
        slope, zero = np.polyfit(codes, capacitances, 1)
        parameters[f"c{state}_zero"] = float(zero)
        parameters[f"c{state}_slope"] = float(slope)
        parameters[f"r{state}"] = float(np.mean([impedance.real for _, _, impedance in points]))
    return parameters


def model_impedance(parameters, state, code, frequency):
    """Z = r + 1/(j w C), as model/thembs_branch.va writes it."""
    c = parameters[f"c{state}_zero"] + parameters[f"c{state}_slope"] * code
    return parameters[f"r{state}"] + 1 / (1j * 2 * math.pi * frequency * c)


def worst_residual(parameters, samples):
    """Largest |Z(model) - Z(transistors)| in ohm over the samples."""
    if not samples:
        raise bench.BenchError("no samples to compare")
    return max(abs(model_impedance(parameters, state, code, frequency) - impedance)
               for (code, state), (frequency, impedance) in samples.items())


def compile_model(folder):
    osdi = folder / f"{MODULE}.osdi"
    osdi.unlink(missing_ok=True)
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], cwd=folder,
                              capture_output=True, text=True, check=False)
    except OSError as error:
        raise bench.BenchError(f"openvaf did not run: {error}") from error
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        raise bench.BenchError(f"openvaf failed on {SOURCE}, see {folder / 'openvaf.log'}")
    return osdi


def model_deck(osdi, parameters, keys):
    """The bench antenna on the branch model, one .ac for each (code, state)."""
    card = " ".join(f"{name}={parameters[name]:.10g}" for name in PARAMETERS)
    control = [f"pre_osdi {osdi}"]
    for code, state in keys:
        control += [f"alter @nbranch[state]={state}", f"alter @nbranch[code]={code}"]
        control += bench.ac_lines(label(code, state))
    return f"""* THEMBS branch model on the bench antenna
.model fitted {MODULE} {card}
nbranch rf 0 fitted state=0 code=0

{bench.antenna_lines()}

.control
{chr(10).join(control)}
.endc
.end
"""


def separations(deck_text, output, codes):
    pairs = [(f"code{code}_", label(code, 0), label(code, 1)) for code in codes]
    figures = reflection.evaluate(deck_text, output, pairs)
    return {code: figures[f"code{code}_separation"] for code in codes}


def centre_code(offsets):
    """Code at which the mean offset d crosses zero, on straight lines between the codes
    sampled. A centre beyond them is taken on the line through the two nearest codes."""
    codes = sorted(offsets)
    if len(codes) < 2:
        raise bench.BenchError("fewer than two codes to find the centre from")
    if not all(math.isfinite(offsets[code]) for code in codes):
        raise bench.BenchError("an offset is not finite")
    pairs = [(lower, upper) for lower, upper in zip(codes, codes[1:])
             if offsets[lower] == 0 or offsets[lower] * offsets[upper] < 0]
    if pairs:
        lower, upper = pairs[0]
    elif abs(offsets[codes[0]]) < abs(offsets[codes[-1]]):
        lower, upper = codes[0], codes[1]
    else:
        lower, upper = codes[-2], codes[-1]
    if offsets[upper] == offsets[lower]:
        raise bench.BenchError(f"the offset is flat between codes {lower} and {upper}")
    return lower - offsets[lower] * (upper - lower) / (offsets[upper] - offsets[lower])


def worst_error(model, transistors):
    """Code of the largest |separation(model) - separation(transistors)|, and that error."""
    if not model or sorted(model) != sorted(transistors):
        raise bench.BenchError("model and transistor separations are not at the same codes")
    code = max(sorted(model), key=lambda each: abs(model[each] - transistors[each]))
    return code, abs(model[code] - transistors[code])


def main():
    env = bench.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    bench.spiceinit(folder)

    codes = FIT_CODES + CHECK_CODES
    runs = [(label(code, state), state, code) for code in codes for state in STATES]
    transistor_text = bench.ac_deck(env, runs, title="* THEMBS model bench, transistor .ac")
    transistor_output = bench.run_ngspice(folder, "transistors", transistor_text)
    samples = branch_impedances(transistor_text, transistor_output, codes)
    fitted = {key: value for key, value in samples.items() if key[0] in FIT_CODES}
    checked = {key: value for key, value in samples.items() if key[0] in CHECK_CODES}
    parameters = fit(fitted)

    osdi = compile_model(folder)
    keys = [(code, state) for code in CHECK_CODES for state in STATES]
    model_text = model_deck(osdi.name, parameters, keys)
    model_output = bench.run_ngspice(folder, "model", model_text)

    model = separations(model_text, model_output, CHECK_CODES)
    transistors = separations(transistor_text, transistor_output, CHECK_CODES)
    pairs = [(f"code{each}_", label(each, 0), label(each, 1)) for each in codes]
    swept = reflection.evaluate(transistor_text, transistor_output, pairs)
    centre = centre_code({each: swept[f"code{each}_d_ohm"] for each in codes})
    code, error = worst_error(model, transistors)
    compiled = branch_impedances(model_text, model_output, CHECK_CODES)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report = {
        "separation_error": error,
        "check_code": code,
        "separation_model": model[code],
        "separation_transistors": transistors[code],
        "c0_zero_ff": parameters["c0_zero"] * 1e15,
        "c0_slope_ff": parameters["c0_slope"] * 1e15,
        "c1_zero_ff": parameters["c1_zero"] * 1e15,
        "c1_slope_ff": parameters["c1_slope"] * 1e15,
        "r0_ohm": parameters["r0"],
        "r1_ohm": parameters["r1"],
        "centre_code": centre,
        "fit_residual_ohm": worst_residual(parameters, fitted),
        "check_residual_ohm": worst_residual(parameters, checked),
        "compiled_residual_ohm": worst_residual(parameters, compiled),
        "transient_operating_points": transistor_output.count(bench.TRANSIENT_OPERATING_POINT),
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    for name, value in report.items():
        if not math.isfinite(value):
            raise bench.BenchError(f"{name} is not finite")
    for each in CHECK_CODES:
        print(f"code {each}: separation {model[each]:.6f} model, {transistors[each]:.6f} "
              f"transistors", file=sys.stderr)
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


def entry():
    try:
        return main()
    except (bench.BenchError, reflection.ReflectionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry())
