"""Binary-weighted unit capacitor array"""

import dataclasses
import re

from .. import kit, netlist
from ..cell import Cell, Pin
from ..kit import KitError
from ..magic import MimFootprint, Rect, Script

DEVICES = {"cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1"}

# Magic's generator draws MiM units from 2 to 30 um a side
UNIT_MIN, UNIT_MAX = 2000, 30000
BITS_MIN, BITS_MAX = 2, 10

# Tile: the unit, then a band above it holding the metal3 shield and the metal4 top-plate track.
# The kit keeps other metal3 1.2 um from a bottom plate (capm.2b), which sets every gap.
GAP = 1200
SHIELD = 1200
TRACK = 600
STUB = 600

# Bit lanes run in metal2 under the bottom plates, so metal3 covers them from the top plate. A
# via2 must stay 0.1 um clear of capm (capm.8), so each unit drops onto its own lane from the
# plate's right margin, and its own lane is always the rightmost one in its tile.
LANE = 300
LANE_PITCH = 500
LANE_START = 300
VIA2 = 280
VIA2_INSET = 600
PAD = 480

BUS = 400
BUS_PITCH = 800
SPINE = 600
SPINE_GAP = 900
TERMINATION = "T"


def parse_unit(text):
    """WxL in um, as whole nm."""
    found = re.fullmatch(r"\s*([0-9.]+)\s*x\s*([0-9.]+)\s*", str(text))
    if not found:
        raise KitError(f"--unit: {text} is not a unit size such as 4x4")
    try:
        sizes = [float(value) for value in found.groups()]
    except ValueError:
        raise KitError(f"--unit: {text} is not a unit size such as 4x4") from None
    w, l = (kit.nm(size, "--unit") for size in sizes)
    return tuple(unit_side(size, "--unit", text) for size in (w, l))


def unit_side(size, argument, shown):
    """One side of a MiM unit, in nm, within the generator's range and on its 0.01 um grid."""
    if size < UNIT_MIN:
        raise KitError(f"{argument}: {shown} is under the kit's minimum MiM size of {UNIT_MIN / 1000:g} um a side")
    if size > UNIT_MAX:
        raise KitError(f"{argument}: {shown} is over the generator's maximum MiM size of {UNIT_MAX / 1000:g} um a side")
    if size % (2 * kit.GRID):
        raise KitError(f"{argument}: {shown} is not a multiple of 0.01 um")
    return size


def label(bit):
    return "BT" if bit == TERMINATION else f"B{bit}"


def _spread(counts):
    """An order that spreads each group evenly along a line, largest group first on ties."""
    total = sum(counts.values())
    placed = {key: 0 for key in counts}
    order = []
    for position in range(total):
        due = {key: counts[key] * (position + 1) / total - placed[key] for key in counts if placed[key] < counts[key]}
        key = max(due, key=lambda key: (due[key], counts[key], key))
        placed[key] += 1
        order.append(key)
    return order


def assignment(bits, centroid=True):
    """Columns of bits, each listed from the bottom row up.

    Every bit from the one that fills exactly one column upward gets whole columns. The bit that
    fills one column and all smaller bits share the two middle columns, each holding half of every
    group, with B0 in one and the termination unit in the other.
    """
    rows = 2 ** (bits // 2)
    columns = 2 ** bits // rows
    split = rows.bit_length() - 1
    whole = {bit: 2 ** bit // rows for bit in range(split + 1, bits)}
    if not centroid:
        order = [bit for bit in range(bits - 1, -1, -1) for _ in range(2 ** bit)] + [TERMINATION]
        return [order[column * rows:(column + 1) * rows] for column in range(columns)]

    # Mirror the whole columns about the middle, keeping the MSB off the outer columns where possible
    half = _spread({bit: count // 2 for bit, count in whole.items()})
    if half and half[0] == bits - 1:
        other = next((index for index, bit in enumerate(half) if bit != bits - 1), None)
        if other is not None:
            half[0], half[other] = half[other], half[0]

    # Split the one-column bit and the smaller ones over the two middle columns, point-symmetric
    middle = [split] * (rows // 2)
    for bit in range(split - 1, 0, -1):
        middle += [bit] * 2 ** (bit - 1)
    left = middle + [0]
    right = list(reversed(middle + [TERMINATION]))
    return [[bit] * rows for bit in half] + [left, right] + [[bit] * rows for bit in reversed(half)]


@dataclasses.dataclass(frozen=True)
class Tile:
    column: int
    row: int
    bit: object
    dummy: bool


class Layout:
    """The unit tiles, a ring of dummy tiles, the lanes, buses, spine and pins, in nm."""

    def __init__(self, name, header, command, model, footprint, columns, bits):
        self.name, self.header, self.command = name, header, command
        self.model, self.footprint, self.columns, self.bits = model, footprint, columns, bits
        self.rows = len(columns[0])
        self.width = footprint.width + GAP
        self.height = footprint.height + GAP + SHIELD + GAP
        self.tiles = []
        for column in range(-1, len(columns) + 1):
            for row in range(-1, self.rows + 1):
                inside = 0 <= column < len(columns) and 0 <= row < self.rows
                bit = columns[column][row] if inside else None
                self.tiles.append(Tile(column, row, bit, not inside))

        # Give each bit of a column its own lane, in order of its lowest unit
        self.lanes = []
        for column, bits_up in enumerate(columns):
            seen = list(dict.fromkeys(bits_up))
            self.lanes.append({bit: (seen.index(bit), bits_up.index(bit)) for bit in seen})
        most = max(len(lanes) for lanes in self.lanes)
        if LANE_START + (most - 1) * LANE_PITCH + LANE > self.drop_x() - PAD // 2 - kit.RULES["m2_space"]:
            raise KitError(f"--unit: a {footprint.w / 1000:g} um unit is too narrow for the {most} bit lanes "
                           "of the middle columns")

    def drop_x(self):
        """The centre of each unit's via2 onto its plate, right of the capm."""
        return self.footprint.capm().x2 + VIA2_INSET

    def origin(self, column, row):
        return (column + 1) * self.width, (row + 1) * self.height

    def band(self, column, row):
        """The shield and the track of one tile."""
        x, y = self.origin(column, row)
        bottom = y + self.footprint.height + GAP
        shield = Rect(x, bottom, x + self.width, bottom + SHIELD)
        middle = bottom + SHIELD // 2
        track = Rect(x, middle - TRACK // 2, x + self.width, middle + TRACK // 2)
        return shield, track

    def lane(self, column, slot):
        x = self.origin(column, 0)[0] + LANE_START + slot * LANE_PITCH
        return x, x + LANE

    def top_edge(self):
        return self.origin(0, self.rows + 1)[1]

    def buses(self):
        names = [label(bit) for bit in range(self.bits)] + [label(TERMINATION)]
        right = self.origin(len(self.columns) + 1, 0)[0]
        found = {}
        for index, name in enumerate(names):
            y = self.top_edge() + 100 + index * BUS_PITCH
            found[name] = Rect(0, y, right, y + BUS)
        return found

    def spine(self):
        tracks = [self.band(-1, row)[1] for row in range(self.rows)]
        x = -SPINE_GAP - SPINE
        return Rect(x, tracks[0].y1, x + SPINE, tracks[-1].y2)

    def cell(self):
        footprint = self.footprint
        script = Script(self.name, self.header)
        script.comment("make the unit capacitor")
        script.raw(f"set unit [{footprint.generator_call()}]")
        script.raw(f"load {self.name}")

        script.comment("place the units and dummies")
        for tile in self.tiles:
            x, y = self.origin(tile.column, tile.row)
            script.place("unit", f"X{'D' if tile.dummy else 'C'}_{tile.column + 1}_{tile.row + 1}", x, y)

        script.comment("draw each tile's shield, top-plate track and stub")
        for tile in self.tiles:
            x, y = self.origin(tile.column, tile.row)
            shield, track = self.band(tile.column, tile.row)
            script.paint("metal3", shield)
            script.paint("metal4", track)
            side = tile.column in (-1, len(self.columns))
            if not (tile.dummy and side):
                top = footprint.top().moved(x, y)
                script.paint("metal4", Rect(top.x2 - STUB, top.y2 - 300, top.x2, track.y1 + 100))

        script.comment("tie both plates of every dummy to its bottom plate")
        for tile in (tile for tile in self.tiles if tile.dummy):
            x, y = self.origin(tile.column, tile.row)
            top, bottom = footprint.top().moved(x, y), footprint.bottom().moved(x, y)
            middle = (top.y1 + top.y2) // 2
            script.paint("metal4", Rect(top.x2 - 100, middle - 300, bottom.x1 + 100, middle + 300))

        # Fill the gaps between dummy plates and shields, so the ring of dummies is one VSS net
        # that reaches every row's shield
        script.comment("join the dummy ring in metal3")
        last_column, last_row = len(self.columns), self.rows
        for tile in (tile for tile in self.tiles if tile.dummy):
            x, y = self.origin(tile.column, tile.row)
            if tile.column in (-1, last_column) and tile.row < last_row:
                script.paint("metal3", Rect(x, y, x + footprint.width, y + self.height + footprint.height))
            if tile.column in (-1, last_column) and tile.row == last_row:
                script.paint("metal3", Rect(x, y, x + footprint.width, y + footprint.height + GAP + SHIELD))
            if tile.row in (-1, last_row) and tile.column < last_column:
                script.paint("metal3", Rect(x, y, x + self.width + footprint.width, y + footprint.height))

        # Each tile carries the lanes that pass through it, so a missing tile opens them
        script.comment("draw each tile's lane pieces and drop its own bit onto its plate")
        buses = self.buses()
        for tile in self.tiles:
            if not 0 <= tile.column < len(self.columns) or tile.row < 0:
                continue
            x, y = self.origin(tile.column, tile.row)
            for bit, (slot, lowest) in self.lanes[tile.column].items():
                if lowest > tile.row:
                    continue
                x1, x2 = self.lane(tile.column, slot)
                script.paint("metal2", Rect(x1, y, x2, y + self.height))
                if bit == tile.bit:
                    drop = x + self.drop_x()
                    middle = y + footprint.height // 2
                    script.paint("metal2", Rect(x1, middle - LANE // 2, drop, middle + LANE // 2))
                    script.paint("metal2", Rect.centred(drop, middle, PAD, LANE))
                    script.paint("via2", Rect.centred(drop, middle, VIA2, VIA2))

        script.comment("run the lanes on to their buses")
        for column, lanes in enumerate(self.lanes):
            for bit, (slot, lowest) in lanes.items():
                x1, x2 = self.lane(column, slot)
                bus = buses[label(bit)]
                middle = (bus.y1 + bus.y2) // 2
                script.paint("metal2", Rect(x1, self.top_edge(), x2, bus.y2))
                script.paint("via2", Rect.centred((x1 + x2) // 2, middle, VIA2, VIA2))

        script.comment("draw the bit buses")
        for rect in buses.values():
            script.paint("metal3", rect)

        script.comment("join the rows' top-plate tracks at the left")
        spine = self.spine()
        script.paint("metal4", spine)
        for row in range(self.rows):
            track = self.band(-1, row)[1]
            script.paint("metal4", Rect(spine.x1, track.y1, track.x1 + 100, track.y2))

        script.comment("label the ports")
        pins = []
        ports = [label(bit) for bit in range(self.bits)] + [label(TERMINATION), "TOP", "VSS"]
        corner = footprint.plate().moved(*self.origin(-1, -1))
        for index, port in enumerate(ports, start=1):
            layer, rect = {"TOP": ("metal4", spine), "VSS": ("metal3", corner)}.get(port, ("metal3", buses.get(port)))
            direction = "inout"
            script.port(port, layer, rect, index, direction)
            pins.append(Pin(port, direction, {"metal3": "met3", "metal4": "met4"}[layer], rect))

        devices = []
        w, l = footprint.w, footprint.l
        for tile in self.tiles:
            instance = f"{'D' if tile.dummy else 'C'}_{tile.column + 1}_{tile.row + 1}"
            nets = ("VSS", "VSS") if tile.dummy else ("TOP", label(tile.bit))
            devices.append((instance, nets, self.model, w, l))
        spice = netlist.subckt(self.name, ports, devices, self.header)
        return Cell(self.name, self.command, spice, script.text(), pins)


def default_name(dev, bits, w, l, centroid):
    def text(value):
        return f"{value / 1000:g}".replace(".", "p")
    return f"caparray_{dev}_b{bits}_u{text(w)}x{text(l)}" + ("_cc" if centroid else "")


def caparray(dev="cap_mim_m3_1", bits=8, unit="4x4", centroid=True, name=None, kit_name=kit.KIT):
    """2^bits unit capacitors in binary groups and a termination unit, in a ring of dummy units."""
    return plan(dev, bits, unit, centroid, name, kit_name).cell()


def plan(dev="cap_mim_m3_1", bits=8, unit="4x4", centroid=True, name=None, kit_name=kit.KIT):
    kit.check_kit(kit_name)
    short = dev[len(kit.PREFIX):] if dev.startswith(kit.PREFIX) else dev
    if short not in DEVICES:
        raise KitError(f"--dev: unknown capacitor {dev} (known: {', '.join(DEVICES)})")
    if isinstance(bits, bool) or not isinstance(bits, int):
        raise KitError(f"--bits: {bits} is not a whole number")
    if not BITS_MIN <= bits <= BITS_MAX:
        raise KitError(f"--bits: {bits} is outside {BITS_MIN} to {BITS_MAX}")
    w, l = parse_unit(unit)

    default = default_name(short, bits, w, l, centroid)
    name = name or default
    command = (f"jc caparray --dev {short} --bits {bits} --unit {w / 1000:g}x{l / 1000:g}"
               + (" --centroid" if centroid else "") + (f" --name {name}" if name != default else ""))
    header = f"{name}: generated by jacketcells ({command}); edit the generator, not this file"
    return Layout(name, header, command, DEVICES[short], MimFootprint(w, l), assignment(bits, centroid), bits)


def picture(columns):
    """The assignment as text, top row first, with D for the dummy ring."""
    width = 2
    ring = " ".join(["D".rjust(width)] * (len(columns) + 2))
    lines = [ring]
    for row in range(len(columns[0]) - 1, -1, -1):
        cells = ["D"] + [str(column[row]) for column in columns] + ["D"]
        lines.append(" ".join(cell.rjust(width) for cell in cells))
    return "\n".join(lines + [ring])
