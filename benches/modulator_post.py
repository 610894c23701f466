"""Sinc2 reading, active power and integrator peaks of the modulator bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stedra.measure import average, bits_after_release, peak_deviation, sinc2_estimate  # noqa: E402
from stedra.waveform import column, read_table  # noqa: E402

SETTLE = 20
WINDOW = 180


def main(folder):
    table = read_table(Path(folder) / "modulator.txt")
    time = column(table, "time")
    bits, edges = bits_after_release(time, column(table, "v(clk)"), column(table, "v(xdut.int_run)"),
                                     column(table, "v(dout)"), SETTLE + WINDOW)
    start, stop = edges[SETTLE], edges[SETTLE + WINDOW]

    power = average(time, column(table, "pmacro"), start, stop)
    vcm = column(table, "v(vcm)")
    peaks = {}
    for stage in (1, 2):
        peaks[stage] = max(
            peak_deviation(time, column(table, f"v(xdut.x{stage}{side})") - vcm, 0.0, start, stop)
            for side in "pn")

    print(f"dc_fs = {sinc2_estimate(bits, SETTLE, WINDOW):.5f}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"int1_peak_v = {peaks[1]:.4f}")
    print(f"int2_peak_v = {peaks[2]:.4f}")
    print(f"ones_share = {bits[SETTLE:].mean():.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
