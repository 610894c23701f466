import numpy as np
import pytest

from stedra import agreement
from stedra.measure import MeasureError

PERIOD = 100e-9


def _node(decisions, high_when, high, low, rise, fall, step=0.1e-9, ramp=1e-9):
    """A DAC node over len(decisions) clocks from t = 0, switching with linear ramps."""
    time = np.arange(0, len(decisions) * PERIOD, step)
    target = [high if d == high_when else low for d in decisions]
    value = np.empty_like(time)
    for index, t in enumerate(time):
        clock = min(int(t // PERIOD), len(decisions) - 1)
        now, before = target[clock], target[max(clock - 1, 0)]
        if now == before:
            value[index] = now
            continue
        middle = (rise if now == high else fall) + clock * PERIOD
        fraction = np.clip((t - middle) / ramp + 0.5, 0, 1)
        value[index] = before + (now - before) * fraction
    return time, value


DECISIONS = np.array([1, -1, -1, 1, 1, -1, 1, -1, 1, 1, -1, -1, 1, -1] * 3)


@pytest.mark.parametrize("rise, fall", [(12e-9, 15e-9), (15e-9, 12e-9)])
def test_edge_times_tell_rise_from_fall(rise, fall):
    time, node = _node(DECISIONS, 1, 0.85, 0.25, rise, fall)
    edges = np.arange(len(DECISIONS)) * PERIOD
    found = agreement.edge_times(time, node, edges, DECISIONS, 1, 0.85, 0.25, PERIOD)
    assert found == pytest.approx((rise, fall), abs=0.02e-9)


def test_levels_follow_the_node_polarity():
    time, node = _node(DECISIONS, -1, 0.849, 0.251, 12e-9, 12e-9)
    edges = np.arange(len(DECISIONS)) * PERIOD
    assert agreement.levels(time, node, edges, DECISIONS, -1, PERIOD) == pytest.approx((0.849, 0.251))
    with pytest.raises(MeasureError):
        agreement.levels(time, node, edges, DECISIONS, 1, PERIOD)


def test_decisions_read_dac1():
    edges = np.arange(len(DECISIONS)) * PERIOD
    time, p_node = _node(DECISIONS, -1, 0.85, 0.25, 12e-9, 12e-9)
    _, n_node = _node(DECISIONS, 1, 0.85, 0.25, 12e-9, 12e-9)
    assert np.array_equal(agreement.decisions(time, p_node, n_node, edges, PERIOD), DECISIONS)


@pytest.mark.parametrize("trip", [3e-3, -2e-3])
def test_comparator_trip_known_answer(trip):
    outputs = np.linspace(-50e-3, 50e-3, 101) + 0.3e-3
    states = np.where(outputs > trip, 1, -1)
    assert agreement.comparator_trip(outputs, states) == pytest.approx(trip, abs=0.5e-3)


def test_comparator_trip_with_one_misplaced_decision():
    outputs = np.linspace(-50e-3, 50e-3, 101) + 0.3e-3
    states = np.where(outputs > 1e-3, 1, -1)
    states[40] = 1
    assert agreement.comparator_trip(outputs, states) == pytest.approx(1e-3, abs=0.5e-3)


def test_comparator_trip_refuses_swapped_or_constant_decisions():
    outputs = np.linspace(-50e-3, 50e-3, 101)
    with pytest.raises(MeasureError):
        agreement.comparator_trip(outputs, np.where(outputs > 0, -1, 1))
    with pytest.raises(MeasureError):
        agreement.comparator_trip(outputs, np.ones(101))
    with pytest.raises(MeasureError):
        agreement.comparator_trip(outputs, np.ones(100))


def test_error_fs_of_known_bitstreams_either_way():
    half = np.tile([1, 1, 1, 0], 50)  # +0.5 FS
    zero = np.tile([1, 0], 100)  # 0 FS
    assert agreement.error_fs(half, zero) == pytest.approx(0.5, abs=0.01)
    assert agreement.error_fs(zero, half) == pytest.approx(0.5, abs=0.01)
    assert agreement.error_fs(half, half) == 0.0
    with pytest.raises(MeasureError):
        agreement.error_fs(half[:150], zero)


def test_run_figures_needs_every_column():
    with pytest.raises(Exception, match="missing"):
        agreement.run_figures({"time": np.linspace(0, 1e-6, 11), "v(clk)": np.zeros(11)}, PERIOD)
