import numpy as np
import pytest

from stedra.model import (PERIOD, Case, DacEdges, Design, Job, ModelError, Propagator, Result, Stepper, case,
                          choose, respond, score, segment_maps, simulate, worst_by_case)


def _textbook():
    """r = 1.5, no direct path, no resonator: NTF (1 - z^-1)^2 with no delay."""
    return Design(ratio=1.5, tau_z=0.0, resonator=0.0).loop()


def _output(loop, states):
    return states @ loop.y2_row()


def _dc(loop, edges, level):
    return Job(loop, edges, amplitude=level, frequency=0.0, phase=np.pi / 2)


# OPEN LOOP

def test_pulse_response_grows_as_n_plus_one():
    # L(z) = a1 a2 (2z - 1)/(z - 1)^2 has the impulse response a1 a2 (n + 1) for n >= 1
    loop = _textbook()
    levels = np.zeros(40)
    levels[0] = 1.0
    response = _output(loop, respond(loop, levels))
    n = np.arange(1, 41)
    ratio = response[1:] / (n + 1)
    assert np.allclose(ratio, -loop.a1 * loop.a2, rtol=1e-9, atol=0)


def test_dc_input_matches_discrete_time_modulator():
    # Over each clock x1 ramps, so a constant input reaches y2 through a1 a2 (z + 1) / 2 (z - 1)^2
    # while the DAC goes through L(z) = a1 a2 (2z - 1) / (z - 1)^2.
    loop = _textbook()
    gain = loop.a1 * loop.a2
    for level in (0.3 + np.sqrt(2) / 100, -0.47 - np.sqrt(3) / 1000):
        reference = []
        history = [0.0, 0.0]
        for n in range(2000):
            if n == 0:
                value = 0.0
            else:
                inputs = level if n == 1 else 2 * level
                older = reference[n - 2] if n >= 2 else 0.0
                value = 2 * history[-1] - history[-2] + gain * (inputs / 2 - 2 * reference[n - 1] + older)
            history.append(value)
            reference.append(1 if value >= 0 else -1)
        bits, _, _ = Stepper([_dc(loop, DacEdges.single(0.0), level)]).run(2000)
        assert np.array_equal(bits[0], reference)
        assert np.mean(reference) == pytest.approx(level, abs=0.01)

        other = Design(ratio=1.6, tau_z=0.0, resonator=0.0).loop()
        bits, _, _ = Stepper([_dc(other, DacEdges.single(0.0), level)]).run(2000)
        assert not np.array_equal(bits[0], reference)


def test_delayed_edge_advances_exactly():
    loop = _textbook()
    delay = 0.3 * PERIOD
    state = respond(loop, [1.0], delay=delay, previous=0.0)[-1]
    assert state[0] == pytest.approx(-loop.a1 * 0.7, abs=1e-12)
    assert state[1] == pytest.approx(-loop.a1 * loop.a2 * 0.7 ** 2 / 2 - loop.b2 * 0.7, abs=1e-12)


def test_per_half_edges_split_the_transition():
    edges = DacEdges(36.3e-9, 39.6e-9, 33.8e-9, 40.4e-9)
    assert np.allclose(edges.segments(-1, 1), [(0.0, -1.0), (0.363, 0.0), (0.404, 1.0)])
    assert np.allclose(edges.segments(1, -1), [(0.0, 1.0), (0.338, 0.0), (0.396, -1.0)])
    assert edges.segments(1, 1) == [(0.0, 1.0)]

    # x1 after a rise is -a1 times the DAC's charge over the clock, 1 - (P rise + N fall) / T
    loop = _textbook()
    rise = respond(loop, [1.0], previous=-1.0, edges=edges)[-1]
    fall = respond(loop, [-1.0], previous=1.0, edges=edges)[-1]
    assert rise[0] == pytest.approx(-loop.a1 * (1 - 0.767), abs=1e-12)
    assert fall[0] == pytest.approx(loop.a1 * (1 - 0.734), abs=1e-12)


# CLOSED LOOP

def _reference_loop(loop, edges, level, clocks):
    """Clock by clock through the segments, with x1 and y2 at every segment end."""
    propagate = Propagator(*loop.system(0.0))
    state = loop.initial(level, np.pi / 2)
    previous = 1
    bits = []
    peak_first = peak_output = 0.0
    for _ in range(clocks):
        decision = 1 if loop.y2_row() @ state >= 0 else -1
        maps = segment_maps(propagate, edges.segments(previous, decision))
        for transition, offset in maps:
            inner = transition @ state + offset
            peak_first = max(peak_first, abs(inner[0]))
            peak_output = max(peak_output, abs(loop.y2_row() @ inner))
        state = maps[-1][0] @ state + maps[-1][1]
        bits.append(decision)
        previous = decision
    return np.array(bits), peak_first, peak_output


def test_equal_half_delays_match_the_single_delay():
    loop = Design().loop(1.217)
    delay = 0.4 * PERIOD
    reference, peak_first, peak_output = _reference_loop(loop, DacEdges.single(delay), 0.37, 3000)
    edges = DacEdges(delay, delay, delay, delay)
    bits, first, output = Stepper([_dc(loop, edges, 0.37)]).run(3000)
    assert np.array_equal(bits[0], reference)
    assert first[0] == pytest.approx(peak_first, rel=1e-9)
    assert output[0] == pytest.approx(peak_output, rel=1e-9)


def test_asymmetric_edges_in_a_batch_match_the_reference():
    loop = Design().loop(1.217)
    edges = DacEdges(36.3e-9, 39.6e-9, 33.8e-9, 40.4e-9)
    reference, peak_first, _ = _reference_loop(loop, edges, -0.21, 2000)
    jobs = [_dc(loop, DacEdges.single(20e-9), 0.5), _dc(loop, edges, -0.21)]
    bits, first, _ = Stepper(jobs).run(2000)
    assert np.array_equal(bits[1], reference)
    assert first[1] == pytest.approx(peak_first, rel=1e-9)


def test_rc_scale_moves_every_coefficient():
    nominal = Design().loop()
    slow = Design().loop(1.25)
    assert slow.a1 == pytest.approx(nominal.a1 / 1.25)
    assert slow.a2 == pytest.approx(nominal.a2 / 1.25)
    assert slow.g == pytest.approx(nominal.g / 1.25)
    assert slow.b2 / (slow.a1 * slow.a2) == pytest.approx(1.25 * nominal.b2 / (nominal.a1 * nominal.a2))
    assert slow.tau_z == pytest.approx(1.25 * nominal.tau_z)
    assert slow.tau_c == pytest.approx(1.25 * nominal.tau_c)


def test_components_at_tt():
    # Rd2 = R1 C1 R2 / (r T), Rz = tau_z T / C2, Rg = T / (g C1), with C2 = 1.34 pF
    parts = Design(ratio=2.0, tau_z=0.25, cz=0.1e-12, resonator=1e-3).components()
    assert parts["Rd2"] == pytest.approx(1.89e6)
    assert parts["Rz"] == pytest.approx(18.657e3, rel=1e-4)
    assert parts["Rg"] == pytest.approx(15.873e6, rel=1e-4)
    loop = Design(ratio=2.0, tau_z=0.25, cz=0.1e-12).loop()
    assert loop.a1 == pytest.approx(0.079365, rel=1e-5)
    assert loop.a2 == pytest.approx(0.248756, rel=1e-5)
    assert loop.tau_c == pytest.approx(18.657e3 * 0.1e-12 / PERIOD, rel=1e-4)


def test_integrator_gains_scale_their_own_coefficients():
    nominal = Design().loop()
    loop = Design().loop(1.0, 0.9, 0.8)
    assert loop.a1 == pytest.approx(0.9 * nominal.a1)
    assert loop.a2 == pytest.approx(0.8 * nominal.a2)
    assert loop.b2 == pytest.approx(0.8 * nominal.b2)
    assert loop.g == nominal.g and loop.tau_z == nominal.tau_z
    swapped = Design().loop(1.0, 0.8, 0.9)
    assert swapped.a1 != loop.a1 and swapped.a2 != loop.a2
    for gains in ((0.0, 1.0), (1.0, -0.5), (np.nan, 1.0), (1.0, 2.0)):
        with pytest.raises(ModelError):
            Design().loop(1.0, *gains)


def test_case_adds_integrator_2_delay_to_the_dac_delay():
    from stedra.model import CASES
    scale, dac_delay, lag, gain1, gain2 = CASES["ss"]
    item = case("ss")
    assert item.edges.mean == pytest.approx(dac_delay + lag)
    assert (item.gain1, item.gain2) == (gain1, gain2)
    assert lag > 0 and gain2 < gain1


def test_asymmetric_dac_costs_sqnr_at_ss():
    ss = case("ss")
    edges = DacEdges(36.3e-9, 39.6e-9, 33.8e-9, 40.4e-9)
    cases = [Case("asymmetric", ss.scale, edges), Case("mean", ss.scale, DacEdges.single(edges.mean))]
    asymmetric, mean = simulate([Design()], cases, peaks=False)[0]
    assert mean.sqnr_db > asymmetric.sqnr_db + 6
    assert asymmetric.harmonics_dbc[2] > -70
    assert mean.harmonics_dbc[2] < -80


# DESIGN CHOICE

def _worst(values, grid=()):
    names = ("tt", "ss", "ff", "ss_low_rc", "ff_high_rc", "ff_1v045")
    worst = dict(zip(names, values))
    worst.update({f"grid_{index}": value for index, value in enumerate(grid)})
    return worst


def test_worst_by_case_takes_the_lower_tone():
    def result(name, sqnr_db):
        return Result(case(name), None, sqnr_db, {}, 0.0, 0.0)

    first = [result("tt", 72.0), result("ss", 65.0)]
    second = [result("tt", 69.0), result("ss", 71.0)]
    for runs in ([first, second], [second, first]):
        assert worst_by_case(runs) == {"tt": 69.0, "ss": 65.0}


def test_choice_prefers_holding_then_grid():
    holds_fewer = _worst([71, 71, 71, 71, 71, 71], grid=[71, 60, 60])
    holds_more = _worst([70.5, 70.5, 70.5, 70.5, 70.5, 70.5], grid=[71, 71, 60])
    fails = _worst([75, 75, 75, 69.9, 75, 75], grid=[75, 75, 75])
    for order in ([holds_fewer, holds_more, fails], [fails, holds_more, holds_fewer]):
        best, key = choose(["a", "b", "c"], order)
        assert order[["a", "b", "c"].index(best)] is holds_more
        assert key[0] and key[1] == 2


def test_choice_without_a_holding_design():
    corners_fail = _worst([69.9, 75, 75, 68, 68, 75])
    low_crossing = _worst([72, 72, 72, 60, 72, 72])
    best_worst = _worst([71, 71, 71, 66.5, 67, 71])
    for order in ([corners_fail, low_crossing, best_worst], [best_worst, low_crossing, corners_fail]):
        best, key = choose([0, 1, 2], order)
        assert order[best] is best_worst
        assert not key[0] and key[2] and key[3] == 66.5


# GARBLED INPUT

def test_garbled_inputs_fail():
    with pytest.raises(ModelError):
        DacEdges.single(-1e-9)
    with pytest.raises(ModelError):
        DacEdges.single(PERIOD)
    with pytest.raises(ModelError):
        DacEdges(10e-9, 10e-9, np.nan, 10e-9)
    with pytest.raises(ModelError):
        Design(ratio=0.0)
    with pytest.raises(ModelError):
        Design(ratio=-1.6)
    with pytest.raises(ModelError):
        Design().loop(0.0)
    with pytest.raises(ModelError):
        Job(Design().loop(), DacEdges.single(0.0), amplitude=np.nan)
    with pytest.raises(ModelError):
        respond(_textbook(), [1.0], delay=PERIOD)
    with pytest.raises(ModelError):
        respond(_textbook(), [1.0], delay=-1e-9)
    with pytest.raises(ModelError):
        case("sf")
    with pytest.raises(ModelError):
        score(_worst([71, 71, 71, 71, 71]))
    with pytest.raises(ModelError):
        choose([], [])
