from dataclasses import replace

import numpy as np
import pytest

from stedra import model, spectrum


def _with_dacs(parameters, scale=1.0, delay=0.0):
    half = model.Half(scale * model.FULL_SCALE / 2, -scale * model.FULL_SCALE / 2, delay, delay)
    return replace(parameters, dac1=model.Dac(half, half), dac2=model.Dac(half, half))


def test_noiseless_built_loop_matches_the_ideal_loop():
    delay = 26.5e-9
    ideal = model.simulate([model.Design()], [model.Case("tt", 1.0, model.DacEdges.single(delay))])[0][0]
    built = model.loop_sndr(model.ideal_parameters(delay), noise=False)
    assert built.sndr_db == pytest.approx(ideal.sqnr_db, abs=0.01)
    assert built.x1_peak == pytest.approx(ideal.x1_peak, rel=1e-6)
    assert not built.notes


def test_pulse_response_of_the_plain_loop_is_second_order():
    # r = 1.5 with no delay, direct path or resonator samples y = -(n + 1) a1 a2 after a DAC pulse,
    # which is the loop of NTF (1 - 1/z)^2
    design = model.Design(ratio=1.5, tau_z=0.0, resonator=0.0)
    response = model.forced_response(model.ideal_parameters(), [1.0] + [0.0] * 6, design)
    a1a2 = model.PERIOD ** 2 / (model.R1 * model.C1 * model.R2 * model.C2)
    assert response[0] == 0.0
    assert np.allclose(response[1:], -a1a2 * np.arange(2, 8), rtol=1e-9)


def _plain():
    return model.Design(ratio=1.5, tau_z=0.0, resonator=0.0)


@pytest.mark.parametrize("value", [0.3, -0.25])
def test_dc_reading_of_the_plain_loop_is_exact(value):
    reading = model.run_loop(model.ideal_parameters(), 20000, value, 0.0, np.pi / 2, noise=False,
                             design=_plain()).bits.mean()
    assert reading == pytest.approx(value, abs=2e-3)


def test_dc_reading_follows_the_dac_level():
    parameters = _with_dacs(model.ideal_parameters(), scale=0.9)
    reading = model.run_loop(parameters, 20000, 0.3, 0.0, np.pi / 2, noise=False, design=_plain()).bits.mean()
    assert reading == pytest.approx(0.3 / 0.9, abs=2e-3)


@pytest.mark.parametrize("offset", [6e-3, -4e-3])
def test_ota1_offset_shifts_the_reading_twice_over(offset):
    # S1P above S1N takes the offset from the input's current through R1 and adds it to the
    # DAC's through Rd1, so the reading falls by twice the offset
    parameters = replace(model.ideal_parameters(), ota1_offset=offset)
    reading = model.run_loop(parameters, 20000, 0.3, 0.0, np.pi / 2, noise=False, design=_plain()).bits.mean()
    assert reading == pytest.approx(0.3 - 2 * offset / model.FULL_SCALE, abs=2e-3)


def test_ota_offset_takes_out_the_output_over_the_gain():
    assert model.ota_offset(1.0e-3, -2.7e-3, 50.0) == pytest.approx(1.054e-3)


def test_finite_gain_reads_short_by_the_summing_node():
    parameters = replace(model.ideal_parameters(), ota1_gain=30.0, ota2_gain=30.0)
    design = model.Design(ratio=1.7, tau_z=0.0, resonator=0.0)
    reading = model.run_loop(parameters, 40000, 0.5, 0.0, np.pi / 2, noise=False, design=design).bits.mean()
    # integrator 2 holds x1 at r a1 u on average, and S1 sits at x1 / A against two resistors
    a1 = model.PERIOD / (model.R1 * model.C1)
    assert reading == pytest.approx(0.5 - 2 * 1.7 * a1 * 0.5 / 30, abs=1e-3)


def test_noise_sequence_has_its_density():
    density = 150e-9
    draws = model.noise_sequence(density, 2 ** 16, seed=3)
    powers = spectrum.bin_powers(draws * model.FULL_SCALE)
    # one-sided bin power 2 s^2 / N, and a held sample has density 2 s^2 T
    measured = np.sqrt(np.mean(powers[1:-1]) * draws.size / 2 * 2 * model.PERIOD)
    assert measured == pytest.approx(density, rel=0.03)


def test_noise_dominant_loop_reads_its_snr():
    # 2.4 uV per root Hz over 78.125 kHz against a 0.15 V rms differential sine
    density = 2.4e-6
    parameters = replace(model.ideal_parameters(26.5e-9), noise_density=density)
    expected = 10 * np.log10((0.5 * model.FULL_SCALE) ** 2 / 2 / (density ** 2 * spectrum.BAND))
    result = model.loop_sndr(parameters, noise=True)
    assert result.sndr_db == pytest.approx(expected, abs=1.0)
    assert model.loop_sndr(parameters, noise=False).sndr_db > expected + 15


def test_a_loop_with_negative_gain_reads_low_with_a_note():
    parameters = replace(model.ideal_parameters(26.5e-9), int1_gain=-1.0, ota_range=0.2)
    result = model.loop_sndr(parameters, points=4096, settle=100)
    assert result.sndr_db < 30
    assert result.notes


def test_overload_clips_and_says_so():
    parameters = replace(model.ideal_parameters(26.5e-9), ota_range=0.01)
    result = model.loop_sndr(parameters, points=4096, settle=100, noise=False)
    free = model.loop_sndr(model.ideal_parameters(26.5e-9), points=4096, settle=100, noise=False)
    assert result.clipped > 0 and any("range" in note for note in result.notes)
    assert result.sndr_db < free.sndr_db - 10


def test_from_figures_round_trip_and_bad_parameters():
    figures = model.ideal_parameters(20e-9).figures()
    figures["ota1_gain"] = figures["ota2_gain"] = 50.0
    figures["ota_range_v"] = 0.2
    assert model.Parameters.from_figures(figures).figures() == figures
    for name, value in (("rc_scale", None), ("dac2_n_rise_ns", "fast"), ("int2_lag_ns", float("nan"))):
        broken = dict(figures)
        if value is None:
            del broken[name]
        else:
            broken[name] = value
        with pytest.raises(model.ModelError, match=name):
            model.Parameters.from_figures(broken)


@pytest.mark.parametrize("value", [0.5, -0.3])
def test_dc_reading_through_the_sinc2_window(value):
    reading, result = model.dc_reading(model.ideal_parameters(12e-9), value, design=_plain())
    assert reading == pytest.approx(value, abs=0.01)
    assert result.bits.size == 1 + 20 + 180
