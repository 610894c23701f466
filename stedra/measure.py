"""Figures taken from transient waveforms of the STEDRA benches."""

import numpy as np


class MeasureError(ValueError):
    pass


# EDGES AND SAMPLING

def crossings(time, signal, level, edge="rise"):
    """Times where signal crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two or more points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, signal, level, edge="rise", after=-np.inf):
    times = crossings(time, signal, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {edge} through {level} after {after}")
    return times[0]


def sample(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("sampling instant outside the record")
    return np.interp(instants, time, signal)


# BITSTREAM

def sinc2_weights(length=180):
    """Triangular window of length taps, the sinc2 decimator's impulse response."""
    if length < 2 or length % 2:
        raise MeasureError("window length must be even and at least 2")
    index = np.arange(length)
    weights = np.minimum(index + 1, length - index).astype(float)
    return weights / weights.sum()


def sinc2_estimate(bits, settle=20, length=180):
    """Filtered value in FS of a 0/1 bitstream, after dropping settle bits."""
    bits = np.asarray(bits)
    if bits.size < settle + length:
        raise MeasureError(f"{bits.size} bits, need {settle + length}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    window = 2.0 * bits[settle:settle + length] - 1.0
    return float(np.dot(sinc2_weights(length), window))


def bits_after(time, clock, dout, start, count, threshold):
    """Decisions of the count clock periods whose rising edges follow start.

    DOUT is registered on the falling edge, so the decision of the period that
    begins at edge k is read at edge k + 1.
    """
    edges = crossings(time, clock, threshold, "rise")
    edges = edges[edges > start]
    if edges.size < count + 1:
        raise MeasureError(f"{edges.size} clock edges after start, need {count + 1}")
    levels = sample(time, dout, edges[1:count + 1])
    return (levels > threshold).astype(int), edges[:count + 1]


def bits_after_release(time, clock, int_run, dout, count):
    """Decisions of the count clocks after INT_RUN rises, with logic at half the clock's high."""
    threshold = 0.5 * float(np.max(clock))
    run = first_crossing(time, int_run, threshold, "rise")
    return bits_after(time, clock, dout, run, count, threshold)


# POWER

def average(time, signal, start, stop):
    """Time average of signal over [start, stop] by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start}..{stop} outside the record {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def delivered_power(time, rails, start, stop):
    """Mean power that a set of sources delivers: rails is [(voltage, current into the macro)]."""
    if not rails:
        raise MeasureError("no rails")
    return sum(average(time, np.asarray(volts) * np.asarray(amps), start, stop) for volts, amps in rails)


# WAKE-UP

def settled_from(time, deviation, tolerance):
    """Earliest time after which |deviation| stays within tolerance to the end of the record."""
    time = np.asarray(time, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    outside = np.nonzero(np.abs(deviation) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("still outside the tolerance at the end of the record")
    target = np.copysign(tolerance, deviation[last])
    fraction = (target - deviation[last]) / (deviation[last + 1] - deviation[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def wakeup_time(time, pd, ready, deviations, logic_threshold, tolerance):
    """From the PD falling edge until READY is high and every deviation stays within tolerance."""
    release = first_crossing(time, pd, logic_threshold, "fall")
    ready_at = first_crossing(time, ready, logic_threshold, "rise", after=release)
    if np.any(np.asarray(ready)[time > ready_at] < logic_threshold):
        raise MeasureError("READY fell again after rising")
    settled = [settled_from(time, deviation, tolerance) for deviation in deviations]
    return max([ready_at] + settled) - release


def peak_deviation(time, signal, reference, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("empty window")
    return float(np.max(np.abs(np.asarray(signal)[inside] - reference)))
