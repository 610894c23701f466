"""Block benches run inside a command bench, on the cells and models that signoff hands it."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
START_UP = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1\n"


class BlockError(RuntimeError):
    pass


def environment():
    """The folder, header and netlist that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set; run the bench through signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path}: no such file")
    return folder, header, netlist


def run_command(main):
    """A command bench's exit status: its own, or 1 with the error when a block or figure fails.

    Every measurement's error here derives from ValueError."""
    try:
        return main()
    except (BlockError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def compose(bench, header, netlist, root=ROOT):
    """A bench deck with the header and cells in front and its own includes made absolute."""
    path = Path(root) / bench
    if not path.is_file():
        raise BlockError(f"{path}: no such deck")
    lines = path.read_text().splitlines()
    if not lines:
        raise BlockError(f"{path}: empty deck")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.I)
        if match and not match.group(1).startswith("/"):
            line = f".include {Path(root) / match.group(1)}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, deck, folder):
    """Run one deck in folder/name with ngspice; its log, which must show no error."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(START_UP)
    (work / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(work)))
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*Error", line)]
    if result.returncode != 0 or errors:
        raise BlockError(f"{name}: ngspice failed ({errors[0] if errors else 'exit ' + str(result.returncode)}),"
                         f" see {work / 'run.log'}")
    return work, log


def printed(log):
    """Every 'name = number' line of an ngspice log; a name printed twice keeps its last value."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlockError(f"figures missing from the bench: {', '.join(missing)}")
    return [figures[name] for name in names]


def output_range(output, summing, fraction=0.5):
    """Output swing a side, the smaller of the two ways, where the incremental gain falls to fraction
    of its value at the centre of a DC sweep of a differential output against the OTA's input."""
    output = np.asarray(output, dtype=float)
    summing = np.asarray(summing, dtype=float)
    if output.size < 5 or output.shape != summing.shape:
        raise BlockError("the output and input sweeps must be equal and hold five points or more")
    if not np.all(np.isfinite(output)) or not np.all(np.isfinite(summing)):
        raise BlockError("non-finite sweep")
    step = np.diff(summing)
    if np.any(step == 0):
        raise BlockError("the OTA's input did not move between two points")
    gain = np.diff(output) / step
    middle = (output[1:] + output[:-1]) / 2
    centre = int(np.argmin(np.abs(middle)))
    if gain[centre] <= 0:
        raise BlockError("the OTA's gain at the centre is not positive")
    limit = fraction * gain[centre]
    sides = []
    for direction in (1, -1):
        index = centre
        while 0 <= index < gain.size and gain[index] >= limit:
            index += direction
        if not 0 <= index < gain.size:
            raise BlockError("the sweep ends before the OTA's gain falls")
        sides.append(abs(middle[index]) / 2)
    return float(min(sides))
