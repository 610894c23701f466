import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import transfer_post  # noqa: E402
from stedra import model  # noqa: E402
from stedra.transfer import (TransferError, band_noise, ideal, inplace_gain, rc_scale, ratio,  # noqa: E402
                             separate)
from stedra.waveform import WaveformError  # noqa: E402

FREQUENCY = np.logspace(5, np.log10(2e7), 47)
S = 2j * np.pi * FREQUENCY


def _drives(h1d, h2d, h2x, h1g):
    """x1 and x2 for 1 V at DAC2 (a) and at DAC1 (b), solved from the two integrators' equations."""
    x2a = h2d / (1 - h2x * h1g)
    x1a = h1g * x2a
    x1b = h1d / (1 - h1g * h2x)
    x2b = h2x * x1b
    return x1a, x2a, x1b, x2b


def _truth():
    return (-3e5 / S, -4e5 / S * (1 + 1e-8 * S), 2e6 / S * (1 + 2e-8 * S), -1e3 / S)


def test_separate_recovers_each_integrator():
    truth = _truth()
    for got, want in zip(separate(*_drives(*truth)), truth[:3]):
        assert np.allclose(got, want, rtol=1e-9)


def test_separate_with_the_drives_swapped_gives_other_transfers():
    x1a, x2a, x1b, x2b = _drives(*_truth())
    h1d, h2d, h2x = separate(x1b, x2b, x1a, x2a)
    assert not np.allclose(h2d, _truth()[1], rtol=0.1)


@pytest.mark.parametrize("gain, delay", [(0.73, 20e-9), (1.1, -5e-9), (0.5, 0.0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_known_gain_and_delay(gain, delay, sign):
    reference = 1 / S
    measured = sign * gain * reference * np.exp(-S * delay)
    result = ratio(FREQUENCY, measured, reference)
    assert result.gain == pytest.approx(gain, rel=1e-3)
    assert result.delay == pytest.approx(delay, abs=0.05e-9)


def test_ratio_refuses_an_undecided_sign():
    with pytest.raises(TransferError):
        ratio(FREQUENCY, 1j / S, 1 / S)


def test_rc_scale_known_answer():
    resistance, capacitance = 243e3, 7.0e-12
    scale = rc_scale(FREQUENCY, np.full(FREQUENCY.size, 1 / resistance), S * capacitance)
    assert scale == pytest.approx(243e3 / 200e3 * 7.0 / 6.3, rel=1e-6)
    with pytest.raises(TransferError):
        rc_scale(FREQUENCY, np.full(FREQUENCY.size, 1 / 2e6), S * capacitance)


def test_ideal_matches_the_loop_coefficients():
    design = model.Design()
    h1d, h2d, h2x = ideal(design, 1.0, FREQUENCY)
    loop = design.loop()
    index = np.argmin(abs(FREQUENCY - 1e6))
    # a1 per period: |H1d| = a1 / (2 pi f T), 0.126 near 1 MHz
    assert abs(h1d[index]) == pytest.approx(loop.a1 / (2 * np.pi * FREQUENCY[index] * model.PERIOD), rel=1e-9)
    # DAC2 against x1 into integrator 2 is -b2 / a2 = -r a1 at every frequency
    assert np.allclose(h2d / h2x, -design.ratio * loop.a1)
    # a slower corner's RC product lowers every transfer
    assert abs(ideal(design, 1.2, FREQUENCY)[1][index]) < abs(h2d[index])


def _write(folder, name, columns, frequency=FREQUENCY):
    header = "frequency " + " ".join(f"{n} {n}" for n in columns)
    rows = []
    for k, f in enumerate(frequency):
        fields = [f"{f:.10e}"]
        for values in columns.values():
            fields += [f"{values[k].real:.10e}", f"{values[k].imag:.10e}"]
        rows.append(" ".join(fields))
    (folder / name).write_text(header + "\n" + "\n".join(rows) + "\n")


NOISE_FREQUENCY = np.logspace(2, 5, 61)


def _bench_files(folder, gain2=0.7, delay2=20e-9, resonator=0.9, ota1=40.0, ota2=55.0, density=20e-9):
    design = model.Design()
    h1d, h2d, h2x = ideal(design, 1.0, FREQUENCY)
    lag = gain2 * np.exp(-S * delay2)
    h1g = -resonator * design.loop().g / (S * model.PERIOD)
    x1a, x2a, x1b, x2b = _drives(h1d, h2d * lag, h2x * lag, h1g)
    common = {"i(vrt)": np.full(FREQUENCY.size, 1 / 200e3, dtype=complex), "i(vct)": S * 6.3e-12}
    _write(folder, "transfer_dac2.txt", {"v(x1p)": x1a / 2, "v(x1n)": -x1a / 2, "v(x2p)": x2a / 2,
                                         "v(x2n)": -x2a / 2, "v(xloop.s1p)": x1a / 100, "v(xloop.s1n)": -x1a / 100,
                                         "v(xloop.s2p)": x2a / ota2 / 2, "v(xloop.s2n)": -x2a / ota2 / 2,
                                         **common})
    _write(folder, "transfer_dac1.txt", {"v(x1p)": x1b / 2, "v(x1n)": -x1b / 2, "v(x2p)": x2b / 2,
                                         "v(x2n)": -x2b / 2, "v(xloop.s1p)": x1b / ota1 / 2,
                                         "v(xloop.s1n)": -x1b / ota1 / 2, "v(xloop.s2p)": x2b / 100,
                                         "v(xloop.s2n)": -x2b / 100})
    rows = [f"{f:.10e} {density:.10e}" for f in NOISE_FREQUENCY]
    (folder / "transfer_noise.txt").write_text("frequency inoise_spectrum\n" + "\n".join(rows) + "\n")


def test_post_known_answer(tmp_path, capsys):
    _bench_files(tmp_path)
    transfer_post.main(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["rc_scale"]) == pytest.approx(1.0, abs=1e-3)
    assert float(lines["int1_dac1_gain"]) == pytest.approx(1.0, abs=1e-3)
    assert float(lines["int2_dac2_gain"]) == pytest.approx(0.7, abs=1e-3)
    assert float(lines["int2_dac2_delay_ns"]) == pytest.approx(20.0, abs=0.05)
    assert float(lines["int2_x1_delay_ns"]) == pytest.approx(20.0, abs=0.05)
    assert float(lines["resonator_gain"]) == pytest.approx(0.9, abs=1e-3)
    assert float(lines["ota1_inplace_gain"]) == pytest.approx(40.0, rel=1e-4)
    assert float(lines["ota2_inplace_gain"]) == pytest.approx(55.0, rel=1e-4)
    assert float(lines["noise_uv_rms"]) == pytest.approx(20e-3 * np.sqrt(78.125e3 - 100), rel=1e-4)
    assert float(lines["noise_nv_rthz"]) == pytest.approx(20.0, rel=1e-4)


def test_post_tells_the_two_otas_apart(tmp_path, capsys):
    _bench_files(tmp_path, ota1=60.0, ota2=30.0)
    transfer_post.main(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ota1_inplace_gain"]) == pytest.approx(60.0, rel=1e-4)
    assert float(lines["ota2_inplace_gain"]) == pytest.approx(30.0, rel=1e-4)


def test_band_noise_of_a_flicker_density():
    # S(f) = K / f in V^2/Hz integrates to K ln(f2 / f1)
    frequency = np.logspace(2, np.log10(78.125e3), 2001)
    density = np.sqrt(1e-12 / frequency)
    assert band_noise(frequency, density) == pytest.approx(np.sqrt(1e-12 * np.log(781.25)), rel=1e-4)


def test_band_noise_refuses_a_short_sweep_and_bad_values():
    frequency = np.logspace(2, 4, 20)
    with pytest.raises(TransferError):
        band_noise(frequency, np.full(20, 1e-8))
    frequency = np.logspace(2, 5, 20)
    with pytest.raises(TransferError):
        band_noise(frequency, np.full(20, np.nan))
    with pytest.raises(TransferError):
        band_noise(frequency, np.full(19, 1e-8))


def test_inplace_gain_refuses_a_still_summing_node():
    with pytest.raises(TransferError):
        inplace_gain(FREQUENCY, np.ones(FREQUENCY.size), np.zeros(FREQUENCY.size))


def test_post_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveformError):
        transfer_post.main(tmp_path)
    _bench_files(tmp_path)
    path = tmp_path / "transfer_dac1.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        transfer_post.main(tmp_path)
    (tmp_path / "transfer_noise.txt").unlink()
    _bench_files(tmp_path)
    (tmp_path / "transfer_noise.txt").unlink()
    with pytest.raises(WaveformError):
        transfer_post.main(tmp_path)


@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_of_a_lossy_integrator_takes_its_sign_above_the_pole(sign):
    # a pole at 50 kHz leaves 10 kHz near 80 degrees off the ideal integrator
    frequency = np.logspace(4, np.log10(2e7), 67)
    s = 2j * np.pi * frequency
    measured = sign * 7.0 / (s + 2 * np.pi * 50e3) * np.exp(-s * 10e-9)
    result = ratio(frequency, measured, 1 / s)
    assert result.gain == pytest.approx(7.0, rel=0.01)
    assert result.delay == pytest.approx(10e-9, abs=0.5e-9)
