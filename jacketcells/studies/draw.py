"""Random draw of primitive sizes"""

import argparse
import json
import random
import shutil
import subprocess
import sys
from pathlib import Path

from ..kit import KitError
from ..magic import MagicError
from ..primitives.mirror import mirror
from ..primitives.pair import pair

SEED = 14
COUNT = 4
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")

CONFIG = """# Scratch DRC and LVS of a random draw of primitives, written by jacketcells.studies.draw
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[library]
cells = [{cells}]
layout = "{folder}/layout/{{cell}}.gds"
schematic = "{folder}/cells/{{cell}}.spice"
parasitics = "rc"
"""


def _length(generator, low, high):
    """A length in um on the 0.01 um grid."""
    return generator.randint(round(low * 100), round(high * 100)) / 100


def _ring(dev):
    return "n" if dev.startswith("p") else "p"


def mirrors(generator, count=COUNT):
    """Series-parallel mirrors of either sense, k from 2 to 8."""
    found = []
    for _ in range(count):
        dev = generator.choice(DEVICES)
        series = generator.randint(2, 8)
        square = series * series
        ratio = generator.choice([f"{square}:1", f"1:{square}"])
        found.append(dict(dev=dev, ratio=ratio, series=series, w=_length(generator, 1.4, 8),
                          l=_length(generator, 0.5, 16), ring=_ring(dev)))
    return found


def pairs(generator, count=COUNT):
    """Pairs with a different width for each device, in one or two rows."""
    found = []
    for _ in range(count):
        dev = generator.choice(DEVICES)
        rows = generator.choice([1, 2])
        widths = (_length(generator, 1.4, 8), _length(generator, 1.4, 8))
        found.append(dict(dev=dev, w=widths, l=_length(generator, 0.35, 4), fingers=generator.choice([2, 4, 8]) * rows,
                          pattern=generator.choice(["ABBA", "ABAB"]), dummies=generator.choice([1, 2]),
                          ring=_ring(dev), rows=rows))
    return found


def draw(seed=SEED, count=COUNT):
    """The drawn cells as (kind, arguments), the same for the same seed."""
    generator = random.Random(seed)
    return [("mirror", arguments) for arguments in mirrors(generator, count)] + \
        [("pair", arguments) for arguments in pairs(generator, count)]


def build(cases, folder):
    """Write and lay out every drawn cell; return the names built and the refusals."""
    built, refused = [], []
    for kind, arguments in cases:
        make = mirror if kind == "mirror" else pair
        try:
            cell = make(**arguments)
            cell.write(folder / "cells")
            cell.layout(folder / "layout")
        except (KitError, MagicError) as error:
            print(f"draw: {kind} {arguments} refused: {error}")
            refused.append((kind, arguments, str(error)))
            continue
        print(f"draw: built {cell.name}")
        built.append(cell.name)
    return built, refused


def score(report):
    """Each cell's DRC and LVS status from signoff's report, failing on a missing check or item."""
    found = {}
    for check in ("drc", "lvs"):
        if check not in report.get("checks", {}):
            raise ValueError(f"signoff's report has no {check} check")
        for item in report["checks"][check]["items"]:
            found.setdefault(item["name"], {})[check] = item["status"]
    return found


def judge(config, report_path):
    """Run signoff's DRC and LVS on the scratch configuration and return each cell's verdicts."""
    report_path.unlink(missing_ok=True)
    print(f"draw: signoff run {config} --only drc,lvs")
    try:
        subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs"], check=False)
    except FileNotFoundError:
        raise ValueError("signoff is not installed or not on PATH") from None
    try:
        return score(json.loads(report_path.read_text()))
    except (OSError, json.JSONDecodeError, KeyError) as error:
        raise ValueError(f"no usable report in {report_path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jacketcells.studies.draw")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--count", type=int, default=COUNT, help="cells of each kind")
    parser.add_argument("--out", type=Path, default=Path("build/draw"))
    arguments = parser.parse_args(argv)

    # Build the draw from scratch
    shutil.rmtree(arguments.out, ignore_errors=True)
    built, refused = build(draw(arguments.seed, arguments.count), arguments.out)
    if not built:
        print("draw: nothing was built", file=sys.stderr)
        return 1

    # Judge it with signoff, DRC and LVS only
    config = arguments.out / "draw.toml"
    config.write_text(CONFIG.format(cells=", ".join(f'"{name}"' for name in built), folder=arguments.out))
    try:
        found = judge(config, Path("build/signoff/draw/report.json"))
    except ValueError as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1

    # Print the score
    clean = [name for name in built if found.get(name) == {"drc": "pass", "lvs": "pass"}]
    for name in built:
        statuses = found.get(name, {})
        print(f"draw: {name}: drc {statuses.get('drc', 'missing')}, lvs {statuses.get('lvs', 'missing')}")
    print(f"draw: {len(clean)} of {len(built) + len(refused)} drawn cells clean in DRC and LVS, "
          f"{len(refused)} refused (seed {arguments.seed})")
    return 0 if len(clean) == len(built) and not refused else 1


if __name__ == "__main__":
    sys.exit(main())
