import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import stability_post  # noqa: E402
from stedra.loop import phase_margin  # noqa: E402
from stedra.waveform import WaveformError, read_table  # noqa: E402

FREQUENCY = np.logspace(2, 9, 1401)


def _network(gain=1000.0, pole_1=1e4, pole_2=20e6, r_out=50e3, r_in=1e6, c_in=1e-12, r_load=200e3):
    """Amplifier -A(s) with output resistance, driving a loaded node that returns to its input."""
    s = 2j * np.pi * FREQUENCY
    a = gain / ((1 + s / (2 * np.pi * pole_1)) * (1 + s / (2 * np.pi * pole_2)))
    z_in = r_in / (1 + s * r_in * c_in)
    z_parallel = 1 / (1 / z_in + 1 / r_load)
    truth = a * z_parallel / (r_out + z_parallel)
    return a, z_in, r_out, r_load, truth


def _solve(a, z_in, r_out, r_load, series, shunt):
    """Node voltages and the series-source current for one injection."""
    # unknowns v(g), v(s), i(vz); i(vz) flows from g through the source to s
    results = []
    for k in range(FREQUENCY.size):
        matrix = np.array([
            [1, -1, 0],
            [1 / z_in[k], 0, 1],
            [-a[k] / r_out, -1 / r_out - 1 / r_load, 1],
        ], dtype=complex)
        rhs = np.array([series, 0, -shunt], dtype=complex)
        results.append(np.linalg.solve(matrix, rhs))
    results = np.array(results)
    g, s, current = results.T
    return g, s, current, -a * g


def _write(path, columns):
    names = ["frequency"] + list(columns)
    header = " ".join(f"{name} {name}" for name in names)
    data = [FREQUENCY, *columns.values()]
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for k in range(FREQUENCY.size):
            handle.write(" ".join(f"{np.real(v[k]):.12e} {np.imag(v[k]):.12e}" for v in data) + "\n")


def _bench_files(folder, **network):
    a, z_in, r_out, r_load, truth = _network(**network)
    for kind, series, shunt in (("v", 1.0, 0.0), ("i", 0.0, 1.0)):
        g, s, current, out = _solve(a, z_in, r_out, r_load, series, shunt)
        _write(folder / f"stability_1_cm_{kind}.txt", {"v(c1g)": g, "v(c1s)": s, "i(vzc1)": current})
        # a symmetric differential half circuit: the N side carries the negated waveforms
        _write(folder / f"stability_1_dm_{kind}.txt", {
            "v(g1p)": g, "v(g1n)": -g, "v(s1p)": s, "v(s1n)": -s, "v(x1p)": out, "v(x1n)": -out,
            "i(vz1p)": current, "i(vz1n)": -current})
    return truth


def test_common_mode_loop_matches_the_loaded_return_ratio(tmp_path):
    truth = _bench_files(tmp_path)
    expected, crossing = phase_margin(FREQUENCY, truth)
    margin, measured = stability_post.common_mode_loop(tmp_path, 1)
    assert margin == pytest.approx(expected, abs=0.5)
    assert measured == pytest.approx(crossing, rel=0.02)


def test_differential_loop_matches_and_reports_gain(tmp_path):
    truth = _bench_files(tmp_path, r_out=100e3, pole_2=8e6)
    expected, _ = phase_margin(FREQUENCY, truth)
    margin, _, gain = stability_post.differential_loop(tmp_path, 1)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 20 * np.log10(abs(gain[0])) == pytest.approx(60.0, abs=0.1)


def test_voltage_ratio_alone_would_be_wrong(tmp_path):
    # heavy loading makes Tv differ from the loop gain, so the current injection must count
    truth = _bench_files(tmp_path, r_out=500e3, r_load=100e3)
    expected, _ = phase_margin(FREQUENCY, truth)
    margin, _ = stability_post.common_mode_loop(tmp_path, 1)
    assert margin == pytest.approx(expected, abs=0.5)
    voltage = read_table(tmp_path / "stability_1_cm_v.txt")
    tv = -voltage["v(c1s)"] / voltage["v(c1g)"]
    tv_margin, _ = phase_margin(FREQUENCY, tv)
    assert abs(tv_margin - expected) > 2


def test_missing_injection_file_fails(tmp_path):
    _bench_files(tmp_path)
    (tmp_path / "stability_1_cm_i.txt").unlink()
    with pytest.raises(WaveformError):
        stability_post.common_mode_loop(tmp_path, 1)
