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
    """Worst phase margin in degrees over every downward unity crossing of |gain|.

    The phase is unwrapped from its low-frequency value taken in (-270, 90] degrees, so a loop
    with negative low-frequency gain starts at -180 and any lag at its crossing gives a negative
    margin.
    """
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
    phase -= 2 * np.pi * np.ceil((phase[0] - np.pi / 2) / (2 * np.pi))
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
    if max(margins) > 180.0:
        raise LoopError("phase leads past 0 degrees at a unity crossing")
    worst = int(np.argmin(margins))

    # A loop that starts above unity nearer -180 than -90 degrees has positive feedback at DC, and
    # so a real right-half-plane pole whatever its phase does at the crossing. A positive margin is
    # refused for it. A loop with two integrators also starts there and cannot be judged here.
    if magnitude[0] > 0 and phase[0] < -0.75 * np.pi and margins[worst] > 0.0:
        raise LoopError("loop starts near -180 degrees above unity but shows a positive margin")
    return float(margins[worst]), float(crossings[worst])


def low_frequency_gain_db(gain):
    return float(20 * np.log10(np.abs(np.asarray(gain)[0])))
