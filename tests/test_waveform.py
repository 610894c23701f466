import numpy as np
import pytest

from stedra.waveform import WaveformError, column, read_table


def test_reads_real_and_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(b) v(b) i(v1)\n 1.0e3 0.5 -0.25 2.0\n 2.0e3 0.25 -0.5 3.0\n")
    table = read_table(path)
    assert np.allclose(table["v(b)"], [0.5 - 0.25j, 0.25 - 0.5j])
    assert np.allclose(column(table, "i(v1)"), [2.0, 3.0])


def test_reads_a_dc_sweep(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep i(v1)\n 0.5 -2.0e-9\n")
    assert np.allclose(column(read_table(path), "i(v1)"), [-2.0e-9])


def test_missing_file_vector_or_garbled_line_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1.0 oops\n")
    with pytest.raises(WaveformError):
        read_table(path)
    path.write_text(" time v(a)\n 0.0 1.0 2.0\n")
    with pytest.raises(WaveformError):
        read_table(path)
    path.write_text(" time v(a)\n 0.0 1.0\n")
    with pytest.raises(WaveformError):
        column(read_table(path), "v(b)")
