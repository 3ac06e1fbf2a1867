#!/usr/bin/env python3
"""Writes the .ac echo lines that the timed replica bench's tests read, from round
capacitances, as ngspice prints them."""

import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
FREQUENCY = 915e6
# one eighth of the array and the replica, fF, per (code, state)
ARRAY_EIGHTH = {(4, 0): 67.0, (4, 1): 103.0, (16, 0): 74.0, (16, 1): 110.0}
REPLICA = {(4, 0): 69.0, (4, 1): 105.5, (16, 0): 76.0, (16, 1): 112.0}
REFERENCES = {"ref0": 73.0, "ref1": 110.0}


def reactance(farads):
    return -1 / (2 * math.pi * FREQUENCY * farads)


def lines():
    text = []
    for (code, state), eighth in ARRAY_EIGHTH.items():
        name = f"code{code}_state{state}"
        text += [f"array_{name}_freq = 9.15E+08",
                 f"array_{name}_re = 51.25",
                 f"array_{name}_im = {reactance(8 * eighth * 1e-15):.9g}",
                 "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                 f"replica_{name}_im = {reactance(REPLICA[code, state] * 1e-15):.9g}"]
    for node, farads in REFERENCES.items():
        text.append(f"{node}_im = {reactance(farads * 1e-15):.9g}")
    return text


def main():
    good = lines()
    (HERE / "ac_two_codes.txt").write_text("\n".join(good) + "\n")
    (HERE / "ac_missing.txt").write_text(
        "\n".join(line for line in good if not line.startswith("replica_code16_state1")) + "\n")
    garbled = [line.replace("= -", "= -x") if line.startswith("ref1") else line for line in good]
    (HERE / "ac_garbled.txt").write_text("\n".join(garbled) + "\n")
    inductive = [line.replace("= -", "= ") if line.startswith("ref0") else line for line in good]
    (HERE / "ac_inductive.txt").write_text("\n".join(inductive) + "\n")


if __name__ == "__main__":
    main()
