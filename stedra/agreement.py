"""Loop-model parameters read from one transistor modulator run, and the agreement of the two."""

import numpy as np

from stedra.measure import MeasureError, crossings, first_crossing, sample, sinc2_estimate
from stedra.waveform import column

NODES = ("dac1_p", "dac1_n", "dac2_p", "dac2_n")
LEVEL_AT = 0.9  # of a period after CLK, where the DAC nodes are settled
EDGE_WINDOW = 0.6  # of a period after CLK, within which a DAC node must cross


def decisions(time, dac1_p, dac1_n, edges, period):
    """+-1 for each clock edge, from DAC1's state late in the period that the edge starts:
    DOUT = 1 puts DAC1's N node above its P node."""
    late = np.asarray(edges) + LEVEL_AT * period
    difference = sample(time, np.asarray(dac1_n) - np.asarray(dac1_p), late)
    return np.where(difference > 0, 1, -1)


def levels(time, node, edges, states, high_when, period):
    """A DAC node's settled high and low levels, as the median late in each period of each state."""
    values = sample(time, node, np.asarray(edges) + LEVEL_AT * period)
    high = values[np.asarray(states) == high_when]
    low = values[np.asarray(states) == -high_when]
    if high.size == 0 or low.size == 0:
        raise MeasureError("the node never took both levels")
    high, low = float(np.median(high)), float(np.median(low))
    if not high > low:
        raise MeasureError(f"the node's high level {high} is not above its low level {low}")
    return high, low


def edge_times(time, node, edges, states, high_when, high, low, period):
    """Mean delays after CLK of a node's rising and falling mid-level crossings, over every
    clock whose decision differs from the one before."""
    middle = (high + low) / 2
    rises, falls = [], []
    for index in range(1, len(edges)):
        if states[index] == states[index - 1]:
            continue
        start = edges[index]
        kind = "rise" if states[index] == high_when else "fall"
        found = crossings(time, node, middle, kind)
        found = found[(found > start) & (found < start + EDGE_WINDOW * period)]
        if found.size == 0:
            raise MeasureError(f"no {kind} of the node within {EDGE_WINDOW} of a period after {start}")
        (rises if kind == "rise" else falls).append(found[0] - start)
    if not rises or not falls:
        raise MeasureError("the node did not both rise and fall")
    return float(np.mean(rises)), float(np.mean(falls))


def comparator_trip(outputs, states):
    """Differential comparator threshold from its input at each sampling instant and its decision.

    The threshold is the midpoint of the widest gap that separates the decisions with the fewest
    misplaced samples."""
    outputs = np.asarray(outputs, dtype=float)
    states = np.asarray(states)
    if outputs.size < 2 or outputs.shape != states.shape:
        raise MeasureError("need two or more samples with a decision each")
    if not (np.any(states > 0) and np.any(states < 0)):
        raise MeasureError("the decisions never changed")
    order = np.argsort(outputs)
    values, ones = outputs[order], states[order] > 0
    # misplaced samples for a threshold just above values[k - 1] and below values[k], k = 0..n
    ones_below = np.concatenate(([0], np.cumsum(ones)))
    zeros_above = np.concatenate(([0], np.cumsum(~ones[::-1])))[::-1]
    misplaced = ones_below + zeros_above
    best = np.flatnonzero(misplaced == misplaced.min())
    gaps = [(values[k] - values[k - 1]) if 0 < k < values.size else -np.inf for k in best]
    k = best[int(np.argmax(gaps))]
    if k == 0 or k == values.size:
        raise MeasureError("every decision lies on one side of the samples")
    return float((values[k - 1] + values[k]) / 2)


def error_fs(model_bits, transistor_bits, settle=20, window=180):
    """Absolute difference of the two 0/1 bitstreams' sinc2 readings, in FS."""
    return abs(sinc2_estimate(model_bits, settle, window) - sinc2_estimate(transistor_bits, settle, window))


def run_figures(table, period, settle=20):
    """Sample-dependent loop-model parameters from one modulator run (time-series columns by name):
    each DAC node's levels and edges after the comparator's clock, and the comparator's trip."""
    time = column(table, "time")
    clock = column(table, "v(clk)")
    logic = 0.5 * float(np.max(clock))
    release = first_crossing(time, column(table, "v(xdut.int_run)"), logic, "rise")
    found = {}

    edges = crossings(time, clock, logic, "rise")
    edges = edges[(edges > release) & (edges + period < time[-1])]
    if edges.size < settle + 20:
        raise MeasureError(f"{edges.size} whole clocks after INT_RUN, need {settle + 20}")
    states = decisions(time, column(table, "v(xdut.d1p)"), column(table, "v(xdut.d1n)"), edges, period)

    strobe = column(table, "v(xdut.xcmp.clock)")
    strobe_edges = np.array([first_crossing(time, strobe, 0.5 * float(np.max(strobe)), "rise", after=edge)
                             for edge in edges])
    delays = strobe_edges - edges
    if np.any(delays > 0.2 * period):
        raise MeasureError("the comparator's clock lags CLK by more than a fifth of a period")
    sample_delay = float(np.mean(delays))
    found["sample_delay_ns"] = sample_delay * 1e9

    late = slice(settle, None)
    for node in NODES:
        signal = column(table, f"v(xdut.d{node[3]}{node[-1]})")
        high_when = 1 if node.endswith("_n") else -1
        high, low = levels(time, signal, edges[late], states[late], high_when, period)
        rise, fall = edge_times(time, signal, edges[late], states[late], high_when, high, low, period)
        found[f"{node}_high_v"], found[f"{node}_low_v"] = high, low
        found[f"{node}_rise_ns"] = (rise - sample_delay) * 1e9
        found[f"{node}_fall_ns"] = (fall - sample_delay) * 1e9

    output = sample(time, np.asarray(column(table, "v(xdut.x2p)")) - np.asarray(column(table, "v(xdut.x2n)")), strobe_edges)
    found["comparator_trip_mv"] = 1e3 * comparator_trip(output[late], states[late])
    return found
