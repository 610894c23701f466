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


def run(config, bench, case, root):
    base, old, new = CASES[case]
    base_dir = root / f"{bench}-{base}"
    # signoff sim also exits non-zero when a row misses at the base corner, which does not stop
    # the crossing, so the base run is judged by the deck it leaves.
    subprocess.run(["signoff", "sim", config, bench, "--corner", base, "--samples", "0",
                    "--out", str(base_dir)])
    source = base_dir / "spec" / bench / base
    if not (source / "run.sp").is_file() or not (source / "cells.spice").is_file():
        raise CrossingError(f"no run.sp and cells.spice under {source}")

    folder = root / f"{bench}-{case}"
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(source, folder)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    deck = (folder / "run.sp").read_text()
    deck = swap_passives(deck, old, new, folder)
    deck = re.sub(r"\bres \w+, cap \w+", f"res {new}, cap {new}", deck, count=1)
    (folder / "run.sp").write_text(deck)

    init = base_dir / "spice" / ".spiceinit"
    if not init.is_file():
        raise CrossingError(f"no ngspice start-up file at {init}")
    sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(init.parent.resolve())))
    (folder / "run.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0 or re.search(r"^\s*Error", sim.stdout + sim.stderr, re.M):
        raise CrossingError(f"ngspice failed, see {folder / 'run.log'}")
    lines = figures(sim.stdout)

    post = (source / "post.log.cmd")
    if post.is_file():
        command = re.search(r"bash -e -o pipefail -c '(.*)'", post.read_text())
        if not command:
            raise CrossingError(f"unread post command in {post}")
        result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command.group(1)],
                                env=dict(os.environ, SIGNOFF_DIR=str(folder.resolve())),
                                capture_output=True, text=True)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise CrossingError(f"post failed, see {folder / 'post.log'}")
        lines += figures(result.stdout)
    if not lines:
        raise CrossingError(f"{bench} printed no figures at {case}")
    print(f"{bench} {case}: " + ", ".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("--config", default="signoff/stedra.toml")
    parser.add_argument("--out", default="build/crossing")
    args = parser.parse_args()
    try:
        run(args.config, args.bench, args.case, Path(args.out))
    except CrossingError as error:
        sys.exit(f"crossing: {error}")


if __name__ == "__main__":
    main()
