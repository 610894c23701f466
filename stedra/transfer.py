"""Each integrator's transfer in place against the ideal active-RC one, from two AC drives.

Drive a is 1 V differential at DAC2's nodes and drive b 1 V at DAC1's, with both loops closed:

    x1 = H1d vd1 + H1g x2        (DAC1 into integrator 1, and the resonator from x2)
    x2 = H2d vd2 + H2x x1        (DAC2 into integrator 2, and integrator 1's output)

so that H2x = x2b / x1b, H2d = x2a - H2x x1a, H1g = x1a / x2a and H1d = x1b - H1g x2b.
Each is divided by the ideal transfer of the loop model at the measured RC product. The ratio's
magnitude is the integrator's gain against the ideal, and its phase over frequency a delay.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stedra import model
from stedra.waveform import column, read_table

GAIN_FREQUENCY = 1e6  # Hz, where the OTA loops still have a large gain
BAND = 78.125e3  # Hz, for the noise estimate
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


def resonator(x1a, x2a):
    """H1g, integrator 1's transfer from x2 through the resonator, from the drive at DAC2."""
    x1a, x2a = (np.asarray(v, dtype=complex) for v in (x1a, x2a))
    if x1a.shape != x2a.shape:
        raise TransferError("the two responses must have one length")
    if np.any(x2a == 0):
        raise TransferError("the drive left x2 at zero")
    return x1a / x2a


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


def ideal_resonator(design, scale, frequency):
    """Ideal H1g, -g/s, at this RC product."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float) * model.PERIOD
    return -design.loop(scale).g / s


def inplace_gain(frequency, output, summing):
    """An OTA's gain in place, |output / summing node| at the lowest frequency of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    output = np.asarray(output, dtype=complex)
    summing = np.asarray(summing, dtype=complex)
    if frequency.size < 2 or output.shape != frequency.shape or summing.shape != frequency.shape:
        raise TransferError("output and summing node must match the frequency sweep")
    if summing[0] == 0:
        raise TransferError("the summing node did not move")
    return float(abs(output[0] / summing[0]))


def band_noise(frequency, density, band=BAND):
    """RMS in band of a noise density in V per root Hz, from the sweep's first frequency to band.

    The power density is taken as linear between points, and the sweep must reach band.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.real(np.asarray(density))
    if frequency.size < 2 or density.shape != frequency.shape or np.any(np.diff(frequency) <= 0):
        raise TransferError("noise density must follow an increasing frequency sweep")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise TransferError("noise density must be finite and not negative")
    if frequency[-1] < band * (1 - 1e-9) or frequency[0] >= band:
        raise TransferError(f"the noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not reach {band:g} Hz")
    power = density ** 2
    inside = frequency < band
    grid = np.append(frequency[inside], band)
    values = np.append(power[inside], np.interp(band, frequency, power))
    return float(np.sqrt(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))


def _index(frequency, target):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise TransferError("frequency must increase")
    if not frequency[0] <= target <= frequency[-1]:
        raise TransferError(f"{target:g} Hz lies outside the sweep")
    return int(np.argmin(np.abs(np.log(frequency / target))))


def ratio(frequency, measured, reference):
    """Gain and delay of measured against reference; the sign comes from GAIN_FREQUENCY.

    Below a few tens of kHz the OTAs' finite gain turns each integrator lossy, and with a
    small integrating capacitor that reaches well into the sweep, so the lowest frequency
    cannot decide the sign."""
    frequency = np.asarray(frequency, dtype=float)
    quotient = np.asarray(measured, dtype=complex) / np.asarray(reference, dtype=complex)
    if not np.all(np.isfinite(quotient)):
        raise TransferError("non-finite transfer")
    at_gain = _index(frequency, GAIN_FREQUENCY)
    if abs(abs(np.angle(quotient[at_gain])) - np.pi / 2) < 0.3:
        raise TransferError(f"the transfer's sign is undecided at {GAIN_FREQUENCY:g} Hz")
    if quotient[at_gain].real < 0:
        quotient = -quotient
    phase = np.unwrap(np.angle(quotient))
    phase -= 2 * np.pi * np.round(phase[at_gain] / (2 * np.pi))
    gain = abs(quotient[at_gain])
    at = _index(frequency, DELAY_FREQUENCY)
    delay = -phase[at] / (2 * np.pi * frequency[at])
    return Ratio(float(gain), float(delay))


def _differential(table, node):
    return column(table, f"v({node}p)") - column(table, f"v({node}n)")


def figures(folder):
    """Every figure of the transfer bench's tables in folder, by name."""
    folder = Path(folder)
    dac2 = read_table(folder / "transfer_dac2.txt")
    dac1 = read_table(folder / "transfer_dac1.txt")
    noise = read_table(folder / "transfer_noise.txt")
    frequency = np.real(column(dac2, "frequency"))
    if not np.array_equal(frequency, np.real(column(dac1, "frequency"))):
        raise TransferError("the two sweeps have different frequencies")
    scale = rc_scale(frequency, column(dac2, "i(vrt)"), column(dac2, "i(vct)"))
    x1a, x2a = _differential(dac2, "x1"), _differential(dac2, "x2")
    x1b, x2b = _differential(dac1, "x1"), _differential(dac1, "x2")
    design = model.Design()

    result = {"rc_scale": scale}
    measured = separate(x1a, x2a, x1b, x2b)
    for name, h, h_ideal in zip(("int1_dac1", "int2_dac2", "int2_x1"), measured, ideal(design, scale, frequency)):
        found = ratio(frequency, h, h_ideal)
        result[f"{name}_gain"] = found.gain
        result[f"{name}_delay_ns"] = found.delay * 1e9
    result["resonator_gain"] = ratio(frequency, resonator(x1a, x2a),
                                     ideal_resonator(design, scale, frequency)).gain
    result["ota1_inplace_gain"] = inplace_gain(frequency, x1b, _differential(dac1, "xloop.s1"))
    result["ota2_inplace_gain"] = inplace_gain(frequency, x2a, _differential(dac2, "xloop.s2"))

    noise_frequency = np.real(column(noise, "frequency"))
    total = band_noise(noise_frequency, column(noise, "inoise_spectrum"))
    result["noise_uv_rms"] = total * 1e6
    result["noise_nv_rthz"] = total / np.sqrt(BAND - noise_frequency[0]) * 1e9
    return result
