import numpy as np
import pytest

from stedra.measure import (MeasureError, average, bits_after, bits_after_release, crossings, delivered_power,
                            peak_deviation, settled_from, sinc2_estimate, sinc2_weights, wakeup_time)


# SINC2

def test_sinc2_weights_triangle():
    weights = sinc2_weights(6)
    assert np.allclose(weights * 12, [1, 2, 3, 3, 2, 1])


def test_sinc2_half_scale_pattern():
    # 3 of every 4 bits high is +0.5 FS exactly, over any whole number of periods
    bits = np.tile([1, 1, 0, 1], 50)
    assert sinc2_estimate(bits) == pytest.approx(0.5, abs=0.005)


def test_sinc2_sign_and_scale():
    bits = np.tile([0, 0, 1, 0], 50)
    assert sinc2_estimate(bits) == pytest.approx(-0.5, abs=0.005)
    assert sinc2_estimate(np.ones(200, dtype=int)) == pytest.approx(1.0)


def test_sinc2_skips_settling_bits():
    bits = np.concatenate((np.zeros(20, dtype=int), np.ones(180, dtype=int)))
    assert sinc2_estimate(bits, settle=20) == pytest.approx(1.0)
    # the 20 zeros inside the window weigh 210 of 8190
    assert sinc2_estimate(bits, settle=0) == pytest.approx(1 - 2 * 210 / 8190)


def test_sinc2_short_or_garbled_input_fails():
    with pytest.raises(MeasureError):
        sinc2_estimate(np.ones(199, dtype=int))
    with pytest.raises(MeasureError):
        sinc2_estimate(np.full(200, 2))


# EDGES AND BITS

def test_crossings_interpolate_and_tell_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, signal, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(time, signal, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(MeasureError):
        crossings(time, signal, 0.5, "both")


def _clocked_dout(period=100e-9):
    """30 clocks, with DOUT taking the value of period k at the falling edge inside period k."""
    time = np.arange(0, 30 * period, 1e-9)
    clock = ((time % period) < period / 2).astype(float) * 1.8
    pattern = np.arange(30) % 3 == 0
    k = np.floor((time - period / 2) / period).astype(int)
    dout = np.where(k >= 0, pattern[np.clip(k, 0, 29)], 0) * 1.8
    return time, clock, pattern, dout


def test_bits_read_one_edge_later():
    period = 100e-9
    time, clock, pattern, dout = _clocked_dout(period)
    bits, edges = bits_after(time, clock, dout, start=0.5 * period, count=10, threshold=0.9)
    assert list(bits) == [int(x) for x in pattern[1:11]]
    assert edges[0] == pytest.approx(period, abs=1e-9)


def test_bits_after_release_start_at_the_edge_after_int_run():
    period = 100e-9
    time, clock, pattern, dout = _clocked_dout(period)
    int_run = np.where(time > 4.3 * period, 1.8, 0.0)
    bits, edges = bits_after_release(time, clock, int_run, dout, 10)
    assert list(bits) == [int(x) for x in pattern[5:15]]
    assert edges[0] == pytest.approx(5 * period, abs=1e-9)
    with pytest.raises(MeasureError):
        bits_after_release(time, clock, np.zeros(time.size), dout, 10)


def test_bits_need_enough_edges():
    time = np.linspace(0, 1e-6, 1001)
    clock = ((time % 1e-7) < 5e-8) * 1.8
    with pytest.raises(MeasureError):
        bits_after(time, clock, clock, 0, 20, 0.9)


# POWER

def test_average_of_known_waveform():
    time = np.linspace(0, 1.0, 1001)
    assert average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert average(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5)


def test_delivered_power_sums_rails():
    time = np.linspace(0, 1e-6, 101)
    rails = [(np.full(101, 1.1), np.full(101, 40e-6)), (np.full(101, 0.85), np.full(101, 2e-6))]
    assert delivered_power(time, rails, 0, 1e-6) == pytest.approx(1.1 * 40e-6 + 0.85 * 2e-6)


def test_average_window_outside_record_fails():
    time = np.linspace(0, 1.0, 11)
    with pytest.raises(MeasureError):
        average(time, time, 0.5, 1.5)
    with pytest.raises(MeasureError):
        delivered_power(time, [], 0, 1)


# WAKE-UP

def _wakeup_record(ready_at, settle_1, settle_2):
    time = np.linspace(0, 4e-6, 4001)
    pd = np.where(time < 0.5e-6, 1.8, 0.0)
    ready = np.where(time > ready_at, 1.8, 0.0)
    first = np.where(time < settle_1, 0.05, 0.001)
    second = np.where(time < settle_2, -0.05, -0.002)
    return time, pd, ready, [first, second]


def test_wakeup_takes_the_latest_condition():
    time, pd, ready, deviations = _wakeup_record(1.8e-6, 2.2e-6, 1.0e-6)
    assert wakeup_time(time, pd, ready, deviations, 0.9, 0.01) == pytest.approx(1.7e-6, abs=2e-9)
    time, pd, ready, deviations = _wakeup_record(1.8e-6, 1.0e-6, 2.5e-6)
    assert wakeup_time(time, pd, ready, deviations, 0.9, 0.01) == pytest.approx(2.0e-6, abs=2e-9)
    time, pd, ready, deviations = _wakeup_record(1.8e-6, 1.0e-6, 1.2e-6)
    assert wakeup_time(time, pd, ready, deviations, 0.9, 0.01) == pytest.approx(1.3e-6, abs=2e-9)


def test_settled_from_interpolates_either_sign():
    time = np.array([0.0, 1.0, 2.0])
    assert settled_from(time, np.array([0.0, 0.03, 0.0]), 0.01) == pytest.approx(1 + 2 / 3)
    assert settled_from(time, np.array([0.0, -0.03, 0.0]), 0.01) == pytest.approx(1 + 2 / 3)


def test_wakeup_fails_without_ready_or_settling():
    time, pd, ready, deviations = _wakeup_record(5e-6, 1e-6, 1e-6)
    with pytest.raises(MeasureError):
        wakeup_time(time, pd, ready, deviations, 0.9, 0.01)
    time, pd, ready, deviations = _wakeup_record(1e-6, 1e-6, 1e-6)
    deviations[0][-1] = 0.05
    with pytest.raises(MeasureError):
        wakeup_time(time, pd, ready, deviations, 0.9, 0.01)


def test_peak_deviation_takes_either_side():
    time = np.linspace(0, 1, 5)
    assert peak_deviation(time, np.array([0.55, 0.6, 0.4, 0.55, 0.55]), 0.55, 0, 1) == pytest.approx(0.15)
    assert peak_deviation(time, np.array([0.55, 0.4, 0.6, 0.55, 0.55]), 0.55, 0, 1) == pytest.approx(0.15)
