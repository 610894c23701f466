"""The transistor modulator's and the loop model's sinc2 readings of +0.5 FS at one corner and sample."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import model_run  # noqa: E402
from stedra import agreement, blocks, model  # noqa: E402
from stedra.measure import bits_after_release, sinc2_estimate  # noqa: E402
from stedra.waveform import column, read_table  # noqa: E402

INPUT_FS = 0.5
SETTLE = 20
WINDOW = 180


def transistor_run(folder, header, netlist):
    """The agreement deck, its bits after INT_RUN and the figures that depend on the sample."""
    work, log = blocks.simulate("modulator", blocks.compose("benches/agreement.sp", header, netlist), folder)
    table = read_table(work / "modulator.txt")
    bits, _ = bits_after_release(column(table, "time"), column(table, "v(clk)"), column(table, "v(xdut.int_run)"),
                                 column(table, "v(dout)"), SETTLE + WINDOW)
    figures = agreement.run_figures(table, model.PERIOD, SETTLE)
    names = [f"int{stage}_{what}_mv" for stage in (1, 2) for what in ("summing", "output")]
    figures.update(zip(names, blocks.need(blocks.printed(log), *names)))
    return bits, figures


def main():
    folder, header, netlist = blocks.environment()
    figures = model_run.transfer_figures(folder, header, netlist)
    figures.update(model_run.range_figures(folder, header, netlist))
    figures.update(model_run.model_names(figures))
    # a transient carries no device noise, so neither does the model here
    figures["noise_nv_rthz"] = 0.0
    # every figure that depends on the mismatch sample comes from the transistor run itself
    bits, sample_figures = transistor_run(folder, header, netlist)
    figures.update(sample_figures)
    figures.update(model_run.offsets(figures))
    parameters = model.Parameters.from_figures(figures)
    model_fs, result = model.dc_reading(parameters, INPUT_FS, SETTLE, WINDOW)
    model_bits = (result.bits[1:] > 0).astype(int)
    transistor_fs = sinc2_estimate(bits, SETTLE, WINDOW)

    print(f"error_fs = {agreement.error_fs(model_bits, bits, SETTLE, WINDOW):.5f}")
    print(f"model_fs = {model_fs:.5f}")
    print(f"transistor_fs = {transistor_fs:.5f}")
    model_run.print_parameters(parameters)
    print(f"sample_delay_ns = {figures['sample_delay_ns']:.4g}")
    for note in result.notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(blocks.run_command(main))
