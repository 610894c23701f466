"""Loop gain by double injection and its phase margin."""

import numpy as np


class LoopError(ValueError):
    pass


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the two injections at one break point.

    voltage_ratio is Tv = -v(return side) / v(forward side) with the series
    voltage source driven; current_ratio is Ti = i(into return side) /
    i(into forward side) with the shunt current source driven.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, gain):
    """Worst phase margin in degrees over every downward unity crossing of |gain|."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise LoopError("need matching frequency and gain arrays")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must increase")
    if not np.all(np.isfinite(gain)):
        raise LoopError("non-finite loop gain")

    magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    # Negative feedback with positive low-frequency gain starts near 0 degrees.
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    down = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if down.size == 0:
        raise LoopError("loop gain never falls through unity")

    margins = []
    crossings = []
    for index in down:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        at = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180.0 + np.degrees(at))
        log_f = np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])
        crossings.append(np.exp(log_f))
    # Phase above zero at a crossing means the low-frequency gain was negative, which is positive feedback.
    if max(margins) > 180.0:
        raise LoopError("phase above 0 degrees at a unity crossing: positive feedback")
    worst = int(np.argmin(margins))
    return float(margins[worst]), float(crossings[worst])


def low_frequency_gain_db(gain):
    return float(20 * np.log10(np.abs(np.asarray(gain)[0])))
