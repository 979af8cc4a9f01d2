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

# Devices of each term, as (file, instance names); no names means every device of the file
TERMS = {
    "front-end diodes": [("benches/lockin_stimulus.inc", ["XDP", "XDN"])],
    "mixer input pair": [("cells/pair_pfet_01v8_lvt_w5_l2_f8_abba_rows2_d2_rn.spice", [])],
    "mixer quad": [("cells/pair_pfet_01v8_lvt_w5_l0p5_f2_abba_d2_rn.spice", [])],
    "mixer loads": [("cells/pair_nfet_01v8_w2_l2_f2_abba_d2_rp.spice", [])],
    "mixer bleed units": [("cells/lockin_mixer.spice", ["XUA", "XUB"])],
    "mixer bleed sinks": [("cells/mirror_nfet_01v8_r1x18_w4_l8_d2_rp.spice", [])],
    "mixer tail": [("cells/lockin_mixer.spice", ["XUT"]), ("cells/mirror_nfet_01v8_r1x3_w4_l8_d2_rp.spice", []),
                   ("cells/mirror_pfet_01v8_r1x16_w3_l4_d2_rn.spice", [])],
    "bias": [("cells/lockin_bias.spice", []), ("cells/mirror_nfet_01v8_r1x1_w4_l8_d2_rp.spice", [])],
    "filter input pairs": [("cells/pair_pfet_01v8_lvt_w5_l5_f12_abba_rows2_split_d2_rn.spice", [])],
    "filter tails": [("cells/lockin_filter.spice", ["XUA", "XUB"])],
    "filter resistors": [("cells/lockin_filter.spice", ["XRSP", "XRSN"])],
    "filter division mirrors": [("cells/mirror_nfet_01v8_r48x1_w4_l8_d2_rp.spice", [])],
    "filter top mirrors": [("cells/mirror_pfet_01v8_r1x1_w8_l8_d2_rn.spice", [])],
}

# Files copied into each term's scratch project; cells and the stimulus are rewritten
COPIED = ["signoff/lockin.toml", "signoff/lockin.limits.toml", "benches"]
LINKED = [".venv", "jacketcells"]

# The kit scales each mismatch draw by 1/sqrt(w l mult), and mult changes nothing else
QUIET = 10**8
MISMATCHED = re.compile(r"^X\S*\s.*\ssky130_fd_pr__(?:[np]fet_\w+|res_xhigh_po)\s")
MULT = re.compile(r"\smult=(\d+)")
RESULT = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.M)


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


def scratch(root, folder, term):
    """A copy of the project in folder where only the term's devices draw mismatch."""
    if term not in TERMS:
        raise KitError(f"--term: no term {term!r}; the terms are {', '.join(TERMS)}")
    kept = {}
    for path, names in TERMS[term]:
        if not (root / path).is_file():
            raise KitError(f"{root / path}: no such file")
        kept[path] = names or None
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
    for path in [*(root / "cells").glob("*.spice"), root / "benches/lockin_stimulus.inc"]:
        relative = str(path.relative_to(root))
        (folder / relative).write_text(quiet(path.read_text(), kept.get(relative, [])))
    return folder


def offsets(folder):
    """Every sample's offset in mV from a signoff sim run folder, refusing a sample without one."""
    samples = sorted((folder / "spec/offset").glob("*_sample_*"))
    if not samples:
        raise KitError(f"{folder}: no offset samples")
    values = []
    for sample in samples:
        log = sample / "post.log"
        try:
            match = RESULT.search(log.read_text())
        except OSError:
            raise KitError(f"{log}: no such file") from None
        if not match:
            raise KitError(f"{log}: no offset_mv line")
        try:
            value = float(match.group(1))
        except ValueError:
            raise KitError(f"{log}: offset_mv = {match.group(1)!r} is not a number") from None
        if not math.isfinite(value):
            raise KitError(f"{log}: offset_mv = {value} is not finite")
        values.append(value)
    return values


def summary(values):
    """Mean and sample sigma in mV."""
    if len(values) < 2:
        raise KitError(f"{len(values)} samples give no sigma")
    return statistics.fmean(values), statistics.stdev(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jacketcells.blocks.terms",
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
        for term in args.term or list(TERMS):
            name = term.replace(" ", "_")
            folder = scratch(root, out / name / "project", term)
            print(f"terms: {term}: {args.samples} samples at {args.corner}, {args.temp} C", flush=True)
            run = out / name / "run"
            done = subprocess.run(["signoff", "sim", "signoff/lockin.toml", "offset", "--schematic",
                                   "--corner", args.corner, "--at", f"temp={args.temp}",
                                   "--samples", str(args.samples), "--out", str(run)],
                                  cwd=folder, capture_output=True, text=True, env=os.environ)
            (out / name / "sim.log").write_text(done.stdout + done.stderr)
            mean, sigma = summary(offsets(run))
            rows.append((term, mean, sigma))
            print(f"terms: {term}: mean {mean:+.3f} mV, sigma {sigma:.3f} mV", flush=True)
    except KitError as error:
        print(f"terms: {error}", file=sys.stderr)
        return 1

    # Print the table and the root sum of squares
    print(f"{'term':<26} {'mean, mV':>9} {'sigma, mV':>10}")
    for term, mean, sigma in rows:
        print(f"{term:<26} {mean:>+9.3f} {sigma:>10.3f}")
    print(f"{'root sum of squares':<26} {'':>9} {math.sqrt(sum(sigma ** 2 for _, _, sigma in rows)):>10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
