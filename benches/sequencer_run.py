import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
RUNS = (("sequencer_tb", "failures"), ("sequencer_reset_tb", "unknown_outputs"))


class RunError(Exception):
    pass


def run_bench(name, figure, rtl, folder):
    image = folder / f"{name}.vvp"

    # BUILD
    # The bench goes first, so the RTL, which has no timescale of its own, takes the bench's.
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), str(BENCHES / f"{name}.sv"), str(rtl)],
        capture_output=True, text=True)
    sys.stderr.write(build.stdout + build.stderr)
    if build.returncode:
        raise RunError(f"{name} did not compile")

    # SIMULATION
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode:
        raise RunError(f"vvp exited with {sim.returncode} on {name}")

    lines = [line.strip() for line in sim.stdout.splitlines()]
    values = [m.group(1) for line in lines if (m := re.fullmatch(rf"{figure}\s*=\s*(\S+)", line))]
    for line in lines:
        if line and not line.startswith(figure):
            print(f"{name}: {line}", file=sys.stderr)
    if f"{name} complete" not in lines:
        raise RunError(f"{name} stopped before its end")
    if len(values) != 1 or not values[0].isdigit():
        raise RunError(f"{name} printed no single integer {figure} line")
    return int(values[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", default=".", help="project copy whose rtl/sequencer.sv is run")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not installed")
    rtl = Path(args.root).resolve() / "rtl" / "sequencer.sv"
    if not rtl.is_file():
        raise RunError(f"no RTL at {rtl}")

    with tempfile.TemporaryDirectory(prefix="sequencer_run_") as scratch:
        folder = Path(os.environ.get("SIGNOFF_DIR") or scratch).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        # Both benches must finish before either figure is printed.
        figures = [(figure, run_bench(name, figure, rtl, folder)) for name, figure in RUNS]

    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"sequencer_run: {error}", file=sys.stderr)
        sys.exit(1)
