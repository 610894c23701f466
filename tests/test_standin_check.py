import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import standin_check  # noqa: E402
from stedra.measure import MeasureError  # noqa: E402

PERIOD = 100e-9
TIME = np.arange(0, 40 * PERIOD, 0.05e-9)
RUN = 15.003 * PERIOD


def _step(at, rising=True):
    ramp = np.clip((TIME - at) / 0.2e-9, 0, 1) * 1.8
    return ramp if rising else 1.8 - ramp


def _record(decisions, enable_shift=0.0, edge_shift=0.0, output_shift=0.0):
    table = {"time": TIME, "v(clk)": ((TIME % PERIOD) < PERIOD / 2) * 1.8}
    for name, at in zip(standin_check.ENABLES, (6, 11, 15, 15, 19)):
        table[name] = _step(at * PERIOD + 0.3e-9 + enable_shift)
    for name, at in zip(standin_check.COMPLEMENTS, (6, 11, 15, 15)):
        table[name] = _step(at * PERIOD + 0.3e-9 + enable_shift, rising=False)
    # DAC1's N node and DAC2's N node high for a decision of 1, crossing 12 ns after each edge
    level = np.zeros(TIME.size)
    for clock, decision in enumerate(decisions):
        level = np.where(TIME >= (16 + clock) * PERIOD + 12e-9 + edge_shift, decision, level)
    for name, sign in zip(standin_check.DAC_NODES, (-1, 1, -1, 1)):
        table[name] = 0.55 + sign * 0.3 * level
    for stage in ("x1", "x2"):
        table[f"v(xdut.{stage}p)"] = 0.55 + 1e-3 * TIME / PERIOD + output_shift / 2
        table[f"v(xdut.{stage}n)"] = 0.55 - output_shift / 2
    return table


DECISIONS = [1, -1, -1, 1, 1, -1, 1, -1, 1, 1, -1, -1, 1, -1, 1, -1, 1, 1, -1, 1, -1, 1, -1]


def test_equal_records_agree_in_every_clock():
    enable, edge, output, alike, count = standin_check.compare(_record(DECISIONS), _record(DECISIONS))
    assert (enable, edge, output) == (0.0, 0.0, 0.0)
    assert alike == count == 23


@pytest.mark.parametrize("order", [0, 1])
def test_known_skews_either_way(order):
    records = [_record(DECISIONS), _record(DECISIONS, enable_shift=0.5e-9, edge_shift=0.05e-9, output_shift=2e-3)]
    if order:
        records.reverse()
    enable, edge, output, alike, count = standin_check.compare(*records)
    assert enable == pytest.approx(0.5e-9, abs=0.02e-9)
    assert edge == pytest.approx(0.05e-9, abs=0.005e-9)
    assert output == pytest.approx(2e-3, rel=0.01)


def test_records_part_at_the_first_other_decision():
    other = list(DECISIONS)
    other[9] = -other[9]
    _, _, _, alike, _ = standin_check.compare(_record(DECISIONS), _record(other))
    assert alike == 9


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        standin_check.record(tmp_path)
    table = _record(DECISIONS)
    del table["v(xdut.cmp_en_n)"]
    with pytest.raises(Exception, match="missing"):
        standin_check.compare(table, _record(DECISIONS))
