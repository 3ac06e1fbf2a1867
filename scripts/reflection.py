#!/usr/bin/env python3
"""Reflection of the THEMBS branch from the .ac results of each state."""

import argparse
import math
import re
import sys

import numpy as np

# antenna elements named in the .ac deck
ANTENNA_ELEMENTS = ("lantenna", "rcoil", "rsource")
RECTIFIER_ELEMENT = "rrectifier"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)
RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class ReflectionError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ReflectionError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def read_elements(deck_text):
    """Values of the antenna and rectifier elements, by name."""
    values = {}
    for line in deck_text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower() in ANTENNA_ELEMENTS + (RECTIFIER_ELEMENT,):
            values[fields[0].lower()] = spice_number(fields[3])
    missing = [name for name in ANTENNA_ELEMENTS + (RECTIFIER_ELEMENT,) if name not in values]
    if missing:
        raise ReflectionError(f"deck lacks {', '.join(missing)}")
    return values


def read_results(results_text, labels):
    """Load impedance of each labelled state from 'NAME = value' lines.

    Each label needs LABEL_freq, LABEL_re and LABEL_im (Z_L in ohm, seen by the
    antenna at the rectifier's input)."""
    found = {}
    for line in results_text.splitlines():
        match = RESULT.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise ReflectionError(f"garbled result line: {line.strip()!r}") from error
    loads = {}
    for label in labels:
        keys = [f"{label}_freq", f"{label}_re", f"{label}_im"]
        missing = [key for key in keys if key not in found]
        if missing:
            raise ReflectionError(f"results lack {', '.join(missing)}")
        values = [found[key] for key in keys]
        if not all(math.isfinite(value) for value in values):
            raise ReflectionError(f"results for {label} are not finite")
        loads[label] = (values[0], complex(values[1], values[2]))
    return loads


def antenna_impedance(elements, frequency):
    omega = 2 * math.pi * frequency
    return complex(elements["rcoil"] + elements["rsource"], omega * elements["lantenna"])


def gamma(load, antenna):
    return (load - antenna.conjugate()) / (load + antenna)


def figures(load0, load1, antenna, rectifier):
    """Reflection figures of a state pair; loads are Z_L seen by the antenna."""
    gamma0 = gamma(load0, antenna)
    gamma1 = gamma(load1, antenna)
    branch0 = load0 - rectifier
    branch1 = load1 - rectifier
    centre = -antenna.imag
    return {
        "separation": abs(gamma0 - gamma1),
        "mag_diff": abs(abs(gamma0) - abs(gamma1)),
        "absorbed_0": 1 - abs(gamma0) ** 2,
        "absorbed_1": 1 - abs(gamma1) ** 2,
        "d_ohm": (branch0.imag + branch1.imag) / 2 - centre,
        "a_ohm": (branch1.imag - branch0.imag) / 2,
        "r0_ohm": branch0.real,
        "r1_ohm": branch1.real,
    }


def evaluate(deck_text, results_text, pairs):
    """Figures for each (prefix, label0, label1); prefix '' for the main pair."""
    elements = read_elements(deck_text)
    labels = [label for _, label0, label1 in pairs for label in (label0, label1)]
    loads = read_results(results_text, labels)
    output = {}
    for prefix, label0, label1 in pairs:
        frequency0, load0 = loads[label0]
        frequency1, load1 = loads[label1]
        if not np.isclose(frequency0, frequency1, rtol=1e-6):
            raise ReflectionError(f"{label0} and {label1} were taken at different frequencies")
        antenna = antenna_impedance(elements, frequency0)
        for name, value in figures(load0, load1, antenna, elements[RECTIFIER_ELEMENT]).items():
            output[prefix + name] = value
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help=".ac deck with the antenna and rectifier elements")
    parser.add_argument("results", help="ngspice output with LABEL_freq, LABEL_re, LABEL_im lines")
    parser.add_argument("--pair", action="append", nargs=3, metavar=("PREFIX", "STATE0", "STATE1"),
                        help="figures of a state pair, names prefixed (use '' for none)")
    args = parser.parse_args(argv)
    pairs = args.pair or [("", "state0", "state1")]
    try:
        with open(args.deck) as handle:
            deck_text = handle.read()
        with open(args.results) as handle:
            results_text = handle.read()
        output = evaluate(deck_text, results_text, pairs)
    except (OSError, ReflectionError) as error:
        print(f"reflection: {error}", file=sys.stderr)
        return 1
    for name, value in output.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
