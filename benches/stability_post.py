"""Phase margins and in-place gains of both integrators from the double injection."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stedra.loop import loop_gain, low_frequency_gain_db, phase_margin  # noqa: E402
from stedra.waveform import column, read_table  # noqa: E402

SIGN = {"dm": -1.0, "cm": 1.0}
PHASE = {"dm": 180, "cm": 0}


def pair(table, stage, node, mode):
    positive = column(table, node.format(stage=stage, side="p"))
    negative = column(table, node.format(stage=stage, side="n"))
    return positive + SIGN[mode] * negative


def measure(folder, stage, mode):
    voltage = read_table(Path(folder) / f"stability_{stage}_{PHASE[mode]}_v.txt")
    current = read_table(Path(folder) / f"stability_{stage}_{PHASE[mode]}_i.txt")
    frequency = np.real(column(voltage, "frequency"))

    forward = pair(voltage, stage, "v(g{stage}{side})", mode)
    returned = pair(voltage, stage, "v(s{stage}{side})", mode)
    tv = -returned / forward

    # i(vz) flows from the OTA input to the summing node, so the OTA side takes -i(vz)
    injected = {"p": 1.0, "n": SIGN[mode]}
    into_forward = {side: -column(current, f"i(vz{stage}{side})") for side in "pn"}
    into_return = {side: injected[side] - into_forward[side] for side in "pn"}
    ti = (into_return["p"] + SIGN[mode] * into_return["n"]) / (
        into_forward["p"] + SIGN[mode] * into_forward["n"])

    margin, crossing = phase_margin(frequency, loop_gain(tv, ti))
    gain = pair(voltage, stage, "v(x{stage}{side})", mode) / forward
    return margin, crossing, gain


def main(folder):
    for stage in (1, 2):
        for mode in ("dm", "cm"):
            margin, crossing, gain = measure(folder, stage, mode)
            print(f"int{stage}_{mode}_pm_deg = {margin:.2f}")
            print(f"int{stage}_{mode}_crossing_mhz = {crossing / 1e6:.3f}")
            if mode == "dm":
                print(f"int{stage}_gain_db = {low_frequency_gain_db(gain):.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
