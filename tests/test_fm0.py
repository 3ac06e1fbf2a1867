import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import fm0  # noqa: E402

HALF = 781.25e-9


def waveform(levels, start, delay=0.0, high=1.2, invert=False):
    times, values = [0.0], [0.0]
    for index, level in enumerate(levels):
        moment = start + index * HALF + delay
        value = high * (level ^ invert)
        times += [moment, moment + 1e-9]
        values += [values[-1], value]
    times.append(start + len(levels) * HALF + delay + 1e-6)
    values.append(values[-1])
    return times, values


def test_encoding_known_pattern():
    assert fm0.encode([1, 0, 1, 1, 0, 0]) == [1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1]


def test_zeros_toggle_every_half_bit():
    levels = fm0.encode([0] * 4)
    assert all(a != b for a, b in zip(levels, levels[1:]))


def test_ones_toggle_every_bit():
    assert fm0.encode([1, 1, 1], start_level=1) == [0, 0, 1, 1, 0, 0]


def test_rejects_non_bits():
    with pytest.raises(ValueError):
        fm0.encode([0, 2])


def test_clean_waveform_has_no_errors():
    levels = fm0.encode([1, 0, 1, 1, 0, 0, 0, 1])
    times, values = waveform(levels, 5e-6)
    assert fm0.count_errors(times, values, levels, 5e-6, HALF, 0.6) == 0


def test_inverted_waveform_fails_every_half_bit():
    levels = fm0.encode([1, 0, 1, 1, 0, 0, 0, 1])
    times, values = waveform(levels, 5e-6, invert=True)
    assert fm0.count_errors(times, values, levels, 5e-6, HALF, 0.6) == len(levels)


def test_late_waveform_is_caught():
    levels = fm0.encode([0, 0, 0, 0])
    times, values = waveform(levels, 5e-6, delay=0.95 * HALF)
    assert fm0.count_errors(times, values, levels, 5e-6, HALF, 0.6) == len(levels)


def test_short_record_counts_missing_half_bits():
    levels = fm0.encode([1, 0, 1, 1])
    times, values = waveform(levels, 5e-6)
    cut = [index for index, time in enumerate(times) if time < 5e-6 + 4 * HALF]
    times = [times[index] for index in cut]
    values = [values[index] for index in cut]
    # the record stops just after the fourth half-bit begins, so the last five cannot be judged
    assert fm0.count_errors(times, values, levels, 5e-6, HALF, 0.6) == 5


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        fm0.count_errors([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], [1], 0.0, HALF, 0.6)
    with pytest.raises(ValueError):
        fm0.count_errors([0.0], [0.0, 1.0], [1], 0.0, HALF, 0.6)
