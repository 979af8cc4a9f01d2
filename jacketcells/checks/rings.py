"""Guard ring continuity check"""

import glob
import sys
from pathlib import Path

import klayout.db as db

from .. import kit

# Ring layers as reported, with their kit layer names
RING_LAYERS = {"tap": "tap", "metal1": "met1"}

# Kit device cells, passed over when a device is named by the cell that holds it
DEVICE_CELL = "sky130_fd_pr__"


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


def own(layout, cell, name):
    """The shapes of one kit layer that the cell draws itself."""
    return db.Region(cell.shapes(layout.layer(*kit.GDS_LAYERS[name])))


def devices(layout, cell):
    """Gates and resistor bodies under the cell, flattened."""
    poly, diff = shapes(layout, cell, "poly"), shapes(layout, cell, "diff")
    bodies = (poly & shapes(layout, cell, "poly.res")) + (diff & shapes(layout, cell, "diff.res"))
    return (poly & diff) + bodies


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


def place(box, dbu):
    x1, y1, x2, y2 = (f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))
    return f"({x1}, {y1})-({x2}, {y2}) um"


def check_ring(name, region, dbu):
    """The ring's problems and the region inside its frame, None where no ring side was found."""
    if region.is_empty():
        return [f"no ring on {name}"], None
    box = region.bbox()
    width = ring_width(region, box)
    if not width:
        return [f"no {name} ring side at the middle of the cell's edges"], None

    # Cut a frame one ring width deep inside the bounding box
    outer = db.Region(box)
    inner = outer.sized(-width)
    frame = outer - inner
    ring = (region & frame).merged()
    gaps = sorted((gap.bbox() for gap in (frame - region).merged().each()), key=lambda gap: (gap.left, gap.bottom))

    # Report each gap, then a frame that is covered but still not one loop
    problems = [f"{name} ring open at {place(gap, dbu)}" for gap in gaps]
    if not gaps and (ring.count() != 1 or next(iter(ring.each())).holes() != 1):
        problems.append(f"{name} ring is not one closed loop")
    return problems, inner


def check_cell(layout, cell):
    """The problems of the ring that the cell draws, and its hole if the ring is closed on both layers."""
    enclosed = devices(layout, cell)
    problems, holes, closed = [], [], True
    for name, layer in RING_LAYERS.items():
        found, inner = check_ring(name, own(layout, cell, layer), layout.dbu)
        problems += found
        closed = closed and not found
        if inner is None:
            continue
        holes.append(inner)
        if not (enclosed - inner).is_empty():
            problems.append(f"devices outside the {name} ring")

    # A ring must enclose a device
    if holes and (enclosed & holes[0]).is_empty():
        problems.append("ring encloses no device")
    return problems, (holes[0] & holes[1]) if closed else None


def ring_cells(layout, top):
    """Every cell of the hierarchy that draws tap itself, by name."""
    tap = layout.layer(*kit.GDS_LAYERS["tap"])
    cells = [top] + [layout.cell(index) for index in top.called_cells()]
    return sorted((cell for cell in cells if not cell.shapes(tap).is_empty()), key=lambda cell: cell.name)


def holders(layout, top):
    """The box of every instance of an own cell in top's coordinates, smallest first, with its cell's name."""
    found = []
    instances = top.begin_instances_rec()
    while not instances.at_end():
        child = layout.cell(instances.inst_cell().cell_index())
        if not child.name.startswith(DEVICE_CELL):
            box = child.bbox().transformed(instances.trans() * instances.inst_trans())
            found.append((box.area(), child.name, box))
        instances.next()
    return [(name, box) for _, name, box in sorted(found, key=lambda item: (item[0], item[1]))]


def loose(layout, top, holes):
    """One line for each cell that holds devices outside every closed ring's hole."""
    outside = (devices(layout, top) - holes).merged()
    boxes = holders(layout, top)
    counts = {}
    for polygon in outside.each():
        box = polygon.bbox()
        name = next((name for name, holder in boxes if holder.contains(box.p1) and holder.contains(box.p2)), top.name)
        count, first = counts.get(name, (0, None))
        if first is None or (box.left, box.bottom) < (first.left, first.bottom):
            first = box
        counts[name] = (count + 1, first)
    return [f"{name}: {count} device{'s' if count > 1 else ''} in no closed ring, the first at "
            f"{place(first, layout.dbu)} in {top.name}" for name, (count, first) in sorted(counts.items())]


def inspect(path):
    """The file's top cell name, each ring cell with its problems, and every problem line naming its cell.

    A file that could not be read is named by its path and has no ring cells.
    """
    try:
        layout, top = read(path)
    except ReadError as error:
        return str(path), [], [str(error)]

    if devices(layout, top).is_empty():
        return top.name, [], [f"{top.name}: no devices"]

    # Check each ring in its own cell and mark its hole there, so that every instance carries it
    marker = layout.insert_layer(db.LayerInfo())
    checked, problems = [], []
    found = ring_cells(layout, top)
    if not found:
        problems.append(f"{top.name}: no cell draws a ring")
    for cell in found:
        lines, hole = check_cell(layout, cell)
        if hole is not None:
            cell.shapes(marker).insert(hole)
        checked.append((cell.name, lines))
        problems += [f"{cell.name}: {line}" for line in lines]

    # Every device of the flattened block must lie in a closed ring's hole
    holes = db.Region(top.begin_shapes_rec(marker))
    problems += loose(layout, top, holes)
    return top.name, checked, problems


def check(path):
    return inspect(path)[2]


def unchecked(patterns, paths):
    """Files that a pattern matches and that are not among paths, sorted."""
    given = {Path(path).resolve() for path in paths}
    return sorted({match for pattern in patterns for match in glob.glob(pattern) if Path(match).resolve() not in given})


def main(argv):
    patterns, paths = [], []
    arguments = iter(argv)
    for argument in arguments:
        if argument != "--every":
            paths.append(argument)
            continue
        pattern = next(arguments, None)
        if pattern is None:
            print("check-rings: --every needs a file pattern")
            return 1
        patterns.append(pattern)
    if not paths:
        print("check-rings: no GDS files given (python -m jacketcells.checks.rings FILE.gds ...)")
        return 1

    # Refuse a built file that the list leaves out
    missed = unchecked(patterns, paths)
    for path in missed:
        print(f"check-rings: {path} is built but not among the files checked", flush=True)

    failed = 0
    for path in paths:
        print(f"check-rings: checking {path}", flush=True)
        name, checked, problems = inspect(path)
        for ring, lines in checked:
            if not lines:
                print(f"check-rings: {ring}: tap and metal1 rings closed", flush=True)
        for problem in problems:
            print(f"check-rings: {problem}", flush=True)
        opened = sum(bool(lines) for _, lines in checked)
        print(f"check-rings: {path}: {len(checked)} ring cells checked, {opened} failed", flush=True)
        failed += bool(problems)

    print(f"check-rings: {failed} of {len(paths)} files failed, {len(missed)} built files not checked")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
