"""The loop model's SNDR from the block benches at this corner and sample."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stedra import blocks, model, transfer  # noqa: E402
from stedra.waveform import column, read_table  # noqa: E402

DAC_NODES = ("dac1_p", "dac1_n", "dac2_p", "dac2_n")
RECORD_START = 1.5e-6  # s, the spectrum benches' INT_RUN edge after PD falls at 333 ns
RECORD_COUNT = 20  # later records for the spread
RECORD_SPACING = 101  # clocks between their starts


def transfer_figures(folder, header, netlist):
    work, log = blocks.simulate("transfer", blocks.compose("benches/transfer.sp", header, netlist), folder)
    figures = transfer.figures(work)
    names = [f"int{stage}_{what}_mv" for stage in (1, 2) for what in ("summing", "output")]
    figures.update(zip(names, blocks.need(blocks.printed(log), *names)))
    return figures


def offsets(figures):
    """Each OTA's offset from its integrator held in reset, with its gain in place."""
    return {f"ota{stage}_offset_mv": model.ota_offset(figures[f"int{stage}_summing_mv"],
                                                      figures[f"int{stage}_output_mv"],
                                                      figures[f"ota{stage}_inplace_gain"])
            for stage in (1, 2)}


def comparator_figures(folder, header, netlist):
    """DAC edges after the comparator's own clock, each node's levels, and the comparator's trip."""
    _, log = blocks.simulate("comparator", blocks.compose("benches/comparator.sp", header, netlist), folder)
    printed = blocks.printed(log)
    tk3, tc3, tk4, tc4, trip = blocks.need(printed, "tk3", "tc3", "tk4", "tc4", "trip_mv")
    sample_delay = ((tc3 - tk3) + (tc4 - tk4)) / 2
    figures = {"comparator_trip_mv": trip, "sample_delay_ns": sample_delay * 1e9}
    for node in DAC_NODES:
        dac, side = node.split("_")
        short = f"o{dac[-1]}{side}"
        for edge in ("rise", "fall"):
            figures[f"{node}_{edge}_ns"] = blocks.need(printed, f"{node}_{edge}_ns")[0] - sample_delay * 1e9
        figures[f"{node}_high_v"], figures[f"{node}_low_v"] = blocks.need(printed, f"{short}_high", f"{short}_low")
    return figures


def range_figures(folder, header, netlist):
    work, _ = blocks.simulate("ota_range", blocks.compose("benches/ota_range.sp", header, netlist), folder)
    table = read_table(work / "ota_range.txt")
    output = column(table, "v(outp)") - column(table, "v(outn)")
    summing = column(table, "v(gp)") - column(table, "v(gn)")
    return {"ota_range_v": blocks.output_range(output, summing)}


def block_figures(folder, header, netlist):
    """Every block bench's figures that the loop model reads, under the model's names."""
    found = transfer_figures(folder, header, netlist)
    found.update(comparator_figures(folder, header, netlist))
    found.update(range_figures(folder, header, netlist))
    found.update(model_names(found))
    found.update(offsets(found))
    return found


def model_names(figures):
    """The transfer bench's figures under the names that the model reads."""
    return {
        "int1_gain": figures["int1_dac1_gain"],
        "int2_gain": figures["int2_dac2_gain"],
        "int2_lag_ns": figures["int2_dac2_delay_ns"],
        "ota1_gain": figures["ota1_inplace_gain"],
        "ota2_gain": figures["ota2_inplace_gain"],
    }


def print_parameters(parameters, out=sys.stdout):
    for name, value in parameters.figures().items():
        print(f"{name} = {value:.6g}", file=out)


def report(parameters, result, out=sys.stdout):
    print(f"sndr_db = {result.sndr_db:.3f}", file=out)
    print_parameters(parameters, out)
    print(f"int1_peak_v = {result.x1_peak:.4f}", file=out)
    print(f"int2_peak_v = {result.y2_peak:.4f}", file=out)
    print(f"clipped_clocks = {result.clipped}", file=out)
    for note in result.notes:
        print(f"note: {note}", file=out)


def main():
    folder, header, netlist = blocks.environment()
    figures = block_figures(folder, header, netlist)
    parameters = model.Parameters.from_figures(figures)
    result = model.loop_sndr(parameters, noise=True)
    report(parameters, result)
    print(f"sample_delay_ns = {figures['sample_delay_ns']:.4g}")
    print(f"noise_uv_rms = {figures['noise_uv_rms']:.4g}")
    print(f"sqnr_db = {model.loop_sndr(parameters, noise=False).sndr_db:.3f}")

    # The transistor spectrum's record, when its settings are given (--at clocks=... bin=... settle=...)
    settings = [os.environ.get(f"SIGNOFF_{name}") for name in ("CLOCKS", "BIN", "SETTLE")]
    if any(settings):
        try:
            clocks, tone_bin, settle = (int(float(value)) for value in settings)
        except (TypeError, ValueError):
            raise model.ModelError("a record needs whole numbers for clocks, bin and settle") from None
        record = model.record_sndr(parameters, clocks, tone_bin, settle, RECORD_START)
        print(f"record_sqnr_db = {record.sndr_db:.3f}")
        for note in record.notes:
            print(f"note: record: {note}")
        # One record of a 1-bit loop moves by dB with any small change, so the same record taken
        # later in the run shows its spread.
        others = [model.record_sndr(parameters, clocks, tone_bin, settle + RECORD_SPACING * (index + 1),
                                    RECORD_START).sndr_db for index in range(RECORD_COUNT)]
        print(f"record_sqnr_low_db = {min(others):.3f}")
        print(f"record_sqnr_median_db = {float(np.median(others)):.3f}")
        print(f"record_sqnr_high_db = {max(others):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(blocks.run_command(main))
