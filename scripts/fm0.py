"""FM0 encoding and the count of half-bits whose branch state is wrong."""

import bisect


def encode(bits, start_level=0):
    """Half-bit levels of FM0: the level inverts at every bit boundary, and
    once more in the middle of a data zero."""
    levels = []
    level = start_level
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"not a bit: {bit!r}")
        level ^= 1
        levels.append(level)
        if bit == 0:
            level ^= 1
        levels.append(level)
    return levels


def count_errors(times, values, levels, start, half_bit, threshold, sample_at=0.9):
    """Half-bits whose waveform, sampled at sample_at of the half-bit, is on
    the wrong side of threshold. A half-bit outside the record counts as wrong."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("waveform needs matching times and values")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("waveform times must not decrease")
    errors = 0
    for index, level in enumerate(levels):
        moment = start + (index + sample_at) * half_bit
        position = bisect.bisect_left(times, moment)
        if position == 0 or position >= len(times):
            errors += 1
            continue
        t0, t1 = times[position - 1], times[position]
        v0, v1 = values[position - 1], values[position]
        value = v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
        if (value > threshold) != bool(level):
            errors += 1
    return errors
