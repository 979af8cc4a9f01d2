"""Simulation cost of drawn fingers"""

import argparse
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

from .. import kit
from ..blocks import sizing
from ..blocks.sizing import DEVICE
from ..kit import KitError
from ..measure import lockin
from .terms import project

KIT = "sky130_fd_pr__"
TOP = "lockin"
MIRROR = "mirror_nfet_01v8_r49x1_s7_w4_l16_d2_rp"
EXTRACTED = f"build/signoff/prims/netlists/{MIRROR}.spice"
BENCH = "benches/mirror_transient.sp"
AVERAGE = re.compile(r"^\s*iout_avg\s*=\s*(\S+)", re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
MULTIPLIER = re.compile(r"\s(?:m|mult)=\S+", re.I)
ERROR = re.compile(r"^\s*(?:error\b|\w+_error\s*=)", re.M | re.I)

# Read the kit's models as signoff does, on one thread
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# signoff sim refuses a single sample, so two are drawn and the first is timed
SAMPLES = 2


def fingers(where, parameters):
    """The finger count that m gives, which mult must repeat when it is given."""
    count, mult = parameters.get("m"), parameters.get("mult")
    if not re.fullmatch(r"\d+", count) or int(count) < 1:
        raise KitError(f"{where}: m={count} is not a whole number of 1 or more")
    if mult is not None and (not re.fullmatch(r"\d+", mult) or int(mult) != int(count)):
        raise KitError(f"{where}: m={count} and mult={mult} differ")
    return int(count)


def unrolled(text):
    """The netlist text with every kit device of m=N written as N instances, one a finger.

    Each finger goes without m and mult, so it draws its own mismatch as an extracted finger does.
    """
    lines, cell = [], None
    for line in text.splitlines():
        if SUBCKT.match(line):
            cell = SUBCKT.match(line).group(1)
        elif ENDS.match(line):
            cell = None
        match = DEVICE.match(line)
        if not match or not match.group(1).split()[-1].startswith(KIT):
            lines.append(line)
            continue

        # Keep a device without m as it is
        name = line.split()[0]
        where = f"cell {cell}, instance {name}" if cell else f"instance {name}"
        words = match.group(2).split()
        parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words)}
        if "m" not in parameters:
            if parameters.get("mult", "1") != "1":
                raise KitError(f"{where}: mult={parameters['mult']} without m")
            lines.append(line)
            continue

        # Write one instance a finger
        kept = [word for word in words if word.split("=", 1)[0].lower() not in ("m", "mult")]
        for index in range(1, fingers(where, parameters) + 1):
            lines.append(" ".join([f"{name}_{index}{match.group(1)}", *kept]))
    return "\n".join(lines) + "\n"


def counts(cells, top):
    """Devices and simulated instances of a flattened cell, where an instance of m=N simulates once."""
    plain = {name: MULTIPLIER.sub("", text) for name, text in cells.items()}
    return sizing.devices(cells, top), sizing.devices(plain, top)


def flat(text):
    """Devices and instances of a flat netlist, such as an extracted one."""
    devices = instances = 0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and match.group(1).split()[-1].startswith(KIT):
            parameters = dict(word.split("=", 1) for word in match.group(2).lower().split())
            devices += fingers(f"instance {line.split()[0]}", parameters) if "m" in parameters else 1
            instances += 1
    return devices, instances


def wiring(text):
    """The number of R and C elements of a netlist."""
    return sum(1 for line in text.splitlines() if line[:1].upper() in ("R", "C"))


def timed(folder, files, check):
    """Wall time of one ngspice run of run.sp in a fresh folder, refusing a run that fails or cannot be read."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    start = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.perf_counter() - start
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode:
        raise KitError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    return seconds, check(log, str(folder / "run.log"))


def run_files(folder):
    """run.sp, cells.spice and the run's .spiceinit of one run folder of signoff (spec/BENCH/RUN), as text."""
    folder = Path(folder)
    files = {}
    for name, source in (("run.sp", folder / "run.sp"), ("cells.spice", folder / "cells.spice"),
                         (".spiceinit", folder.parents[2] / "spice" / ".spiceinit")):
        if not source.is_file():
            raise KitError(f"{source}: no such file")
        files[name] = source.read_text()
    return files


def refuse_errors(log, source):
    """The log, unless it names an ngspice error or a bench's own error figure."""
    if ERROR.search(log):
        raise KitError(f"ngspice reported an error; see {source}")
    return log


def alternate(part, copies, repeats, out, check):
    """Median wall time of each copy's deck, the copies run in turn so that a slow spell hits both."""
    times = {name: [] for name in copies}
    for repeat in range(1, repeats + 1):
        for name, files in copies.items():
            seconds, reading = timed(out / name / f"rerun_{repeat}", files, check)
            times[name].append(seconds)
            print(f"cost: {part} {name} run {repeat} of {repeats}: {seconds:.2f} s, {reading}", flush=True)
    return {name: statistics.median(values) for name, values in times.items()}


def offset_reading(log, source):
    values = lockin.parse(log, source)
    return f"d0 = {values['d0']:.6g} V"


def mirror_reading(log, source):
    match = AVERAGE.search(log)
    if not match:
        raise KitError(f"{source}: no iout_avg line")
    try:
        value = float(match.group(1))
    except ValueError:
        raise KitError(f"{source}: iout_avg = {match.group(1)!r} is not a number") from None
    if not math.isfinite(value):
        raise KitError(f"{source}: iout_avg = {value} is not finite")
    return f"output {-value * 1e9:.4g} nA"


def lockin_part(root, out, repeats):
    """Rows of the lock-in's offset deck, grouped as drawn and one instance a finger."""
    rows, copies = [], {}
    for name in ("grouped", "fingers"):
        folder = project(root, out / name / "project")

        # Copy the cells as drawn or one instance a finger
        for path in sorted((root / "cells").glob("*.spice")):
            text = path.read_text()
            (folder / "cells" / path.name).write_text(text if name == "grouped" else unrolled(text))
        cells = {path.stem: path.read_text() for path in (folder / "cells").glob("*.spice")}
        devices, instances = counts(cells, TOP)
        print(f"cost: lockin {name}: {devices} devices in {instances} instances, running signoff sim", flush=True)

        # Run one offset sample through signoff
        run = out / name / "run"
        done = subprocess.run(["signoff", "sim", "signoff/lockin.toml", "offset", "--schematic",
                               "--corner", "tt", "--at", "temp=-40", "--samples", str(SAMPLES),
                               "--out", str(run)], cwd=folder, capture_output=True, text=True)
        (out / name / "sim.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise KitError(f"signoff sim exited with {done.returncode}; see {out / name / 'sim.log'}")
        samples = list((run / "spec/offset").glob("*_sample_1"))
        if len(samples) != 1:
            raise KitError(f"{run / 'spec/offset'}: {len(samples)} folders of sample 1")
        paths = {"run.sp": samples[0] / "run.sp", "cells.spice": samples[0] / "cells.spice",
                 ".spiceinit": run / "spice/.spiceinit"}
        missing = [str(path) for path in paths.values() if not path.is_file()]
        if missing:
            raise KitError(f"no such file: {', '.join(missing)}")
        copies[name] = {file: path.read_text() for file, path in paths.items()}
        rows.append(["lockin", name, devices, instances, 0])

    if rows[0][2] != rows[1][2]:
        raise KitError(f"the fingers copy holds {rows[1][2]} devices and the grouped copy {rows[0][2]}")
    medians = alternate("lockin", copies, repeats, out, offset_reading)
    return [[*row, medians[row[1]]] for row in rows]


def mirror_part(root, out, repeats, extracted):
    """Rows of the division mirror's transient, one instance a finger without wiring and as extracted."""
    bench = (root / BENCH).read_text().replace("$KIT", str(kit.pdk_root()))
    netlists = {"schematic": unrolled((root / f"cells/{MIRROR}.spice").read_text()),
                "rc": extracted.read_text()}
    rows, copies = [], {}
    for name, text in netlists.items():
        devices, instances = flat(text)
        rows.append(["mirror", name, devices, instances, wiring(text)])
        copies[name] = {"run.sp": bench, "cells.spice": text, ".spiceinit": SPICEINIT}
        print(f"cost: mirror {name}: {devices} devices, {wiring(text)} R and C", flush=True)
    if rows[0][2] != rows[1][2]:
        raise KitError(f"{extracted} holds {rows[1][2]} devices and the schematic {rows[0][2]}")
    medians = alternate("mirror", copies, repeats, out, mirror_reading)
    return [[*row, medians[row[1]]] for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jacketcells.studies.cost",
                                     description="simulation time of the schematic with one instance a drawn finger")
    parser.add_argument("--repeats", type=int, default=3, help="timed runs of each deck (default 3)")
    parser.add_argument("--out", default="build/cost")
    parser.add_argument("--part", choices=("lockin", "mirror", "both"), default="both")
    parser.add_argument("--extracted", default=EXTRACTED, help=f"the mirror's RC netlist (default {EXTRACTED})")
    args = parser.parse_args(argv)
    if args.repeats < 1:
        parser.error(f"--repeats: {args.repeats} is under 1")
    root = Path.cwd()
    out = Path(args.out).resolve()
    parts = ("lockin", "mirror") if args.part == "both" else (args.part,)
    rows = []
    try:
        # Refuse a missing input or tool before any run
        extracted = Path(args.extracted)
        if "mirror" in parts and not extracted.is_file():
            raise KitError(f"{extracted}: no such file; run signoff run signoff/prims.toml first")
        for tool in ("ngspice", "signoff") if "lockin" in parts else ("ngspice",):
            if not shutil.which(tool):
                raise KitError(f"{tool} is not on PATH")

        for part in parts:
            if (out / part).exists():
                shutil.rmtree(out / part)
            if part == "lockin":
                rows += lockin_part(root, out / part, args.repeats)
            else:
                rows += mirror_part(root, out / part, args.repeats, extracted)
    except (KitError, lockin.ReadingError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1

    # Print the table, each part's ratio against its first copy
    print(f"{'part':<7} {'copy':<10} {'devices':>8} {'instances':>10} {'R and C':>8} {'median, s':>10} {'ratio':>6}")
    for part, name, devices, instances, elements, seconds in rows:
        first = next(row for row in rows if row[0] == part)
        print(f"{part:<7} {name:<10} {devices:>8} {instances:>10} {elements:>8} {seconds:>10.2f} "
              f"{seconds / first[5]:>6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
