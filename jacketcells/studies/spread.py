"""Offset spread at each point of a run"""

import argparse
import re
import sys
from pathlib import Path

from ..kit import KitError
from .terms import offsets, summary

POINT = re.compile(r"^(.+)_sample_\d+$")


def points(folder, bench="offset", figure="offset_mv"):
    """{point: (count, mean, sigma)} over every sample folder of bench, refusing a sample without its figure."""
    folder = Path(folder)
    names = sorted({POINT.match(path.name).group(1) for path in (folder / "spec" / bench).glob("*_sample_*")
                    if POINT.match(path.name)})
    if not names:
        raise KitError(f"{folder}: no {bench} samples")
    found = {}
    for name in names:
        values = offsets(folder, bench, figure, prefix=name)
        found[name] = (len(values), *summary(values))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jacketcells.studies.spread",
                                     description="mean, sigma and mean +- 3 sigma of a Monte Carlo row at each point")
    parser.add_argument("folder", help="a signoff run folder, such as build/signoff/lockin")
    parser.add_argument("--bench", default="offset")
    parser.add_argument("--figure", default="offset_mv")
    args = parser.parse_args(argv)
    try:
        found = points(args.folder, args.bench, args.figure)
    except KitError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(f"{'point':<24} {'samples':>7} {'mean':>9} {'sigma':>9} {'mean-3s':>9} {'mean+3s':>9}")
    for name, (count, mean, sigma) in found.items():
        print(f"{name:<24} {count:>7} {mean:>9.4f} {sigma:>9.4f} {mean - 3 * sigma:>9.4f} {mean + 3 * sigma:>9.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
