"""Lock-in offset by mismatch term"""

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from ..kit import KitError
from ..blocks.design import load, mirror_cell, pair_cell
from ..blocks.mixer import quad_lines


def terms(design):
    """The devices of each mismatch term, as (file, instance names); no names means every device of the file."""
    mixer, filters = design["mixer"], design["filter"]
    cell = lambda made: f"cells/{made.name}.spice"
    quad = [(cell(made), []) for made in quad_lines(mixer["quad"])[1]]
    return {
        "front-end diodes": [("benches/lockin_stimulus.inc", ["XDP", "XDN"])],
        "mixer input pair": [(cell(pair_cell(mixer["input_pair"], "n")), [])],
        "mixer quad": quad,
        "mixer loads": [(cell(pair_cell(mixer["load"], "p")), [])],
        "mixer bleed units": [("cells/lockin_mixer.spice", ["XUA", "XUB"])],
        "mixer bleed sinks": [(cell(mirror_cell(mixer["bleed"], "p")), [])],
        "mixer tail": [("cells/lockin_mixer.spice", ["XUT"]), (cell(mirror_cell(mixer["tail_reference"], "p")), []),
                       (cell(mirror_cell(mixer["tail_mirror"], "n")), [])],
        "bias": [("cells/lockin_bias.spice", []), (cell(mirror_cell(design["bias"]["mirror"], "p")), [])],
        "filter input pairs": [(cell(pair_cell(filters["input_pair"], "n", split=True)), [])],
        "filter tails": [("cells/lockin_filter.spice", ["XUA", "XUB"])],
        "filter resistors": [("cells/lockin_filter.spice", ["XRSP", "XRSN"])],
        "filter division mirrors": [(cell(mirror_cell(filters["division"], "p")), [])],
        "filter top mirrors": [(cell(mirror_cell(filters["top_mirror"], "n")), [])],
    }


# Files copied into each term's scratch project; cells and the stimulus are rewritten
COPIED = ["signoff/lockin.toml", "signoff/lockin.limits.toml", "benches"]
LINKED = [".venv", "jacketcells"]

# The kit scales each mismatch draw by 1/sqrt(w l mult), and mult changes nothing else
QUIET = 10**8
MISMATCHED = re.compile(r"^X\S*\s.*\ssky130_fd_pr__(?:[np]fet_\w+|res_xhigh_po)\s")
MULT = re.compile(r"\smult=(\d+)")


def quiet(text, keep):
    """The netlist text with every kit device outside keep drawn without mismatch.

    keep is a list of instance names, or None to keep every device of the text.
    """
    lines = []
    for line in text.splitlines():
        if MISMATCHED.match(line) and keep is not None and line.split()[0] not in keep:
            match = MULT.search(line)
            if match:
                line = line[:match.start()] + f" mult={int(match.group(1)) * QUIET}" + line[match.end():]
            else:
                line += f" mult={QUIET}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def project(root, folder):
    """A scratch copy of the project's lock-in sign-off in folder, with the cells left to the caller."""
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "signoff").mkdir(parents=True)
    for path in COPIED:
        source = root / path
        if source.is_dir():
            shutil.copytree(source, folder / path)
        else:
            shutil.copy(source, folder / path)
    for path in LINKED:
        (folder / path).symlink_to(root / path)
    (folder / "cells").mkdir()
    return folder


def scratch(root, folder, term, design):
    """A copy of the project in folder where only the term's devices draw mismatch."""
    table = terms(design)
    if term not in table:
        raise KitError(f"--term: no term {term!r}; the terms are {', '.join(table)}")
    kept = {}
    for path, names in table[term]:
        if not (root / path).is_file():
            raise KitError(f"{root / path}: no such file")
        kept[path] = names or None
    project(root, folder)
    for path in [*(root / "cells").glob("*.spice"), root / "benches/lockin_stimulus.inc"]:
        relative = str(path.relative_to(root))
        (folder / relative).write_text(quiet(path.read_text(), kept.get(relative, [])))
    return folder


def offsets(folder, bench="offset", figure="offset_mv", prefix="*"):
    """Every sample's figure from a signoff sim run folder, in sample order, refusing a sample without one;
    prefix picks one point's samples, such as tt_temp_-40."""
    samples = sorted((folder / "spec" / bench).glob(f"{prefix}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise KitError(f"{folder}: no {bench} samples")
    values = []
    for sample in samples:
        log = sample / "post.log"
        try:
            match = re.search(rf"^\s*{figure}\s*=\s*(\S+)\s*$", log.read_text(), re.M)
        except OSError:
            raise KitError(f"{log}: no such file") from None
        if not match:
            raise KitError(f"{log}: no {figure} line")
        try:
            value = float(match.group(1))
        except ValueError:
            raise KitError(f"{log}: {figure} = {match.group(1)!r} is not a number") from None
        if not math.isfinite(value):
            raise KitError(f"{log}: {figure} = {value} is not finite")
        values.append(value)
    return values


def summary(values):
    """Mean and sample sigma in mV."""
    if len(values) < 2:
        raise KitError(f"{len(values)} samples give no sigma")
    return statistics.fmean(values), statistics.stdev(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jacketcells.studies.terms",
                                     description="offset sigma of the lock-in with one term's mismatch at a time")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="-40")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--term", action="append", help="a term to run (default: every term)")
    parser.add_argument("--out", default="build/terms")
    args = parser.parse_args(argv)
    root = Path.cwd()
    out = Path(args.out).resolve()
    rows = []
    try:
        design = load(root / "designs/lockin.toml")
        for term in args.term or list(terms(design)):
            name = term.replace(" ", "_")
            folder = scratch(root, out / name / "project", term, design)
            print(f"terms: {term}: {args.samples} samples at {args.corner}, {args.temp} C", flush=True)
            run = out / name / "run"
            done = subprocess.run(["signoff", "sim", "signoff/lockin.toml", "offset", "--schematic",
                                   "--corner", args.corner, "--at", f"temp={args.temp}",
                                   "--samples", str(args.samples), "--out", str(run)],
                                  cwd=folder, capture_output=True, text=True, env=os.environ)
            (out / name / "sim.log").write_text(done.stdout + done.stderr)
            mean, sigma = summary(offsets(run))
            rows.append((term, mean, sigma))
            print(f"terms: {term}: mean {mean:+.4f} mV, sigma {sigma:.4f} mV", flush=True)
    except KitError as error:
        print(f"terms: {error}", file=sys.stderr)
        return 1

    # Print the table and the root sum of squares
    print(f"{'term':<26} {'mean, mV':>9} {'sigma, mV':>10}")
    for term, mean, sigma in rows:
        print(f"{term:<26} {mean:>+9.4f} {sigma:>10.4f}")
    print(f"{'root sum of squares':<26} {'':>9} {math.sqrt(sum(sigma ** 2 for _, _, sigma in rows)):>10.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
