"""Run a bench with the passives at the opposite extreme to the transistors.

signoff ties the resistor and capacitor corners to the process corner, so the bench is first
run at its base corner and its deck is then rerun with the R and C model files swapped.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

CASES = {
    "ss_low_rc": ("ss", "high", "low"),
    "ff_high_rc": ("ff", "low", "high"),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class CrossingError(RuntimeError):
    pass


DEVICE_TOLERANCES = ("tol_nfom", "tol_pfom", "tol_nw", "tol_poly")


def one_include(deck, suffix):
    paths = re.findall(r"^\.include\s+\"?(\S*?" + re.escape(suffix) + r")\"?\s*$", deck, re.M)
    if len(paths) != 1:
        raise CrossingError(f"expected one include ending {suffix}, found {len(paths)}")
    return paths[0]


def passive_file(old_path, new_path):
    """The new res and cap file, keeping the old file's diffusion and well tolerances.

    The kit's res and cap files also move the active, well and poly dimensions, which belong to
    the transistors' corner (poly is the gate length), and at ss with low R and C they push BSIM
    bins outside their range. The resistors then keep the transistors' poly width tolerance.
    """
    old_text = Path(old_path).read_text()
    text = Path(new_path).read_text()
    for name in DEVICE_TOLERANCES:
        pattern = re.compile(r"^\+\s*" + name + r"\s*=\s*(\S+)", re.M)
        old_value = pattern.findall(old_text)
        if len(old_value) != 1 or len(pattern.findall(text)) != 1:
            raise CrossingError(f"{name} is not set exactly once in {old_path} and {new_path}")
        text = pattern.sub(f"+ {name} = {old_value[0]}", text)
    folder = Path(new_path).parent
    text, count = re.subn(r'^\.include\s+"([^/"][^"]*)"', lambda m: f'.include "{folder / m.group(1)}"',
                          text, flags=re.M)
    return text


def swap_passives(deck, old, new, folder):
    """A signoff run's deck with the resistor and capacitor models moved from old to new."""
    for kind in ("res", "cap"):
        path = one_include(deck, f"parameters_{kind}_{old}.spice")
        deck = deck.replace(path, path.replace(f"_{kind}_{old}.", f"_{kind}_{new}."))
    path = one_include(deck, f"res_{old}__cap_{old}__lin.spice")
    deck = deck.replace(path, path.replace(f"res_{old}__cap_{old}", f"res_{new}__cap_{new}"))
    path = one_include(deck, f"res_{old}__cap_{old}.spice")
    (folder / "passives.spice").write_text(
        passive_file(path, path.replace(f"res_{old}__cap_{old}", f"res_{new}__cap_{new}")))
    return deck.replace(path, str((folder / "passives.spice").resolve()))


def figures(text):
    return [line.strip() for line in text.splitlines() if FIGURE.match(line)]


def base_folder(root, bench, base):
    """The one folder that a signoff sim run at the base corner left under root."""
    folders = sorted(path for path in (root / "spec" / bench).glob(f"{base}*") if path.is_dir())
    if len(folders) != 1:
        raise CrossingError(f"expected one {base} folder under {root / 'spec' / bench}, found {len(folders)}")
    source = folders[0]
    if not (source / "cells.spice").is_file():
        raise CrossingError(f"no cells.spice under {source}")
    if not (source / "run.sp").is_file() and not (source / "header.spice").is_file():
        raise CrossingError(f"neither a deck (run.sp) nor a command's header.spice under {source}")
    return source


def bench_entry(config, bench):
    """The bench's entry in the configuration."""
    try:
        benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"unread configuration {config}: {error}")
    found = [entry for entry in benches if entry.get("name") == bench]
    if len(found) != 1:
        raise CrossingError(f"expected one bench {bench} in {config}, found {len(found)}")
    return found[0]


def moved(text, old, new, folder):
    text = swap_passives(text, old, new, folder)
    return re.sub(r"\bres \w+, cap \w+", f"res {new}, cap {new}", text, count=1)


def run_deck(folder, base_dir):
    init = Path(base_dir) / "spice" / ".spiceinit"
    if not init.is_file():
        raise CrossingError(f"no ngspice start-up file at {init}")
    sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(init.parent.resolve())))
    (folder / "run.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0 or re.search(r"^\s*Error", sim.stdout + sim.stderr, re.M):
        raise CrossingError(f"ngspice failed, see {folder / 'run.log'}")
    return figures(sim.stdout)


def run_script(command, folder, environment, log):
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command],
                            env=dict(os.environ, **environment, SIGNOFF_DIR=str(folder.resolve())),
                            capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrossingError(f"{command} failed, see {folder / log}")
    return figures(result.stdout)


def run(config, bench, case, root, at=(), base_dir=None):
    base, old, new = CASES[case]
    if any("=" not in pair for pair in at):
        raise CrossingError(f"deck parameters must read NAME=VALUE, not {', '.join(at)}")
    settings = [item for pair in at for item in ("--at", pair)]
    entry = bench_entry(config, bench)
    if base_dir is None:
        base_dir = root / f"{bench}-{base}"
        # signoff sim also exits non-zero when a row misses at the base corner, which does not
        # stop the crossing, so the base run is judged by the folder it leaves.
        subprocess.run(["signoff", "sim", config, bench, "--corner", base, "--samples", "0",
                        *settings, "--out", str(base_dir)])
    # A base run given on the command line is not rerun: its deck is read while it runs or after.
    source = base_folder(Path(base_dir), bench, base)

    folder = root / f"{bench}-{case}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    # The scripts read the deck's parameters as signoff sets them, SIGNOFF_NAME=value.
    environment = {f"SIGNOFF_{name.upper()}": value for name, value in (pair.split("=", 1) for pair in at)}
    if "command" in entry:
        shutil.copy(source / "cells.spice", folder)
        (folder / "header.spice").write_text(moved((source / "header.spice").read_text(), old, new, folder))
        environment.update(SIGNOFF_HEADER=str((folder / "header.spice").resolve()),
                           SIGNOFF_NETLIST=str((folder / "cells.spice").resolve()),
                           SIGNOFF_CORNER=case, SIGNOFF_RES=new, SIGNOFF_CAP=new)
        lines = run_script(entry["command"], folder, environment, "command.log")
    else:
        shutil.copy(source / "cells.spice", folder)
        (folder / "run.sp").write_text(moved((source / "run.sp").read_text(), old, new, folder))
        lines = run_deck(folder, base_dir)
        if entry.get("post"):
            lines += run_script(entry["post"], folder, environment, "post.log")
    if not lines:
        raise CrossingError(f"{bench} printed no figures at {case}")
    print(f"{bench} {case}: " + ", ".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("--config", default="signoff/stedra.toml")
    parser.add_argument("--out", default="build/crossing")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="a deck parameter, passed to signoff sim for the base run")
    parser.add_argument("--base-dir", type=Path,
                        help="an existing signoff sim folder at the base corner, not rerun")
    args = parser.parse_args()
    try:
        run(args.config, args.bench, args.case, Path(args.out), args.at, args.base_dir)
    except CrossingError as error:
        sys.exit(f"crossing: {error}")


if __name__ == "__main__":
    main()
