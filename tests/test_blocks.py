import numpy as np
import pytest

from stedra import blocks


def _sweep(positive_knee, negative_knee, gain=50.0):
    """Output against input for an OTA whose gain halves at the given outputs a side.

    out = 2 k tanh(g x / 2 k) a way has gain g / cosh^2, which halves where tanh^2 = 1/2."""
    summing = np.linspace(-0.03, 0.03, 6001)
    knee = np.where(summing > 0, positive_knee, negative_knee)
    scale = 2 * knee / np.tanh(np.arccosh(np.sqrt(2)))  # differential output at the knee is 2 knee
    return scale * np.tanh(gain * summing / scale), summing


@pytest.mark.parametrize("positive, negative", [(0.12, 0.2), (0.2, 0.12)])
def test_output_range_takes_the_smaller_side(positive, negative):
    output, summing = _sweep(positive, negative)
    assert blocks.output_range(output, summing) == pytest.approx(0.12, rel=0.01)


def test_output_range_of_an_inverted_sweep():
    output, summing = _sweep(0.15, 0.15)
    assert blocks.output_range(output[::-1], summing[::-1]) == pytest.approx(0.15, rel=0.01)


def test_output_range_fails_on_short_or_broken_sweeps():
    output, summing = _sweep(0.15, 0.15)
    with pytest.raises(blocks.BlockError):
        blocks.output_range(output[2990:3010], summing[2990:3010])  # never falls
    with pytest.raises(blocks.BlockError):
        blocks.output_range(output, summing[:-1])
    broken = output.copy()
    broken[10] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.output_range(broken, summing)
    with pytest.raises(blocks.BlockError):
        blocks.output_range(-output, summing)  # negative gain at the centre


def test_printed_reads_echo_and_measure_lines():
    log = "Doing analysis\ntrip_mv = -0.05\ntc3                 =  3.008100e-07\nrow x, met\nbad = 1.2.3\n"
    assert blocks.printed(log) == {"trip_mv": -0.05, "tc3": 3.0081e-07}
    assert blocks.need(blocks.printed(log), "tc3") == [3.0081e-07]
    with pytest.raises(blocks.BlockError, match="bad"):
        blocks.need(blocks.printed(log), "bad")


def test_compose_puts_header_and_cells_first(tmp_path):
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("Title line\n.include benches/fixtures.spice\n.include /abs/kept.spice\nv1 a 0 1\n.end\n")
    text = blocks.compose("benches/bench.sp", "/h/header.spice", "/h/cells.spice", root=tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["Title line", ".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {tmp_path}/benches/fixtures.spice" in lines
    assert ".include /abs/kept.spice" in lines
    with pytest.raises(blocks.BlockError):
        blocks.compose("benches/none.sp", "h", "c", root=tmp_path)


def test_environment_needs_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(blocks.BlockError, match="SIGNOFF_HEADER"):
        blocks.environment()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(blocks.BlockError, match="no such file"):
        blocks.environment()
