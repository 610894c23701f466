import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import stability_post  # noqa: E402
from stedra.loop import LoopError, phase_margin  # noqa: E402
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


def _bench_files(folder, stages=(1,), **network):
    a, z_in, r_out, r_load, truth = _network(**network)
    for kind, series, shunt in (("v", 1.0, 0.0), ("i", 0.0, 1.0)):
        g, s, current, out = _solve(a, z_in, r_out, r_load, series, shunt)
        for n in stages:
            _write(folder / f"stability_{n}_cm_{kind}.txt",
                   {f"v(c{n}g)": g, f"v(c{n}s)": s, f"i(vzc{n})": current})
            # a symmetric differential half circuit: the N side carries the negated waveforms
            _write(folder / f"stability_{n}_dm_{kind}.txt", {
                f"v(g{n}p)": g, f"v(g{n}n)": -g, f"v(s{n}p)": s, f"v(s{n}n)": -s, f"v(x{n}p)": out,
                f"v(x{n}n)": -out, f"i(vz{n}p)": current, f"i(vz{n}n)": -current})
    return truth


def _null_file(folder, first=5e-11, second=-5e-11):
    (folder / "stability_null.txt").write_text(
        " v-sweep v(trim1) v(trim2) i(vtrim1) i(vtrim2)\n"
        f" 0.684 0.684 0.6839 {first:.6e} {second:.6e}\n")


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


def test_positive_feedback_gives_a_failing_margin(tmp_path):
    # the same network with the amplifier's sign flipped: 26.95 degrees less 180
    truth = _bench_files(tmp_path, gain=-1000.0)
    margin, crossing = stability_post.common_mode_loop(tmp_path, 1)
    assert margin == pytest.approx(-153.05, abs=0.5)
    assert margin == pytest.approx(phase_margin(FREQUENCY, truth)[0], abs=0.5)
    assert crossing == pytest.approx(4.85e6, rel=0.02)


def test_main_prints_both_signs_of_common_mode_loop(tmp_path, capsys):
    _bench_files(tmp_path, stages=(1, 2))
    _null_file(tmp_path)
    stability_post.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["int1_cm_pm_deg"]) == pytest.approx(26.95, abs=0.5)
    _bench_files(tmp_path, stages=(1, 2), gain=-1000.0)
    stability_post.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["int2_cm_pm_deg"]) == pytest.approx(-153.05, abs=0.5)


def test_null_check_bound_in_either_stage(tmp_path):
    _null_file(tmp_path, 0.7e-9, -0.7e-9)
    stability_post.check_null(tmp_path)
    for first, second in ((1.4e-9, 5e-11), (5e-11, -1.4e-9)):
        _null_file(tmp_path, first, second)
        with pytest.raises(LoopError):
            stability_post.check_null(tmp_path)


def test_main_fails_before_printing_when_the_null_was_not_held(tmp_path, capsys):
    _bench_files(tmp_path, stages=(1, 2))
    _null_file(tmp_path, 3e-8, 0.0)
    with pytest.raises(LoopError):
        stability_post.main(tmp_path)
    assert capsys.readouterr().out == ""


def test_missing_or_garbled_null_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        stability_post.check_null(tmp_path)
    path = tmp_path / "stability_null.txt"
    path.write_text(" v-sweep v(trim1) v(trim2) i(vtrim1) i(vtrim2)\n 0.684 0.684 0.684 nan 0.0\n")
    with pytest.raises(WaveformError):
        stability_post.check_null(tmp_path)
    path.write_text(" v-sweep v(trim1) v(trim2) i(vtrim1)\n 0.684 0.684 0.684 0.0\n")
    with pytest.raises(WaveformError):
        stability_post.check_null(tmp_path)
    path.write_text(" v-sweep v(trim1) v(trim2) i(vtrim1) i(vtrim2)\n"
                    " 0.68 0.68 0.68 0.0 0.0\n 0.69 0.69 0.69 0.0 0.0\n")
    with pytest.raises(LoopError):
        stability_post.check_null(tmp_path)
