"""Phase margins and in-place gains of both integrators from the double injection."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stedra.loop import LoopError, loop_gain, low_frequency_gain_db, phase_margin  # noqa: E402
from stedra.waveform import column, read_table  # noqa: E402

# About 0.1 mV at the CM integrator's input (near 9 uS in weak inversion), a tenth of its offset.
NULL_CURRENT = 1e-9


def check_null(folder):
    """Each trim gate must be held where its CM integrator delivers no current."""
    table = read_table(Path(folder) / "stability_null.txt")
    for stage in (1, 2):
        current = column(table, f"i(vtrim{stage})")
        if current.size != 1:
            raise LoopError(f"stability_null.txt: {current.size} rows, expected one")
        if not abs(current[0]) <= NULL_CURRENT:
            voltage = column(table, f"v(trim{stage})")[0]
            raise LoopError(f"trim gate {stage} held at {voltage:.3f} V with {current[0] * 1e9:.2f} nA"
                            " from its CM integrator: the null search failed")


def differential(table, stage, node):
    return column(table, node.format(stage=stage, side="p")) - column(table, node.format(stage=stage, side="n"))


def differential_loop(folder, stage):
    voltage = read_table(Path(folder) / f"stability_{stage}_dm_v.txt")
    current = read_table(Path(folder) / f"stability_{stage}_dm_i.txt")
    frequency = np.real(column(voltage, "frequency"))

    forward = differential(voltage, stage, "v(g{stage}{side})")
    tv = -differential(voltage, stage, "v(s{stage}{side})") / forward

    # i(vz) flows from the OTA input to the summing node, so the OTA side takes -i(vz).
    # The N side is injected at 180 degrees.
    into_forward = {side: -column(current, f"i(vz{stage}{side})") for side in "pn"}
    into_return = {"p": 1.0 - into_forward["p"], "n": -1.0 - into_forward["n"]}
    ti = (into_return["p"] - into_return["n"]) / (into_forward["p"] - into_forward["n"])

    margin, crossing = phase_margin(frequency, loop_gain(tv, ti))
    gain = differential(voltage, stage, "v(x{stage}{side})") / forward
    return margin, crossing, gain


def common_mode_loop(folder, stage):
    voltage = read_table(Path(folder) / f"stability_{stage}_cm_v.txt")
    current = read_table(Path(folder) / f"stability_{stage}_cm_i.txt")
    frequency = np.real(column(voltage, "frequency"))

    tv = -column(voltage, f"v(c{stage}s)") / column(voltage, f"v(c{stage}g)")
    into_forward = -column(current, f"i(vzc{stage})")
    ti = (1.0 - into_forward) / into_forward
    return phase_margin(frequency, loop_gain(tv, ti))


def main(folder):
    check_null(folder)
    for stage in (1, 2):
        margin, crossing, gain = differential_loop(folder, stage)
        print(f"int{stage}_dm_pm_deg = {margin:.2f}")
        print(f"int{stage}_dm_crossing_mhz = {crossing / 1e6:.3f}")
        print(f"int{stage}_gain_db = {low_frequency_gain_db(gain):.2f}")
        margin, crossing = common_mode_loop(folder, stage)
        print(f"int{stage}_cm_pm_deg = {margin:.2f}")
        print(f"int{stage}_cm_crossing_mhz = {crossing / 1e6:.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
