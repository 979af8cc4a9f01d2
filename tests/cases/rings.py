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


def resistor(kind="poly"):
    """A resistor body in the middle of the ring: poly or n-diffusion under its marker."""
    body = db.Box(3000, 2500, 7000, 3500)
    return {kind: [body], f"{kind}.res": [db.Box(3500, 2500, 6500, 3500)]}


def fill(layout, cell, layers):
    for layer, boxes in layers.items():
        index = layout.layer(*kit.GDS_LAYERS[layer])
        for box in boxes:
            cell.shapes(index).insert(box)


def block(folder, name, children, placed=None):
    """A top cell holding ring cells side by side, each given as (name, layers), in the order given.

    placed holds layers that the top cell draws itself.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for index, (child_name, layers) in enumerate(children):
        child = layout.create_cell(child_name)
        fill(layout, child, layers)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(index * 20000, 0)))
    fill(layout, top, placed or {})
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def ring_layers(tap, metal, contents):
    return {**contents, "tap": tap, "met1": metal}


def closed_and_open(folder, open_first):
    """One closed and one open ring cell, the open one first or second."""
    closed = ("closed_group", ring_layers(sides(), sides(), device()))
    opened = ("open_group", ring_layers(split_right(1), split_right(1), device()))
    return block(folder, "closed_and_open", [opened, closed] if open_first else [closed, opened])


def resistor_ring(folder, kind):
    return block(folder, f"{kind}_ring", [(f"{kind}_group", ring_layers(sides(), sides(), resistor(kind)))])


def empty_ring(folder):
    """A closed ring around a device beside a closed ring around nothing."""
    return block(folder, "empty_ring", [("device_group", ring_layers(sides(), sides(), device())),
                                        ("empty_group", ring_layers(sides(), sides(), {}))])


def unringed(folder, resistor_left=False):
    """A closed ring cell, and a gate and a higher resistor body that the top cell draws beyond it.

    The gate lies left of the resistor body, or right of it with resistor_left.
    """
    gate_x, body_x = (24000, 14000) if resistor_left else (14000, 24000)
    beyond = {"diff": [db.Box(gate_x, 2500, gate_x + 2000, 3500)],
              "poly": [db.Box(gate_x + 900, 2000, gate_x + 1100, 4000), db.Box(body_x, 4500, body_x + 4000, 5500)],
              "poly.res": [db.Box(body_x + 500, 4500, body_x + 3500, 5500)]}
    return block(folder, "unringed", [("device_group", ring_layers(sides(), sides(), device()))], placed=beyond)


def nested(folder, wrapper_first):
    """An open ring cell inside a larger wrapper cell without a ring, the wrapper made first or last.

    The wrapper's name sorts before the ring cell's, so only the smaller box can name the ring cell.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("nested")
    names = ["a_row", "open_group"] if wrapper_first else ["open_group", "a_row"]
    made = {name: layout.create_cell(name) for name in names}
    wrapper, opened = made["a_row"], made["open_group"]
    fill(layout, opened, ring_layers(split_right(1), split_right(1), device()))
    fill(layout, wrapper, {"met1": [db.Box(30000, 0, 31000, 1000)]})
    wrapper.insert(db.CellInstArray(opened.cell_index(), db.Trans(1000, 0)))
    top.insert(db.CellInstArray(wrapper.cell_index(), db.Trans(0, 1000)))
    path = Path(folder) / "nested.gds"
    layout.write(str(path))
    return path
