"""Ring check test cells"""

from pathlib import Path

import klayout.db as db

from jacketcells import kit

# Outer edge and width of the ring, in nm at 1 nm per database unit
OUTER = db.Box(0, 0, 10000, 6000)
WIDTH = 400

# Split point on the right side for the gap and overlap cells
SPLIT = 2000


def sides(outer=OUTER, width=WIDTH):
    """Bottom, right, top and left, with the bottom and top spanning the full width."""
    left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
    return [db.Box(left, bottom, right, bottom + width), db.Box(right - width, bottom, right, top),
            db.Box(left, top - width, right, top), db.Box(left, bottom, left + width, top)]


def split_right(gap):
    """The ring with its right side in two pieces, gap apart (a negative gap overlaps them)."""
    bottom, right, top, left = sides()
    lower = db.Box(right.left, right.bottom, right.right, SPLIT)
    upper = db.Box(right.left, SPLIT + gap, right.right, right.top)
    return [bottom, lower, upper, top, left]


def device(dx=0):
    """One gate: a poly line crossing a diffusion in the middle of the ring, moved right by dx."""
    return {"diff": [db.Box(4000 + dx, 2500, 6000 + dx, 3500)], "poly": [db.Box(4900 + dx, 2000, 5100 + dx, 4000)]}


def tie():
    """Metal1 over both diffusion ends run up into the top side and joined below, which closes a second hole."""
    top = OUTER.top - WIDTH + 100
    return [db.Box(4100, 2500, 4500, top), db.Box(5500, 2500, 5900, top), db.Box(4100, 2200, 5900, 2500)]


def write(folder, name, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in layers.items():
        index = layout.layer(*kit.GDS_LAYERS[layer])
        for box in boxes:
            cell.shapes(index).insert(box)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def ringed(folder, name, tap, metal, dx=0, tied=True):
    return write(folder, name, {**device(dx), "tap": tap, "met1": metal + (tie() if tied else [])})


def closed(folder):
    return ringed(folder, "closed", sides(), sides())


def side_removed(folder):
    return ringed(folder, "side_removed", sides()[:1] + sides()[2:], sides()[:1] + sides()[2:])


def one_dbu_gap(folder):
    return ringed(folder, "one_dbu_gap", split_right(1), split_right(1))


def one_dbu_overlap(folder):
    return ringed(folder, "one_dbu_overlap", split_right(-1), split_right(-1))


def metal1_open(folder):
    return ringed(folder, "metal1_open", sides(), sides()[:1] + sides()[2:])


def no_ring(folder):
    return write(folder, "no_ring", device())


def device_outside(folder):
    return ringed(folder, "device_outside", sides(), sides(), dx=8000, tied=False)
