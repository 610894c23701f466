"""Short records of the macro with the sequencer's cells and with the stand-in, compared.

The stand-in's enables must switch within ENABLE_NS of the cells', and up to the first decision
that differs, every DAC node must cross mid-scale within DAC_EDGE_NS and both integrators'
outputs must agree within OUTPUT_MV at each clock edge.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stedra import agreement  # noqa: E402
from stedra.measure import MeasureError, crossings, first_crossing, sample  # noqa: E402
from stedra.waveform import WaveformError, column, read_table  # noqa: E402

ENABLE_NS = 1.0
DAC_EDGE_NS = 0.1
OUTPUT_MV = 1.0
PERIOD = 100e-9
ENABLES = ("v(xdut.bias_en)", "v(xdut.cm_en)", "v(xdut.int_run)", "v(xdut.cmp_en)", "v(ready)")
COMPLEMENTS = ("v(xdut.bias_en_n)", "v(xdut.cm_en_n)", "v(xdut.int_run_n)", "v(xdut.cmp_en_n)")
DAC_NODES = ("v(xdut.d1p)", "v(xdut.d1n)", "v(xdut.d2p)", "v(xdut.d2n)")
MID_SCALE = 0.55  # V, between the bench's references


def record(folder):
    """The detail table of the one run under a signoff sim folder."""
    found = sorted(Path(folder).glob("spec/*/*/detail.txt"))
    if len(found) != 1:
        raise MeasureError(f"expected one detail.txt under {folder}, found {len(found)}")
    return read_table(found[0])


def enable_times(table):
    """Each enable's rising and each complement's falling crossing of half DVDD."""
    logic = 0.5 * float(np.max(column(table, "v(clk)")))
    time = column(table, "time")
    return np.array([first_crossing(time, column(table, name), logic, "rise") for name in ENABLES]
                    + [first_crossing(time, column(table, name), logic, "fall") for name in COMPLEMENTS])


def clock_edges(table, release):
    time = column(table, "time")
    logic = 0.5 * float(np.max(column(table, "v(clk)")))
    edges = crossings(time, column(table, "v(clk)"), logic, "rise")
    return edges[(edges > release) & (edges + PERIOD < time[-1])]


def release_time(table):
    logic = 0.5 * float(np.max(column(table, "v(clk)")))
    return first_crossing(column(table, "time"), column(table, "v(xdut.int_run)"), logic, "rise")


def dac_crossings(table, start):
    """Each DAC node's first mid-scale crossing in the period from start, or nan where it holds."""
    time = column(table, "time")
    found = []
    for name in DAC_NODES:
        times = np.concatenate([crossings(time, column(table, name), MID_SCALE, kind) for kind in ("rise", "fall")])
        times = times[(times > start) & (times < start + PERIOD)]
        found.append(times.min() if times.size else np.nan)
    return np.array(found)


def compare(cells, standin):
    """Largest enable skew, DAC edge skew and output difference, and the clocks compared."""
    enable_skew = float(np.max(np.abs(enable_times(cells) - enable_times(standin))))
    # Both records count from the later of the two INT_RUN edges, on one clock.
    release = max(release_time(cells), release_time(standin))
    edges = clock_edges(cells, release)
    other = clock_edges(standin, release)
    count = min(edges.size, other.size)
    if count < 10 or np.max(np.abs(edges[:count] - other[:count])) > 0.01e-9:
        raise MeasureError("the two records' clocks do not line up after INT_RUN")
    edges = edges[:count]
    decided = [agreement.decisions(column(table, "time"), column(table, "v(xdut.d1p)"),
                                   column(table, "v(xdut.d1n)"), edges, PERIOD) for table in (cells, standin)]
    differ = np.flatnonzero(decided[0] != decided[1])
    alike = int(differ[0]) if differ.size else count

    edge_skew = 0.0
    output_skew = 0.0
    for index in range(alike):
        first, second = dac_crossings(cells, edges[index]), dac_crossings(standin, edges[index])
        if not np.array_equal(np.isnan(first), np.isnan(second)):
            raise MeasureError(f"a DAC node switched in one record only at clock {index}")
        moved = ~np.isnan(first)
        if np.any(moved):
            edge_skew = max(edge_skew, float(np.max(np.abs(first[moved] - second[moved]))))
        for stage in ("x1", "x2"):
            values = [sample(column(table, "time"), column(table, f"v(xdut.{stage}p)") - column(table, f"v(xdut.{stage}n)"),
                             [edges[index]])[0] for table in (cells, standin)]
            output_skew = max(output_skew, abs(values[0] - values[1]))
    return enable_skew, edge_skew, output_skew, alike, count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", type=Path, help="signoff sim folder of the record with the cells")
    parser.add_argument("standin", type=Path, help="signoff sim folder of the record with the stand-in")
    args = parser.parse_args(argv)
    try:
        enable_skew, edge_skew, output_skew, alike, count = compare(record(args.cells), record(args.standin))
    except (MeasureError, WaveformError) as error:
        sys.exit(f"standin check: {error}")
    print(f"enable_skew_ns = {enable_skew * 1e9:.3f}")
    print(f"dac_edge_skew_ns = {edge_skew * 1e9:.4f}")
    print(f"output_skew_mv = {output_skew * 1e3:.4f}")
    print(f"clocks_alike = {alike}")
    print(f"clocks_compared = {count}")
    held = enable_skew <= ENABLE_NS * 1e-9 and edge_skew <= DAC_EDGE_NS * 1e-9 and output_skew <= OUTPUT_MV * 1e-3
    print(f"standin check: {'holds' if held else 'MISSED'} (enables {ENABLE_NS} ns, DAC edges {DAC_EDGE_NS} ns, "
          f"outputs {OUTPUT_MV} mV)")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
