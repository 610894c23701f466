"""Each integrator's transfer in place against the ideal active-RC one, from two AC drives.

Drive a is 1 V differential at DAC2's nodes and drive b 1 V at DAC1's, with both loops closed:

    x1 = H1d vd1 + H1g x2        (DAC1 into integrator 1, and the resonator from x2)
    x2 = H2d vd2 + H2x x1        (DAC2 into integrator 2, and integrator 1's output)

so that H2x = x2b / x1b, H2d = x2a - H2x x1a, H1g = x1a / x2a and H1d = x1b - H1g x2b.
Each is divided by the ideal transfer of the loop model at the measured RC product. The ratio's
magnitude is the integrator's gain against the ideal, and its phase over frequency a delay.
"""

from dataclasses import dataclass

import numpy as np

from stedra import model

GAIN_FREQUENCY = 1e6  # Hz, where the OTA loops still have a large gain
DELAY_FREQUENCY = 5e6  # Hz, half the clock, where the loop's timing is decided
NOMINAL_R = model.R1  # test resistor as drawn, integrator 1's input resistor
NOMINAL_C = model.C1  # test capacitor as drawn


class TransferError(ValueError):
    pass


@dataclass(frozen=True)
class Ratio:
    gain: float  # |H / H_ideal| at GAIN_FREQUENCY
    delay: float  # s, -phase / (2 pi f) of H / H_ideal at DELAY_FREQUENCY


def separate(x1a, x2a, x1b, x2b):
    """H1d, H2d and H2x from the two drives (a at DAC2, b at DAC1), each 1 V differential."""
    values = [np.asarray(v, dtype=complex) for v in (x1a, x2a, x1b, x2b)]
    if len({v.shape for v in values}) != 1:
        raise TransferError("the four responses must have one length")
    x1a, x2a, x1b, x2b = values
    if np.any(x1b == 0) or np.any(x2a == 0):
        raise TransferError("a drive left x1 or x2 at zero")
    h2x = x2b / x1b
    h2d = x2a - h2x * x1a
    h1g = x1a / x2a
    h1d = x1b - h1g * x2b
    return h1d, h2d, h2x


def rc_scale(frequency, resistor_current, capacitor_current):
    """RC product against tt from a 1 V AC drive on the test resistor and capacitor."""
    frequency = np.asarray(frequency, dtype=float)
    resistance = 1 / np.abs(np.asarray(resistor_current, dtype=complex))
    capacitance = np.abs(np.asarray(capacitor_current, dtype=complex)) / (2 * np.pi * frequency)
    index = _index(frequency, GAIN_FREQUENCY)
    scale = resistance[index] / NOMINAL_R * capacitance[index] / NOMINAL_C
    if not np.isfinite(scale) or not 0.3 < scale < 3:
        raise TransferError(f"RC product {scale:.3g} of tt is not a process corner")
    return float(scale)


def ideal(design, scale, frequency):
    """Ideal H1d, H2d and H2x of the loop model at this RC product, in volts per volt."""
    loop = design.loop(scale)
    s = 2j * np.pi * np.asarray(frequency, dtype=float) * model.PERIOD  # per clock period
    direct = loop.tau_z / (1 + s * loop.tau_c) if loop.tau_z > 0 else 0.0
    return (-loop.a1 / s,
            -loop.b2 * (1 / s + direct),
            loop.a2 * (1 / s + direct))


def _index(frequency, target):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise TransferError("frequency must increase")
    if not frequency[0] <= target <= frequency[-1]:
        raise TransferError(f"{target:g} Hz lies outside the sweep")
    return int(np.argmin(np.abs(np.log(frequency / target))))


def ratio(frequency, measured, reference):
    """Gain and delay of measured against reference; the sign comes from the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    quotient = np.asarray(measured, dtype=complex) / np.asarray(reference, dtype=complex)
    if not np.all(np.isfinite(quotient)):
        raise TransferError("non-finite transfer")
    if abs(abs(np.angle(quotient[0])) - np.pi / 2) < 0.3:
        raise TransferError("the transfer's sign is undecided at the lowest frequency")
    if quotient[0].real < 0:
        quotient = -quotient
    phase = np.unwrap(np.angle(quotient))
    gain = abs(quotient[_index(frequency, GAIN_FREQUENCY)])
    at = _index(frequency, DELAY_FREQUENCY)
    delay = -phase[at] / (2 * np.pi * frequency[at])
    return Ratio(float(gain), float(delay))
