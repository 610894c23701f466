"""SNDR, in-band harmonics and noise floor of the spectrum bench's bitstream."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stedra.measure import MeasureError, bits_after_release, peak_deviation  # noqa: E402
from stedra.spectrum import analyze  # noqa: E402
from stedra.waveform import column, read_table  # noqa: E402


def record_setting(name):
    """A whole-number bench parameter, from the environment that signoff sets for the post."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    value = float(text)
    if value != int(value) or value < 1:
        raise MeasureError(f"{name} must be a positive whole number, not {text}")
    return int(value)


def main(folder):
    folder = Path(folder)
    clocks, signal_bin, settle = (record_setting(name) for name in ("clocks", "bin", "settle"))

    table = read_table(folder / "spectrum.txt")
    time = column(table, "time")
    bits, edges = bits_after_release(time, column(table, "v(clk)"), column(table, "v(xdut.int_run)"),
                                     column(table, "v(dout)"), settle + clocks)
    bits = bits[settle:]
    start, stop = edges[settle], edges[settle + clocks]
    result = analyze(2.0 * bits - 1.0, signal_bin)
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"signal_dbfs = {result.signal_dbfs:.2f}")
    print(f"floor_dbfs = {result.floor_dbfs:.2f}")
    for order, level in result.harmonics_dbc.items():
        print(f"hd{order}_dbc = {level:.2f}")
    print(f"ones_share = {bits.mean():.4f}")
    for stage in (1, 2):
        differential = column(table, f"v(xdut.x{stage}p)") - column(table, f"v(xdut.x{stage}n)")
        print(f"int{stage}_peak_v = {peak_deviation(time, differential / 2, 0.0, start, stop):.4f}")
    np.savetxt(folder / "bits.txt", bits, fmt="%d")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
