import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import transfer_post  # noqa: E402
from stedra import model  # noqa: E402
from stedra.transfer import TransferError, ideal, rc_scale, ratio, separate  # noqa: E402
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


def _write(folder, name, columns):
    header = "frequency " + " ".join(f"{n} {n}" for n in columns)
    rows = []
    for k, f in enumerate(FREQUENCY):
        fields = [f"{f:.10e}"]
        for values in columns.values():
            fields += [f"{values[k].real:.10e}", f"{values[k].imag:.10e}"]
        rows.append(" ".join(fields))
    (folder / name).write_text(header + "\n" + "\n".join(rows) + "\n")


def _bench_files(folder, gain2=0.7, delay2=20e-9):
    h1d, h2d, h2x = ideal(model.Design(), 1.0, FREQUENCY)
    lag = gain2 * np.exp(-S * delay2)
    x1a, x2a, x1b, x2b = _drives(h1d, h2d * lag, h2x * lag, -1e3 / S)
    common = {"i(vrt)": np.full(FREQUENCY.size, 1 / 200e3, dtype=complex), "i(vct)": S * 6.3e-12}
    _write(folder, "transfer_dac2.txt", {"v(x1p)": x1a / 2, "v(x1n)": -x1a / 2, "v(x2p)": x2a / 2,
                                         "v(x2n)": -x2a / 2, **common})
    _write(folder, "transfer_dac1.txt", {"v(x1p)": x1b / 2, "v(x1n)": -x1b / 2, "v(x2p)": x2b / 2,
                                         "v(x2n)": -x2b / 2})


def test_post_known_answer(tmp_path, capsys):
    _bench_files(tmp_path)
    transfer_post.main(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["rc_scale"]) == pytest.approx(1.0, abs=1e-3)
    assert float(lines["int1_dac1_gain"]) == pytest.approx(1.0, abs=1e-3)
    assert float(lines["int2_dac2_gain"]) == pytest.approx(0.7, abs=1e-3)
    assert float(lines["int2_dac2_delay_ns"]) == pytest.approx(20.0, abs=0.05)
    assert float(lines["int2_x1_delay_ns"]) == pytest.approx(20.0, abs=0.05)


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
