import numpy as np
import pytest

from stedra.loop import LoopError, loop_gain, low_frequency_gain_db, phase_margin


def _two_pole(frequency, gain, pole_1, pole_2):
    s = 1j * frequency
    return gain / ((1 + s / pole_1) * (1 + s / pole_2))


def test_two_pole_margin_known_answer():
    # gain 1000, poles at 1 kHz and 1 MHz: crossing near 0.786 MHz, margin 51.8 degrees
    frequency = np.logspace(1, 9, 4001)
    margin, crossing = phase_margin(frequency, _two_pole(frequency, 1000, 1e3, 1e6))
    assert margin == pytest.approx(51.83, abs=0.2)
    assert crossing == pytest.approx(0.786e6, rel=0.01)


def _two_crossings(first_phase, second_phase, start_phase=0.0):
    frequency = np.arange(1.0, 7.0)
    magnitude = np.array([10.0, 10.0, 0.1, 10.0, 10.0, 0.1])
    phase = np.radians([start_phase, first_phase, first_phase, first_phase, second_phase, second_phase])
    return frequency, magnitude * np.exp(1j * phase)


def test_worst_of_two_crossings_in_either_order():
    margin, crossing = phase_margin(*_two_crossings(-100.0, -150.0))
    assert margin == pytest.approx(30.0)
    assert 5 < crossing < 6
    margin, crossing = phase_margin(*_two_crossings(-150.0, -100.0))
    assert margin == pytest.approx(30.0)
    assert 2 < crossing < 3


def test_double_injection_recovers_loop_gain():
    # forward side input impedance zi, return side Thevenin source -a*v behind zo
    frequency = np.logspace(3, 8, 50)
    s = 2j * np.pi * frequency
    a = 100 / (1 + s / (2 * np.pi * 1e5))
    zi = 1 / (s * 1e-12) + 0 * s
    zo = 10e3 + 0 * s
    true_gain = a * zi / (zi + zo)
    tv = a + zo / zi
    ti = (1 + a) * zi / zo
    assert np.allclose(loop_gain(tv, ti), true_gain)
    assert not np.allclose(loop_gain(-tv, ti), true_gain)
    assert not np.allclose(loop_gain(tv, 1 / ti), true_gain)


def test_no_crossing_or_garbled_input_fails():
    frequency = np.logspace(1, 3, 10)
    with pytest.raises(LoopError):
        phase_margin(frequency, np.full(10, 0.5 + 0j))
    with pytest.raises(LoopError):
        phase_margin(frequency, np.full(9, 2 + 0j))
    gain = np.full(10, 2 + 0j)
    gain[3] = np.nan
    with pytest.raises(LoopError):
        phase_margin(frequency, gain)


def test_integrating_loop_keeps_its_margin():
    # starts at -100 degrees with gain 10, so it must not be taken for positive feedback
    margin, _ = phase_margin(*_two_crossings(-120.0, -120.0, start_phase=-100.0))
    assert margin == pytest.approx(60.0)


def test_negative_low_frequency_gain_gives_a_negative_margin():
    # -100 with a pole at 1 kHz: crossing at 99.995 kHz, phase -180 - 89.43 degrees
    frequency = np.logspace(1, 9, 4001)
    margin, crossing = phase_margin(frequency, -100 / (1 + 1j * frequency / 1e3))
    assert margin == pytest.approx(-89.43, abs=0.05)
    assert crossing == pytest.approx(99995, rel=0.01)
    margin, crossing = phase_margin(frequency, -_two_pole(frequency, 1000, 1e3, 1e6))
    assert margin == pytest.approx(51.83 - 180, abs=0.2)
    assert crossing == pytest.approx(0.786e6, rel=0.01)


def test_negative_low_frequency_gain_starts_at_minus_180_from_either_side():
    # a hair of lead or lag at the first point must not move the reference by 360 degrees
    for start in (179.5, -179.5):
        margin, _ = phase_margin(*_two_crossings(start - 100.0, start - 100.0, start_phase=start))
        assert margin == pytest.approx(-100.0, abs=1.0)


def test_worst_of_two_positive_feedback_crossings_in_either_order():
    margin, crossing = phase_margin(*_two_crossings(80.0, 30.0, start_phase=180.0))
    assert margin == pytest.approx(-150.0)
    assert 5 < crossing < 6
    margin, crossing = phase_margin(*_two_crossings(30.0, 80.0, start_phase=180.0))
    assert margin == pytest.approx(-150.0)
    assert 2 < crossing < 3


def test_lag_past_minus_360_is_not_wrapped():
    # 1000 with a pole at 1 kHz and a delay worth 300 degrees at the 1 MHz crossing
    frequency = np.logspace(1, 7, 3001)
    gain = _two_pole(frequency, 1000, 1e3, 1e12) * np.exp(-2j * np.pi * frequency * (300 / 360) / 1e6)
    margin, crossing = phase_margin(frequency, gain)
    assert margin == pytest.approx(-209.94, abs=0.2)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_leading_or_unjudged_crossings_fail():
    with pytest.raises(LoopError):
        phase_margin(*_two_crossings(-100.0, 30.0))
    with pytest.raises(LoopError):
        phase_margin(*_two_crossings(30.0, -100.0))
    # positive feedback whose phase leads by 120 degrees at the crossing
    with pytest.raises(LoopError):
        phase_margin(*_two_crossings(-60.0, -60.0, start_phase=180.0))


def test_low_frequency_gain():
    assert low_frequency_gain_db(np.array([100 + 0j, 1 + 0j])) == pytest.approx(40.0)
