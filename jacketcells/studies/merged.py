"""Merged netlist against the RC netlist"""

import argparse
import dataclasses
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import KitError
from .cost import refuse_errors, run_files, timed

# Tolerances of the comparison: the offset at the input in mV, other nominal figures relative, and
# the sigma over the samples relative, where 30% is three standard deviations of the ratio of two
# sigmas of 130 samples
OFFSET_MV = 0.02
RELATIVE = 0.01
SIGMA = 0.30
SAMPLES = 130

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


@dataclasses.dataclass(frozen=True)
class Figure:
    """A bench figure and how it is compared: 'offset' in mV at the input, or 'relative'."""

    bench: str
    name: str
    kind: str

    def value(self, figures, where):
        """The figure in its compared unit; a mirror's ratio error is referred to its input through gm/I."""
        if self.name == "mirror_offset_mv":
            return read(figures, "error_pct", where) / 100 / read(figures, "gm_over_i", where) * 1e3
        return read(figures, self.name, where)


@dataclasses.dataclass(frozen=True)
class Case:
    """Cells to compare, and aliases (alias, cell) whose netlists are the cell's renamed: a wrapper that
    carries a cell's merged netlist has the same layout and the same schematic under another name."""

    config: str
    cells: tuple
    nominal: tuple
    spread: Figure
    aliases: tuple = ()


MIRROR = "mirror_pfet_01v8_r1x16_w3_l4_d2_rn"
PAIR = "pair_nfet_01v8_w4_l0p5_f8_abba_d2_rp"

# Each case splices its cells' netlists into its benches, every other cell left as the schematic
BLOCK = (Figure("offset", "offset_mv", "offset"), Figure("gain", "conv_gain", "relative"),
         Figure("ac", "f3db_hz", "relative"))
CASES = {
    "mirror": Case("signoff/prims.toml", (MIRROR,), (Figure("mirror", "mirror_offset_mv", "offset"),),
                   Figure("mirror", "error_pct", "relative")),
    "pair": Case("signoff/prims.toml", (PAIR,), (Figure("pair", "offset_mv", "offset"),),
                 Figure("pair", "offset_mv", "offset")),
    "bias": Case("signoff/lockin.toml", ("lockin_bias",), (Figure("bias_unit", "unit_ua", "relative"),),
                 Figure("bias_unit", "unit_ua", "relative")),
    "follower": Case("signoff/lockin.toml", ("lockin_filter",),
                     (Figure("follower", "offset_mv", "offset"), Figure("follower", "cutoff_hz", "relative")),
                     Figure("follower", "offset_mv", "offset")),
    "mixer": Case("signoff/lockin.toml", ("lockin_mixer",), BLOCK, Figure("offset", "offset_mv", "offset")),
    "cells": Case("signoff/lockin.toml", ("lockin_bias", "lockin_filter", "lockin_mixer"), BLOCK,
                  Figure("offset", "offset_mv", "offset")),
    "block": Case("signoff/lockin.toml", ("lockin",), BLOCK, Figure("offset", "offset_mv", "offset"),
                  (("lockin_mc", "lockin"),)),
}


def read(figures, name, where):
    if name not in figures:
        raise KitError(f"{where}: no {name} figure")
    value = figures[name]
    if not math.isfinite(value):
        raise KitError(f"{where}: {name} = {value} is not finite")
    return value


def agree(kind, rc, merged):
    """(difference, limit, whether within) of two nominal figures of one kind."""
    if kind == "offset":
        difference = merged - rc
        return difference, OFFSET_MV, abs(difference) <= OFFSET_MV
    if kind == "relative":
        if rc == 0:
            raise KitError("the RC netlist's figure is zero, so no relative difference exists")
        difference = merged / rc - 1
        return difference, RELATIVE, abs(difference) <= RELATIVE
    raise KitError(f"unknown kind of figure {kind!r}")


def spread(rc, merged):
    """(sigma of each, relative difference, whether within) over the seeds that read on both netlists."""
    seeds = sorted(set(rc) & set(merged))
    if len(seeds) < 2:
        raise KitError(f"{len(seeds)} seeds read on both netlists, which give no sigma")
    first = statistics.stdev(rc[seed] for seed in seeds)
    second = statistics.stdev(merged[seed] for seed in seeds)
    if first == 0:
        raise KitError("the RC netlist's sigma is zero")
    difference = second / first - 1
    return first, second, difference, abs(difference) <= SIGMA


def subcircuit(text, cell, where):
    """The lines of the one .subckt cell in text, through its .ends."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if SUBCKT.match(line) and SUBCKT.match(line).group(1) == cell]
    if len(starts) != 1:
        raise KitError(f"{where}: {len(starts)} definitions of .subckt {cell}")
    for end in range(starts[0] + 1, len(lines)):
        if SUBCKT.match(lines[end]):
            break
        if ENDS.match(lines[end]):
            return starts[0], end
    raise KitError(f"{where}: .subckt {cell} has no .ends")


def spliced(cells, cell, netlist, where):
    """The bench's cells with cell's definition replaced by the one in netlist."""
    start, end = subcircuit(cells, cell, where)
    new_start, new_end = subcircuit(netlist, cell, f"{where}, netlist")
    lines, replacement = cells.splitlines(), netlist.splitlines()[new_start:new_end + 1]
    return "\n".join(lines[:start] + replacement + lines[end + 1:]) + "\n"


def renamed(netlist, cell, alias, where):
    """netlist with cell's .subckt and .ends renamed to alias."""
    start, end = subcircuit(netlist, cell, where)
    lines = netlist.splitlines()
    head, tail = lines[start].split(), lines[end].split()
    head[1] = alias
    lines[start] = " ".join(head)
    lines[end] = f".ends {alias}" if len(tail) > 1 else ".ends"
    return "\n".join(lines) + "\n"


def defined(cells):
    return {SUBCKT.match(line).group(1) for line in cells.splitlines() if SUBCKT.match(line)}


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def simulate(root, base, folder, netlists, post):
    """Rerun one sample folder of signoff with each cell's netlist replaced; (figures, wall time)."""
    files = run_files(base)

    # Splice each compared cell that the bench places, and refuse a bench that places none
    cells = files["cells.spice"]
    placed = [cell for cell in netlists if cell in defined(cells)]
    if not placed:
        raise KitError(f"{base}: the bench places none of {', '.join(netlists)}")
    for cell in placed:
        cells = spliced(cells, cell, netlists[cell], str(base))
    files["cells.spice"] = cells

    # Run one ngspice thread, refusing a run whose log names an error, then the bench's own post-processing
    def read(log, source):
        return figures(refuse_errors(log, source))

    seconds, found = timed(folder, files, read)
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(folder))
        processed = subprocess.run(post.split(), cwd=root, capture_output=True, text=True, env=env)
        (folder / "post.log").write_text(processed.stdout + processed.stderr)
        if processed.returncode:
            raise KitError(f"{post} failed; see {folder / 'post.log'}")
        found.update(figures(processed.stdout))
    return found, seconds


def base_run(root, case, bench, temp, samples, out):
    """A signoff sim run of bench on the schematic, whose sample folders the comparison reruns."""
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", case.config, bench, "--schematic", "--corner", "tt", "--at", f"temp={temp}",
               "--samples", str(samples), "--out", str(out)]
    print(f"merged: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    folders = sorted((out / "spec" / bench).glob("tt_temp_*"))
    if not folders:
        raise KitError(f"signoff sim left no run of {bench}; see {out / 'sim.log'}")
    return folders


def seed(folder):
    match = re.search(r"_sample_(\d+)$", folder.name)
    return int(match.group(1)) if match else 0


def netlists(root, case, merged_folder):
    """Each cell's RC netlist from signoff extract and its merged netlist, as text by side and cell."""
    done = subprocess.run(["signoff", "extract", case.config, *case.cells], cwd=root, capture_output=True, text=True)
    found = {"rc": {}, "merged": {}}
    for cell in case.cells:
        rc = root / "build/extracted" / f"{cell}.spice"
        if done.returncode or not rc.is_file():
            raise KitError(f"signoff extract {case.config} {cell} failed: {(done.stdout + done.stderr).strip()[-300:]}")
        merged = merged_folder / f"{cell}.spice"
        if not merged.is_file():
            raise KitError(f"{merged}: no such file; run make build first")
        found["rc"][cell], found["merged"][cell] = rc.read_text(), merged.read_text()
    for alias, cell in case.aliases:
        for side in found:
            found[side][alias] = renamed(found[side][cell], cell, alias, f"{side} netlist of {cell}")
    return found


def posts(root, case):
    benches = tomllib.loads((root / case.config).read_text()).get("bench", [])
    return {bench["name"]: bench.get("post", "") for bench in benches}


def compare(root, name, samples, workers, out, merged_folder):
    case = CASES[name]
    texts = netlists(root, case, merged_folder)
    post = posts(root, case)
    rows, costs = [], {"rc": [], "merged": []}

    # Nominal figures at tt and 27 C, mismatch off, one run at a time
    for bench in dict.fromkeys(figure.bench for figure in case.nominal):
        folder = base_run(root, case, bench, 27, 0, out / "base" / f"{bench}_nominal")[0]
        results = {}
        for side, text in texts.items():
            found, seconds = simulate(root, folder, out / side / f"{bench}_nominal", text, post.get(bench))
            results[side] = found
            costs[side].append((bench, seconds))
            print(f"merged: {name} {bench} on the {side} netlist: {seconds:.2f} s", flush=True)
        for figure in case.nominal:
            if figure.bench == bench:
                rc = figure.value(results["rc"], f"{bench} on the RC netlist")
                merged = figure.value(results["merged"], f"{bench} on the merged netlist")
                rows.append((figure, rc, merged, *agree(figure.kind, rc, merged)))

    # Sigma at tt and -40 C over the same seeds on both netlists
    bench = case.spread.bench
    folders = [folder for folder in base_run(root, case, bench, -40, samples, out / "base" / f"{bench}_spread")
               if seed(folder)]
    values, failed = {"rc": {}, "merged": {}}, []

    def one(job):
        side, folder = job
        try:
            found, _ = simulate(root, folder, out / side / f"{bench}_spread" / folder.name, texts[side],
                                post.get(bench))
            return side, seed(folder), case.spread.value(found, folder.name), None
        except KitError as error:
            return side, seed(folder), None, str(error)

    jobs = [(side, folder) for folder in folders for side in texts]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for index, (side, number, value, error) in enumerate(pool.map(one, jobs), 1):
            if error:
                failed.append((side, number, error))
            else:
                values[side][number] = value
            if index % 20 == 0 or index == len(jobs):
                print(f"merged: {name} spread {index} of {len(jobs)} runs", flush=True)
    return case, rows, spread(values["rc"], values["merged"]), values, failed, costs


def report(name, case, rows, spreading, values, failed, costs, samples):
    print(f"\n{name}: {', '.join(case.cells)}, tt and 27 C with mismatch off")
    print(f"{'figure':<28} {'RC':>12} {'merged':>12} {'difference':>12} {'limit':>8}  verdict")
    for figure, rc, merged, difference, limit, within in rows:
        shown = f"{difference:+.4f} mV" if figure.kind == "offset" else f"{difference * 100:+.3f}%"
        bound = f"{limit} mV" if figure.kind == "offset" else f"{limit * 100:g}%"
        label = f"{figure.bench}.{figure.name}"
        print(f"{label:<28} {rc:>12.6g} {merged:>12.6g} {shown:>12} {bound:>8}  {'within' if within else 'PAST'}")
    first, second, difference, within = spreading
    both = len(set(values["rc"]) & set(values["merged"]))
    print(f"\n{name}: {case.spread.bench}.{case.spread.name} at tt and -40 C, {both} of {samples} seeds on both")
    for side, sigma in (("rc", first), ("merged", second)):
        mean = statistics.fmean(values[side].values())
        print(f"{side:<8} mean {mean:+.5g}, sigma {sigma:.5g}")
    print(f"sigma merged over RC {difference * 100:+.1f}% against {SIGMA * 100:g}%: "
          f"{'within' if within else 'PAST'}")
    for side, runs in costs.items():
        for bench, seconds in runs:
            print(f"cost: {bench} on the {side} netlist, one run alone: {seconds:.2f} s")
    for side, number, error in failed:
        print(f"failed: seed {number} on the {side} netlist: {error}")
    return all(row[-1] for row in rows) and within and not failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jacketcells.studies.merged",
                                     description="a cell's merged netlist against signoff's RC netlist")
    parser.add_argument("case", choices=list(CASES))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--merged", default="build/merged", help="folder of the merged netlists")
    parser.add_argument("--out", default="build/studies/merged")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error(f"--samples: {args.samples} gives no sigma")
    if args.workers < 1:
        parser.error(f"--workers: {args.workers} is under 1")
    root = Path.cwd()
    try:
        for tool in ("ngspice", "signoff"):
            if not shutil.which(tool):
                raise KitError(f"{tool} is not on PATH")
        result = compare(root, args.case, args.samples, args.workers, Path(args.out).resolve() / args.case,
                         Path(args.merged).resolve())
    except (KitError, OSError) as error:
        print(f"merged: {error}", file=sys.stderr)
        return 1
    return 0 if report(args.case, *result, args.samples) else 1


if __name__ == "__main__":
    sys.exit(main())
