"""Wake-up time of the whole macro from the PD falling edge."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stedra.measure import average, peak_deviation, wakeup_time  # noqa: E402
from stedra.waveform import column, read_table  # noqa: E402

TOLERANCE = 0.010


def main(folder):
    table = read_table(Path(folder) / "wakeup.txt")
    time = column(table, "time")
    pd = column(table, "v(pd)")
    vcm = column(table, "v(vcm)")
    deviations = [0.5 * (column(table, f"v(xdut.x{stage}p)") + column(table, f"v(xdut.x{stage}n)")) - vcm
                  for stage in (1, 2)]
    # The peak over the last microsecond holds the DAC and comparator switching spikes.
    for stage, deviation in zip((1, 2), deviations):
        final = average(time, deviation, time[-1] - 0.2e-6, time[-1])
        peak = peak_deviation(time, deviation, 0.0, time[-1] - 1e-6, time[-1])
        print(f"int{stage}_cm_final_mv = {final * 1e3:.2f}")
        print(f"int{stage}_cm_peak_mv = {peak * 1e3:.2f}")
    wakeup = wakeup_time(time, pd, column(table, "v(ready)"), deviations, 0.5 * pd.max(), TOLERANCE)
    print(f"wakeup_us = {wakeup * 1e6:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
