"""Snaked resistors"""

import dataclasses

from .. import kit, netlist
from ..cell import Cell, Pin
from ..kit import KitError
from ..magic import Rect, Script
from ..primitives import ring as rings
from ..primitives.units import RAIL, RAIL_GAP, RING_CLEARANCE, VIA

PORTS = ("PLUS", "MINUS", "BODY")
MCON = kit.RULES["mcon_size"]

# Metal1 from a terminal to its rail, and how far it runs past the mcon on the terminal
DROP = 260
DROP_END = 60

# The longest segment and the most segments that are drawn. A 100 um segment is already taller than
# the whole bias cell, and 200 segments of n-diffusion make a cell 160 um wide.
SEGMENT_MAX = 100000
SEGMENTS_MAX = 200

# Magic's generator halves a segment's length, so a length off the 10 nm grid misplaces its bends
# (17.505 um in five segments extracted as 85.89 um, not 85.005 um)
STEP = 2 * kit.GRID


@dataclasses.dataclass(frozen=True)
class Model:
    """What Magic's generator draws for one resistor model, and how Magic extracts it, in nm.

    A snake's first and last segments run on by clearance before their end material. An end
    contact's centre lies reach past the end of the body, and the end material stops head past it.
    lead is the li over a snake's end contact (half width, then its bottom and top from the contact
    centre). strap is the metal1 over a straight device's end contact (half width, then its bottom
    and top from the end of the body). A straight device's body is drawn shrink shorter than l, and
    the extraction rule adds offset to the length that Magic measures. least is the generator's lmin.
    """

    name: str
    width: int
    spacing: int
    clearance: int
    reach: int
    head: int
    lead: tuple
    strap: tuple
    shrink: int
    offset: int
    least: int


MODELS = {
    model.name: model
    for model in (
        Model("sky130_fd_pr__res_xhigh_po_1p41", width=1410, spacing=480, clearance=520, reach=1985, head=175,
              lead=(705, -1985, 175), strap=(655, 25, 2130), shrink=160, offset=160, least=500),
        Model("sky130_fd_pr__res_generic_nd", width=500, spacing=300, clearance=220, reach=370, head=145,
              lead=(270, -85, 85), strap=(250, 55, 485), shrink=0, offset=0, least=2100),
    )
}


def model(name):
    full = name if str(name).startswith(kit.PREFIX) else kit.PREFIX + str(name)
    if full not in MODELS:
        raise KitError(f"model: unknown resistor {name} (known: {', '.join(MODELS)})")
    return MODELS[full]


@dataclasses.dataclass(frozen=True)
class SnakeFootprint:
    """Where Magic's generator puts a resistor of segments segments, each segment long, in nm.

    Offsets are from the lower-left corner of the cell's bounding box, which is where getcell
    places it. The first segment is the leftmost, with its end contact at the bottom. One segment
    is a straight device, whose end contacts carry metal1; a snake's end contacts carry only li.
    """

    model: Model
    segment: int
    segments: int

    @property
    def snake(self):
        return self.segments > 1

    @property
    def extracted(self):
        """The l that Magic extracts: every segment, the gaps between them, both end clearances and
        the extraction rule's offset, less one w for each bend, because Magic counts each corner
        square as half a square."""
        model = self.model
        if not self.snake:
            return self.segment
        return (self.segments * self.segment + (self.segments - 1) * (model.spacing - model.width)
                + 2 * model.clearance + model.offset)

    @property
    def terminal_layer(self):
        return "locali" if self.snake else "metal1"

    @property
    def _pitch(self):
        return self.model.width + self.model.spacing

    @property
    def _half_width(self):
        model = self.model
        return (self.segments - 1) * self._pitch // 2 + max(model.width // 2, model.lead[0], model.strap[0])

    @property
    def _end(self):
        """The end of the first segment's body below the middle of the segments."""
        if self.snake:
            return self.segment // 2 + self.model.clearance
        return (self.segment - self.model.shrink) // 2

    @property
    def _below(self):
        return self._end + self.model.reach + self.model.head

    @property
    def _above(self):
        return self.segment // 2 if self.snake and self.segments % 2 == 0 else self._below

    @property
    def width(self):
        return 2 * self._half_width

    @property
    def height(self):
        return self._below + self._above

    def box(self):
        return Rect(0, 0, self.width, self.height)

    def _placed(self, x1, y1, x2, y2):
        return Rect(x1 + self._half_width, y1 + self._below, x2 + self._half_width, y2 + self._below)

    def _x(self, index):
        return (2 * index - (self.segments - 1)) * self._pitch // 2

    def terminals(self):
        """Li over the first and the last end contact (metal1 for a straight device)."""
        if self.snake:
            half, low, high = self.model.lead
            centre = self._end + self.model.reach
            low, high = centre + low, centre + high
        else:
            half, low, high = self.model.strap
            low, high = self._end + low, self._end + high
        first, last = self._x(0), self._x(self.segments - 1)
        start = self._placed(first - half, -high, first + half, -low)
        if self.segments % 2:
            return start, self._placed(last - half, low, last + half, high)
        return start, self._placed(last - half, -high, last + half, -low)

    def terminal_up(self):
        """Whether the last end contact is at the top."""
        return self.segments % 2 == 1

    def generator_call(self):
        return (f"magic::gencell_makecell sky130::{self.model.name} w {self.model.width / 1000:g} "
                f"l {self.segment / 1000:g} nx {self.segments} snake 1 guard 0")


def _length(value, argument):
    length = kit.nm(value, argument)
    if length <= 0:
        raise KitError(f"{argument}: {value} um is not a positive length")
    return length


def _count(segments):
    if isinstance(segments, bool) or not isinstance(segments, int):
        raise KitError(f"segments: {segments!r} is not a whole number")
    if segments < 1:
        raise KitError(f"segments: {segments} is under 1")
    if segments > SEGMENTS_MAX:
        raise KitError(f"segments: {segments} is over the {SEGMENTS_MAX} that are drawn")
    return segments


def least_segment(found, segments):
    """A snake's segment holds both of its bends, and no segment is under the generator's lmin."""
    return max(found.least, 2 * found.width) if segments > 1 else found.least


def fit(name, w, l, segments):
    """The footprint whose extracted l is nearest l (in um), the shorter segment on a tie."""
    found = model(name)
    width = _length(w, "w")
    if width != found.width:
        raise KitError(f"w: {w} um is not the {found.width / 1000:g} um of {found.name}")
    wanted = _length(l, "l")
    count = _count(segments)

    # Step the segment on the generator's grid, so the extracted l moves by segments steps
    below = SnakeFootprint(found, STEP, count)
    rest = below.extracted - count * STEP
    shorter = (wanted - rest) // (count * STEP) * STEP
    candidates = [SnakeFootprint(found, length, count) for length in (shorter, shorter + STEP) if length > 0]
    if not candidates:
        candidates = [below]
    best = min(candidates, key=lambda footprint: (abs(footprint.extracted - wanted), footprint.segment))

    least = least_segment(found, count)
    if best.segment > SEGMENT_MAX:
        raise KitError(f"l: {l} um in {count} segments needs {best.segment / 1000:g} um segments, over the "
                       f"longest of {SEGMENT_MAX / 1000:g} um that is drawn; give more segments")
    if best.segment < least:
        raise KitError(f"l: {l} um in {count} segments needs {best.segment / 1000:g} um segments, "
                       f"under the least of {least / 1000:g} um")
    return best


def segment_length(name, w, l, segments):
    """The segment length and the extracted l in nm that give l (in um) as closely as the grid allows."""
    found = fit(name, w, l, segments)
    return found.segment, found.extracted


def resistor(name, model, w, l, segments, header, command):
    """A snaked resistor of model, w and l in um, drawn by Magic's generator in a p-tap ring.

    The segments are sized so that Magic extracts l as closely as the grid allows. PLUS (the first
    end contact) and MINUS are metal2 rails across the ring, and BODY is the ring's bottom metal1.
    """
    footprint = fit(model, w, l, segments)
    box = footprint.box()
    first, last = footprint.terminals()

    # Run the rails under the box, and one over it when the last contact is at the top
    x1, x2 = box.x1 - RAIL, box.x2 + RAIL
    step = RAIL + RAIL_GAP
    near = Rect(x1, box.y1 - step, x2, box.y1 - RAIL_GAP)
    if footprint.terminal_up():
        rails = {"PLUS": near, "MINUS": Rect(x1, box.y2 + RAIL_GAP, x2, box.y2 + step)}
    else:
        rails = {"PLUS": near, "MINUS": near.moved(0, -step)}

    region = box
    for rail in rails.values():
        region = region.union(rail)
    guard = rings.Ring("p", region, RING_CLEARANCE, rings.pitch())
    shift = (-guard.extent().x1, -guard.extent().y1)

    def moved(rect):
        return rect.moved(*shift)

    script = Script(name, header)
    script.comment("make the resistor")
    script.raw(f"set unit [{footprint.generator_call()}]")
    script.raw(f"load {name}")
    script.place("unit", "XR", *shift)

    script.comment("draw the rails")
    for rail in rails.values():
        script.paint("metal2", moved(rail))

    script.comment("drop the end contacts onto their rails")
    for port, terminal in (("PLUS", first), ("MINUS", last)):
        rail = rails[port]
        x = (terminal.x1 + terminal.x2) // 2
        y = (terminal.y1 + terminal.y2) // 2 // kit.GRID * kit.GRID
        middle = (rail.y1 + rail.y2) // 2
        up = middle > y
        via = Rect.centred(x, middle, VIA, VIA)
        pad = via.grown(0, 30)
        if footprint.snake:
            contact = Rect.centred(x, y, MCON, MCON)
            script.paint("mcon", moved(contact))
            start = contact.y1 - DROP_END if up else contact.y2 + DROP_END
        else:
            start = y
        low, high = (start, pad.y2) if up else (pad.y1, start)
        script.paint("metal1", moved(Rect(x - DROP // 2, low, x + DROP // 2, high)))
        script.paint("via1", moved(via))

    placed_ring = rings.Ring("p", moved(region), RING_CLEARANCE, rings.pitch())
    placed_ring.draw(script)

    script.comment("label the ports")
    pins = []
    for index, port in enumerate(PORTS, start=1):
        if port == "BODY":
            layer, rect = "metal1", placed_ring.sides(rings.METAL_WIDTH)[0]
        else:
            layer, rect = "metal2", moved(rails[port])
        script.port(port, layer, rect, index, "inout")
        pins.append(Pin(port, "inout", {"metal1": "met1", "metal2": "met2"}[layer], rect))

    device = ("R", PORTS, footprint.model.name, footprint.model.width, kit.nm(l, "l"))
    spice = netlist.subckt(name, PORTS, [device], header)
    extent = placed_ring.extent()
    return Cell(name, command, spice, script.text(), pins, (extent.x2, extent.y2))
