import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spectrum_post  # noqa: E402
from stedra import model, spectrum  # noqa: E402
from stedra.measure import MeasureError  # noqa: E402

CLOCKS = 1024
SETTLE = 8
BIN = 3
STEP = 10e-9


def _bits():
    tone = spectrum.bin_frequency(CLOCKS, BIN, model.CLOCK)
    run = model.simulate([model.Design()], [model.case("tt")], tone=tone, points=CLOCKS, settle=200)
    return (run[0][0].bits > 0).astype(int)


def _write_table(folder, bits, swing=0.04):
    """Ten points a clock: CLK high for the first half, DOUT holding each decision one clock late."""
    start = 1e-6
    count = SETTLE + bits.size + 2
    time = np.arange(0, start + count * 100e-9, STEP)
    phase = ((time - start) % 100e-9) / 100e-9
    clock = np.where((time >= start) & (phase < 0.5), 1.8, 0.0)
    run = np.where(time >= start - 50e-9, 1.8, 0.0)
    padded = np.concatenate((np.zeros(SETTLE, dtype=int), bits, [0, 0]))
    index = np.clip(np.floor((time - start - 75e-9) / 100e-9).astype(int), 0, padded.size - 1)
    dout = np.where(time >= start + 75e-9, 1.8 * padded[index], 0.0)
    x1 = 0.55 + swing * np.sin(2 * np.pi * time / 20e-6)
    columns = [time, clock, dout, run, x1, 1.1 - x1, np.full_like(time, 0.55), np.full_like(time, 0.55)]
    names = "time v(clk) v(dout) v(xdut.int_run) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)"
    np.savetxt(folder / "spectrum.txt", np.column_stack(columns), header=names, comments="", fmt="%.9e")


def _environment(monkeypatch, clocks=CLOCKS, signal_bin=BIN, settle=SETTLE):
    monkeypatch.setenv("SIGNOFF_CLOCKS", str(float(clocks)))
    monkeypatch.setenv("SIGNOFF_BIN", str(float(signal_bin)))
    monkeypatch.setenv("SIGNOFF_SETTLE", str(float(settle)))


def _figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_reads_the_bitstream_of_the_record(tmp_path, monkeypatch, capsys):
    bits = _bits()
    _write_table(tmp_path, bits)
    _environment(monkeypatch)
    spectrum_post.main(tmp_path)
    figures = _figures(capsys.readouterr().out)
    truth = spectrum.analyze(2.0 * bits - 1.0, BIN)
    assert figures["sndr_db"] == pytest.approx(truth.sndr_db, abs=0.01)
    assert figures["sndr_db"] > 60
    assert figures["int1_peak_v"] == pytest.approx(0.04, abs=1e-3)
    assert figures["int2_peak_v"] == pytest.approx(0.0, abs=1e-6)
    assert np.array_equal(np.loadtxt(tmp_path / "bits.txt").astype(int), bits)


def test_wrong_signal_bin_fails(tmp_path, monkeypatch):
    _write_table(tmp_path, _bits())
    _environment(monkeypatch, signal_bin=BIN + 2)
    with pytest.raises(spectrum.SpectrumError, match="signal bin"):
        spectrum_post.main(tmp_path)


def test_missing_setting_fails(tmp_path, monkeypatch):
    _write_table(tmp_path, _bits())
    _environment(monkeypatch)
    monkeypatch.delenv("SIGNOFF_BIN")
    with pytest.raises(MeasureError, match="SIGNOFF_BIN"):
        spectrum_post.main(tmp_path)


def test_fractional_setting_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CLOCKS", "1024.5")
    with pytest.raises(MeasureError, match="whole number"):
        spectrum_post.record_setting("clocks")


def test_short_record_fails(tmp_path, monkeypatch):
    _write_table(tmp_path, _bits()[:512])
    _environment(monkeypatch)
    with pytest.raises(MeasureError):
        spectrum_post.main(tmp_path)
