"""Each integrator's gain and delay in place against the ideal integrator, from the transfer bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stedra import model  # noqa: E402
from stedra.transfer import ideal, ratio, rc_scale, separate  # noqa: E402
from stedra.waveform import column, read_table  # noqa: E402


def differential(table, node):
    return column(table, f"v({node}p)") - column(table, f"v({node}n)")


def main(folder):
    dac2 = read_table(Path(folder) / "transfer_dac2.txt")
    dac1 = read_table(Path(folder) / "transfer_dac1.txt")
    frequency = np.real(column(dac2, "frequency"))
    if not np.array_equal(frequency, np.real(column(dac1, "frequency"))):
        raise ValueError("the two sweeps have different frequencies")
    scale = rc_scale(frequency, column(dac2, "i(vrt)"), column(dac2, "i(vct)"))
    measured = separate(differential(dac2, "x1"), differential(dac2, "x2"),
                        differential(dac1, "x1"), differential(dac1, "x2"))
    reference = ideal(model.Design(), scale, frequency)
    print(f"rc_scale = {scale:.4f}")
    for name, h, h_ideal in zip(("int1_dac1", "int2_dac2", "int2_x1"), measured, reference):
        result = ratio(frequency, h, h_ideal)
        print(f"{name}_gain = {result.gain:.4f}")
        print(f"{name}_delay_ns = {result.delay * 1e9:.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
