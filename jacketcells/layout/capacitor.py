"""Banks of MiM units"""

from .. import kit, netlist
from ..cell import Cell, Pin
from ..kit import KitError
from ..magic import MimFootprint, Rect, Script
from ..primitives.caparray import unit_side

PORTS = ("TOP", "BOTTOM")
MODEL = "sky130_fd_pr__cap_mim_m3_1"

RAIL = 300
BAND = 800
VIA2 = 280
VIA3 = 400

# Other metal3 keeps 1.34 um from a capm (capm.11). The bottom plate runs 0.2 um past the capm, so
# the top plate's metal3 strip sits 1.2 um over the plates.
PLATE_CLEARANCE = 1200

# Metal4 from each top plate up to the strips over the row
RISER = 2000

# Vias between the stacked top strips, and from the bottom plates onto their rail
VIA_PITCH = 4000


def bank(name, w, l, units, header, command):
    """units MiM capacitors of w x l um side by side, their bottom plates abutted on metal3.

    The top plates (metal4) rise to a bus over the row, which a metal3 strip and the TOP rail on
    metal2 follow. The bottom plates run down onto the BOTTOM rail under the row. Both rails span
    the cell, so that the level above reaches them from either end.
    """
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise KitError(f"{name}: {units} units given, a whole number of at least 1 needed")
    footprint = MimFootprint(*(unit_side(kit.nm(size, f"{name} {key}"), f"{name} {key}", f"{size:g} um")
                               for key, size in (("w", w), ("l", l))))
    width = units * footprint.width

    # Bottom band, the row on it, then the top strips; each rail pin is the outer edge of its band
    band = Rect(0, 0, width, BAND)
    row_y = band.y2
    row_top = row_y + footprint.height
    strip = Rect(0, row_top + PLATE_CLEARANCE, width, row_top + PLATE_CLEARANCE + BAND)
    bottom = Rect(0, 0, width, RAIL)
    top = Rect(0, strip.y2 - RAIL, width, strip.y2)

    script = Script(name, header)
    script.comment("make the unit capacitor")
    script.raw(f"set unit [{footprint.generator_call()}]")
    script.raw(f"load {name}")

    script.comment("place the units")
    origins = [index * footprint.width for index in range(units)]
    for index, x in enumerate(origins, start=1):
        script.place("unit", f"XC{index}", x, row_y)

    script.comment("run each top plate up to the bus")
    for x in origins:
        plate = footprint.top().moved(x, row_y)
        middle = (plate.x1 + plate.x2) // 2
        script.paint("metal4", Rect(middle - RISER // 2, plate.y2 - RISER, middle + RISER // 2, strip.y2))
    script.paint("metal4", strip)

    script.comment("stack the top strips")
    script.paint("metal3", strip)
    script.paint("metal2", strip)
    middle = (strip.y1 + strip.y2) // 2
    for x in range(VIA_PITCH // 2, width - VIA3, VIA_PITCH):
        script.paint("via3", Rect.centred(x, middle, VIA3, VIA3))
    for x in range(VIA_PITCH, width - VIA2, VIA_PITCH):
        script.paint("via2", Rect.centred(x, middle, VIA2, VIA2))

    script.comment("drop the bottom plates onto their rail")
    script.paint("metal3", band)
    script.paint("metal2", band)
    for x in range(VIA_PITCH // 2, width - VIA2, VIA_PITCH):
        script.paint("via2", Rect.centred(x, BAND // 2, VIA2, VIA2))

    pins = [Pin("TOP", "inout", "met2", top), Pin("BOTTOM", "inout", "met2", bottom)]
    devices = [(f"C{index}", PORTS, MODEL, footprint.w, footprint.l) for index in range(1, units + 1)]
    spice = netlist.subckt(name, PORTS, devices, header)
    return Cell(name, command, spice, script.text(), pins, (width, top.y2))
