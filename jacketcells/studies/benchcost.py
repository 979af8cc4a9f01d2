"""Cost of each bench of a signoff run"""

import argparse
import re
import shutil
import statistics
import sys
from pathlib import Path

from ..kit import KitError
from .cost import refuse_errors, run_files, timed


def pick(spec, bench, point):
    """The run folder of bench at point: the nominal run, or else its first sample."""
    for name in (point, f"{point}_sample_1"):
        folder = spec / bench / name
        if folder.is_dir():
            return folder
    raise KitError(f"{spec / bench}: no run at {point}")


def cost(run, bench, point, out, repeats):
    """(median seconds of one run alone, runs of the bench in the signoff run, netlist) for one bench."""
    spec = Path(run) / "spec"
    files = run_files(pick(spec, bench, point))
    netlist = "merged" if re.search(r"^x\S*\s.*\blockin_mc\s*$", files["run.sp"], re.M | re.I) else "RC"
    seconds = [timed(Path(out) / bench / str(repeat), files, refuse_errors)[0] for repeat in range(repeats)]
    runs = len([path for path in (spec / bench).iterdir() if path.is_dir()])
    return statistics.median(seconds), runs, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jacketcells.studies.benchcost",
                                     description="wall time of one run of each bench of a signoff run, one ngspice "
                                                 "thread at a time")
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/lockin")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--point", default="tt_temp_-40", help="the run folder's point (default tt_temp_-40)")
    parser.add_argument("--at", action="append", default=[], metavar="BENCH=POINT", help="another point for a bench")
    parser.add_argument("--repeats", type=int, default=1)
    parser.add_argument("--out", default="build/benchcost")
    args = parser.parse_args(argv)
    if args.repeats < 1:
        parser.error(f"--repeats: {args.repeats} is under 1")
    points = {}
    for item in args.at:
        bench, _, point = item.partition("=")
        if not point:
            parser.error(f"--at {item}: give BENCH=POINT")
        points[bench] = point
    if not shutil.which("ngspice"):
        print("benchcost: ngspice is not on PATH", file=sys.stderr)
        return 1

    # Time each bench alone, then print its share of the run
    rows = []
    try:
        for bench in args.benches:
            point = points.get(bench, args.point)
            seconds, runs, netlist = cost(args.run, bench, point, Path(args.out).resolve(), args.repeats)
            print(f"benchcost: {bench} at {point} on the {netlist} netlist: {seconds:.2f} s", flush=True)
            rows.append((bench, point, netlist, seconds, runs))
    except KitError as error:
        print(f"benchcost: {error}", file=sys.stderr)
        return 1
    print(f"\n{'bench':<12} {'point':<14} {'netlist':<8} {'one run, s':>10} {'runs':>5} {'core-s':>8}")
    for bench, point, netlist, seconds, runs in rows:
        print(f"{bench:<12} {point:<14} {netlist:<8} {seconds:>10.2f} {runs:>5} {seconds * runs:>8.0f}")
    print(f"{'total':<47} {sum(row[3] * row[4] for row in rows):>8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
