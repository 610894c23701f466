"""SNDR, harmonics and noise floor of a sampled sequence with a coherent sine."""

from dataclasses import dataclass

import numpy as np


class SpectrumError(ValueError):
    pass


CLOCK = 10e6
BAND = 78.125e3
HARMONICS = (2, 3, 4, 5)
DC_BINS = 2  # bin 0 and the Hann window's leakage into bin 1


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    signal_dbfs: float
    floor_dbfs: float  # noise and distortion per bin, against a full-scale sine
    harmonics_dbc: dict
    signal_bin: int
    band_bin: int


# BINS

def is_prime(number):
    if number < 2:
        return False
    divisor = 2
    while divisor * divisor <= number:
        if number % divisor == 0:
            return False
        divisor += 1
    return True


def band_bin(points, band=BAND, clock=CLOCK):
    """Highest bin at or below the band edge."""
    if points < 1 or not band > 0 or not clock > 0:
        raise SpectrumError("need points, band and clock above zero")
    return int(np.floor(points * band / clock + 1e-9))


def coherent_bin(points, frequency, clock=CLOCK):
    """Prime bin nearest to frequency, the lower one on a tie."""
    if not np.isfinite(frequency) or frequency <= 0 or points < 8:
        raise SpectrumError(f"no coherent bin for {frequency} Hz over {points} points")
    target = points * frequency / clock
    if target >= points / 2:
        raise SpectrumError(f"{frequency} Hz is above half the clock")
    below = int(np.floor(target))
    above = below + 1
    while below >= 2 and not is_prime(below):
        below -= 1
    while not is_prime(above):
        above += 1
    if below < 2 or target - below > above - target:
        return above
    return below


def bin_frequency(points, signal_bin, clock=CLOCK):
    return signal_bin * clock / points


# POWER

def bin_powers(sequence):
    """One-sided power of each bin through a periodic Hann window.

    Scaled so that a coherent sine of amplitude A sums to A**2/2 over its
    three bins and white noise of variance s**2 gives 2 s**2 / N a bin.
    """
    points = sequence.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    spectrum = np.fft.rfft(sequence * window)
    return 2 * np.abs(spectrum) ** 2 / (points * np.sum(window ** 2))


def _span(center):
    return slice(center - 1, center + 2)


def analyze(sequence, signal_bin, band=BAND, clock=CLOCK):
    """Spectrum figures of sequence, in full-scale units, with its sine at signal_bin."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or sequence.size == 0:
        raise SpectrumError("need a non-empty one-dimensional sequence")
    if not np.all(np.isfinite(sequence)):
        raise SpectrumError("non-finite sample in the sequence")
    if isinstance(signal_bin, bool) or not np.isfinite(signal_bin) or signal_bin != int(signal_bin):
        raise SpectrumError(f"signal bin {signal_bin} is not an integer, so the sine is not coherent")
    signal_bin = int(signal_bin)
    edge = band_bin(sequence.size, band, clock)
    if signal_bin - 1 < DC_BINS or signal_bin + 1 > edge:
        raise SpectrumError(f"signal bin {signal_bin} and its neighbours must lie in bins {DC_BINS}..{edge}")

    powers = bin_powers(sequence)
    in_band = powers[DC_BINS:edge + 1]
    if DC_BINS + int(np.argmax(in_band)) != signal_bin:
        raise SpectrumError(f"the largest in-band bin is not the signal bin {signal_bin}")

    signal = float(np.sum(powers[_span(signal_bin)]))
    outside = np.ones(in_band.size, dtype=bool)
    outside[signal_bin - 1 - DC_BINS:signal_bin + 2 - DC_BINS] = False
    noise = float(np.sum(in_band[outside]))
    noise_bins = int(np.count_nonzero(outside))
    if not signal > 0 or not noise > 0:
        raise SpectrumError("no signal or no noise in band")

    harmonics = {}
    for order in HARMONICS:
        center = order * signal_bin
        if center + 1 <= edge:
            harmonics[order] = float(10 * np.log10(np.sum(powers[_span(center)]) / signal))

    full_scale = 0.5
    return Spectrum(
        sndr_db=float(10 * np.log10(signal / noise)),
        signal_dbfs=float(10 * np.log10(signal / full_scale)),
        floor_dbfs=float(10 * np.log10(noise / noise_bins / full_scale)),
        harmonics_dbc=harmonics,
        signal_bin=signal_bin,
        band_bin=edge,
    )
