import numpy as np
import pytest

from stedra.spectrum import SpectrumError, analyze, band_bin, bin_powers, coherent_bin, is_prime


def _sine(points, signal_bin, amplitude=0.5, phase=0.3):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(points) / points + phase)


# BINS

def test_band_edge_is_one_128th_of_the_points():
    assert band_bin(2 ** 16) == 512
    assert band_bin(2 ** 20) == 8192


def test_coherent_bin_is_the_nearest_prime():
    assert coherent_bin(2 ** 16, 30e3) == 197  # 196.6
    assert coherent_bin(2 ** 16, 31.25e3) == 199  # 204.8, between 199 and 211
    assert coherent_bin(1000, 2.3e5) == 23  # exactly prime
    assert coherent_bin(1000, 2.45e5) == 23  # 24.5, between 23 and 29
    assert all(is_prime(coherent_bin(2 ** 16, f)) for f in (5e3, 20e3, 60e3))


def test_coherent_bin_garbled_input_fails():
    for frequency in (0.0, -1e3, np.nan, 6e6):
        with pytest.raises(SpectrumError):
            coherent_bin(2 ** 16, frequency)


# POWER

def test_sine_power_sums_over_three_bins():
    powers = bin_powers(_sine(4096, 37, amplitude=0.8))
    assert np.sum(powers[36:39]) == pytest.approx(0.32, rel=1e-9)
    assert np.sum(powers) - np.sum(powers[36:39]) < 1e-20


def test_known_snr_from_white_noise():
    # 0.5 FS sine and noise of variance 1e-4 over 8188 noise bins of 2e-4/N each: 49.03 dB
    points = 2 ** 20
    signal_bin = coherent_bin(points, 30e3)
    noise = np.random.default_rng(0).normal(0.0, 1e-2, points)
    result = analyze(_sine(points, signal_bin) + noise, signal_bin)
    expected = 10 * np.log10(0.125 / (1e-4 * 2 / points * (8192 - 4)))
    assert result.sndr_db == pytest.approx(expected, abs=0.3)
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.01)
    # floor: 2e-4/N a bin against 0.5 for a full-scale sine
    assert result.floor_dbfs == pytest.approx(10 * np.log10(4e-4 / points), abs=0.3)


def test_second_harmonic_at_its_dbc():
    points = 2 ** 16
    signal_bin = 103
    second = _sine(points, 2 * signal_bin, amplitude=0.5e-3, phase=1.1)
    third = _sine(points, 3 * signal_bin, amplitude=0.5e-4, phase=0.2)
    result = analyze(_sine(points, signal_bin) + second + third, signal_bin)
    assert result.harmonics_dbc[2] == pytest.approx(-60.0, abs=0.01)
    assert result.harmonics_dbc[3] == pytest.approx(-80.0, abs=0.01)
    assert result.harmonics_dbc[4] < -200
    assert 5 not in result.harmonics_dbc  # bin 515 is past the edge at 512
    # the harmonics are the distortion in SNDR
    assert result.sndr_db == pytest.approx(-10 * np.log10(1e-6 + 1e-8), abs=0.01)


def test_band_edge_and_dc_bins():
    points = 2 ** 16
    base = _sine(points, 101) + _sine(points, 300, amplitude=0.5e-5)
    inside = analyze(base + _sine(points, 511, amplitude=0.5e-3), 101)
    outside = analyze(base + _sine(points, 514, amplitude=0.5e-3), 101)
    offset = analyze(base + 0.2, 101)
    assert inside.sndr_db == pytest.approx(-10 * np.log10(1e-6 + 1e-10), abs=0.01)
    assert outside.sndr_db == pytest.approx(100.0, abs=0.01)
    assert offset.sndr_db == pytest.approx(100.0, abs=0.01)


def test_bitstream_in_full_scale_units():
    # a +-1 square wave has a fundamental of 4/pi FS
    points = 2 ** 14
    square = np.sign(_sine(points, 31, amplitude=1.0, phase=0.01))
    result = analyze(square, 31, band=2.5e6)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(4 / np.pi), abs=0.01)
    assert result.harmonics_dbc[3] == pytest.approx(-20 * np.log10(3), abs=0.01)


# GARBLED INPUT

@pytest.mark.parametrize("signal_bin", [196.5, np.nan, 2, 512, 600, -197, True])
def test_non_coherent_or_out_of_band_bin_fails(signal_bin):
    with pytest.raises(SpectrumError):
        analyze(_sine(2 ** 16, 197), signal_bin)


def test_wrong_signal_bin_fails():
    with pytest.raises(SpectrumError):
        analyze(_sine(2 ** 16, 197), 199)


def test_empty_or_non_finite_sequence_fails():
    with pytest.raises(SpectrumError):
        analyze([], 197)
    sequence = _sine(2 ** 16, 197)
    sequence[7] = np.nan
    with pytest.raises(SpectrumError):
        analyze(sequence, 197)
    with pytest.raises(SpectrumError):
        analyze(np.zeros((2, 2 ** 15)), 197)
