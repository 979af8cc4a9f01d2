"""Guard ring continuity check"""

import sys
from pathlib import Path

import klayout.db as db

from .. import kit

# Ring layers as reported, with their kit layer names
RING_LAYERS = {"tap": "tap", "metal1": "met1"}


class ReadError(Exception):
    pass


def read(path):
    """The layout in path and its only top cell."""
    if not Path(path).is_file():
        raise ReadError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if not tops:
        raise ReadError(f"{path}: no top cell")
    if len(tops) > 1:
        raise ReadError(f"{path}: {len(tops)} top cells ({', '.join(sorted(cell.name for cell in tops))})")
    return layout, tops[0]


def shapes(layout, cell, name):
    """All shapes of one kit layer in the cell, flattened."""
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.GDS_LAYERS[name])))


def ring_width(region, box):
    """The shallowest run of material met going inward from the middle of each side of box, 0 if none."""
    middle = box.center()
    column = [run.bbox() for run in (region & db.Region(db.Box(middle.x, box.bottom, middle.x + 1, box.top))).each()]
    row = [run.bbox() for run in (region & db.Region(db.Box(box.left, middle.y, box.right, middle.y + 1))).each()]
    depths = ([run.height() for run in column if run.bottom == box.bottom]
              + [run.height() for run in column if run.top == box.top]
              + [run.width() for run in row if run.left == box.left]
              + [run.width() for run in row if run.right == box.right])
    return min(depths, default=0)


def check_ring(name, region, gates, dbu):
    if region.is_empty():
        return [f"no ring on {name}"]
    box = region.bbox()
    width = ring_width(region, box)
    if not width:
        return [f"no {name} ring side at the middle of the cell's edges"]

    # Cut a frame one ring width deep inside the bounding box
    outer = db.Region(box)
    inner = outer.sized(-width)
    frame = outer - inner
    ring = (region & frame).merged()
    gaps = sorted((gap.bbox() for gap in (frame - region).merged().each()), key=lambda gap: (gap.left, gap.bottom))

    # Report each gap, then a frame that is covered but still not one loop
    problems = []
    for gap in gaps:
        x1, y1, x2, y2 = (f"{value * dbu:.3f}" for value in (gap.left, gap.bottom, gap.right, gap.top))
        problems.append(f"{name} ring open at ({x1}, {y1})-({x2}, {y2}) um")
    if not gaps and (ring.count() != 1 or next(iter(ring.each())).holes() != 1):
        problems.append(f"{name} ring is not one closed loop")

    if not (gates - inner).is_empty():
        problems.append(f"devices outside the {name} ring")
    return problems


def inspect(path):
    """The cell's name and its problems, each line naming the cell (or the file, if it could not be read)."""
    try:
        layout, cell = read(path)
    except ReadError as error:
        return str(path), [str(error)]

    gates = shapes(layout, cell, "poly") & shapes(layout, cell, "diff")
    problems = ["no devices"] if gates.is_empty() else []
    for name, layer in RING_LAYERS.items():
        problems += check_ring(name, shapes(layout, cell, layer), gates, layout.dbu)
    return cell.name, [f"{cell.name}: {problem}" for problem in problems]


def check(path):
    return inspect(path)[1]


def main(argv):
    if not argv:
        print("check-rings: no GDS files given (python -m jacketcells.checks.rings FILE.gds ...)")
        return 1

    failed = 0
    for path in argv:
        print(f"check-rings: checking {path}", flush=True)
        name, problems = inspect(path)
        for problem in problems:
            print(f"check-rings: {problem}", flush=True)
        if not problems:
            print(f"check-rings: {name}: tap and metal1 rings closed", flush=True)
        failed += bool(problems)

    print(f"check-rings: {failed} of {len(argv)} files failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
