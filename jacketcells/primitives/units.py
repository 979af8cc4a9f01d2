"""Rows of unit devices"""

import dataclasses

from .. import kit, netlist
from ..cell import Cell, Pin
from ..magic import Rect, Script
from . import ring as rings

RAIL = 300
RAIL_GAP = 200
VIA = kit.RULES["via1_magic"]
VIA2 = 280
STRAP = 400
STRAP_SPACE = 300

# Straps run this far past their end rails, which gives via2 its metal3 enclosure
STRAP_END = 100
ROW_GAP = 500
RING_CLEARANCE = 500

# The kit sets no limit on a row's length, so this cap is the project's own. Past it the linear
# gradient that the common centroid cancels no longer describes the row, and the cell should fold.
MAX_UNITS = 64

# Stack tracks end this far past their vias, and two on one level keep this gap
TRACK_END = 50
TRACK_SPACE = 300


@dataclasses.dataclass(frozen=True)
class Wiring:
    """How the units of one cell meet its rails and ports."""

    rails: dict
    gates: dict
    flipped: frozenset
    ports: tuple
    directions: dict
    nets: dict
    ties: tuple = ()
    straps_left: tuple = ()
    straps_right: tuple = ()
    series: str = None
    # Flip every other dummy from each row end, so that the dummies' tie plates (on B) lie as much
    # under the upper rails as under the lower ones, and the two halves of a pair see the same bulk
    balanced_dummies: bool = False


def least_width(footprint, split=False):
    """The narrowest finger that holds the source and drain rails and clears the gate rails."""
    offset = (RAIL + RAIL_GAP) * (3 if split else 2) // 2
    inside = 2 * (offset + VIA // 2 + 30)
    clear = 2 * (offset + RAIL // 2 + kit.RULES["m2_space"] - footprint.pad_gap + (RAIL - VIA) // 2)
    return max(inside, clear)


@dataclasses.dataclass
class _Unit:
    letter: str
    instance: str
    x: int
    y: int
    flip: bool
    row: int
    source_left: bool


class Layout:
    """One or two rows of units with their rails, straps, dummy ties and ring, in nm.

    footprint is the widest unit's, which the dummies take and the rails are placed from. A letter
    given its own footprint in footprints has its units drawn at that width, with every unit's
    diffusion centred on its row's middle line.
    """

    def __init__(self, name, header, command, device, footprint, units, ring_kind, contact_pitch, wiring,
                 footprints=None):
        self.name, self.header, self.command = name, header, command
        self.device, self.footprint = device, footprint
        self.footprints = footprints or {}
        if any(own.w > footprint.w or own.l != footprint.l for own in self.footprints.values()):
            raise ValueError(f"{name}: a unit is wider or longer than the row's footprint")
        self.units, self.ring_kind, self.contact_pitch = units, ring_kind, contact_pitch
        self.wiring = wiring
        self.step = footprint.diff_width + kit.RULES["diff_space"]
        self.row_width = (len(units[0]) - 1) * self.step + footprint.diff_width
        self.straps = len(units) > 1
        reach = RAIL + (len(wiring.straps_left) * (STRAP + STRAP_SPACE) if self.straps else 0)
        self.rail_x = (-reach, self.row_width + reach)

        # Stack the rows as if every unit had the widest width, so that wide units in neighbouring rows
        # keep the gap of an equal-width cell whichever device is narrower
        first = self._slots(0, (footprint.w, footprint.w))
        self.row_pitch = first["above"].y2 - first["below"].y1 + ROW_GAP
        self.placed = []
        counts = {}
        for row, text in enumerate(units):
            start = len(text) - len(text.lstrip("D"))
            for index, letter in enumerate(text):
                counts[letter] = counts.get(letter, 0) + 1
                top_dummy = letter == "D" and row > 0
                if letter == "D" and wiring.balanced_dummies:
                    # Outermost dummies as the row's own (unflipped in the bottom row), the next ones the other way
                    from_end = min(index, len(text) - 1 - index)
                    top_dummy = (row > 0) != (from_end % 2 == 1)

                # Alternate source and drain strips, so neighbours face drain to drain or source to source
                # and both row ends show a source
                inset = (footprint.w - self.unit_footprint(letter).w) // 2
                self.placed.append(_Unit(letter, f"X{letter}{counts[letter]}", index * self.step,
                                         row * self.row_pitch + inset, letter in wiring.flipped or top_dummy, row,
                                         (index - start) % 2 == 0))
        self.nets = {unit.instance: wiring.nets[unit.letter] for unit in self.placed}

        # Chain the stack's units from left to right, from the drain rail down to the source rail
        if wiring.series:
            stack = [unit for unit in self.placed if unit.letter == wiring.series]
            drain, gate, source, bulk = wiring.nets[wiring.series]
            nodes = [drain] + [f"N{index}" for index in range(1, len(stack))] + [source]
            for index, unit in enumerate(stack):
                self.nets[unit.instance] = (nodes[index], gate, nodes[index + 1], bulk)

    def unit_footprint(self, letter):
        return self.footprints.get(letter, self.footprint)

    def gate_widths(self):
        """Widths of the units whose gate pads the rail above and the rail below reach."""
        found = []
        for flipped in (False, True):
            widths = {self.unit_footprint(letter).w for letter in self.wiring.gates
                      if (letter in self.wiring.flipped) == flipped}
            if len(widths) > 1:
                raise ValueError(f"{self.name}: units of several widths share one gate rail")
            found.append(widths.pop() if widths else self.footprint.w)
        return tuple(found)

    def _slots(self, base, gate_widths=None):
        """Rail positions of the row whose widest diffusion starts at base: three or four over it, one
        above, one below."""
        width = self.footprint.w
        middle = base + width // 2
        offset = RAIL + RAIL_GAP
        rise = self.footprint.pad().y1 - self.footprint.diff_y - width + VIA // 2
        upper, lower = gate_widths or self.gate_widths()
        above, below = middle + upper // 2 + rise, middle - lower // 2 - rise
        x1, x2 = self.rail_x
        wide, near = offset * 3 // 2, offset // 2
        return {
            "top": Rect(x1, middle + wide - RAIL // 2, x2, middle + wide + RAIL // 2),
            "upper_middle": Rect(x1, middle + near - RAIL // 2, x2, middle + near + RAIL // 2),
            "lower_middle": Rect(x1, middle - near - RAIL // 2, x2, middle - near + RAIL // 2),
            "bottom": Rect(x1, middle - wide - RAIL // 2, x2, middle - wide + RAIL // 2),
            "upper": Rect(x1, middle + offset - RAIL // 2, x2, middle + offset + RAIL // 2),
            "middle": Rect(x1, middle - RAIL // 2, x2, middle + RAIL // 2),
            "lower": Rect(x1, middle - offset - RAIL // 2, x2, middle - offset + RAIL // 2),
            "above": Rect(x1, above - RAIL // 2, x2, above + RAIL // 2),
            "below": Rect(x1, below - RAIL // 2, x2, below + RAIL // 2),
        }

    def _rails(self, base):
        slots = self._slots(base)
        return {net: slots[slot] for slot, net in self.wiring.rails.items()}

    def _box(self, unit):
        """The unit's bounding box, placed so that its diffusion sits at x .. x + L + 0.58, y .. y + w."""
        footprint = self.unit_footprint(unit.letter)
        x = unit.x - footprint.diff_x
        y = unit.y - (footprint.height - footprint.diff_y - footprint.w if unit.flip else footprint.diff_y)
        return Rect(x, y, x + footprint.width, y + footprint.height)

    def _shape(self, unit, rect):
        """A shape given in the generator cell's own frame, moved (and flipped) onto the unit."""
        box = self._box(unit)
        height = self.unit_footprint(unit.letter).height
        if unit.flip:
            rect = Rect(rect.x1, height - rect.y2, rect.x2, height - rect.y1)
        return rect.moved(box.x1, box.y1)

    def strap_runs(self):
        """Metal3 straps joining each net's rails in both rows, at both row ends."""
        if not self.straps:
            return []
        bottom, top = self._rails(0), self._rails((len(self.units) - 1) * self.row_pitch)
        found = []
        wiring = self.wiring
        for order, sign, start in ((wiring.straps_left, -1, 0), (wiring.straps_right, 1, self.row_width)):
            for index, net in enumerate(order):
                centre = start + sign * (RAIL + STRAP_SPACE + index * (STRAP + STRAP_SPACE) + STRAP // 2)
                low, high = bottom[net], top[net]
                found.append((net, Rect(centre - STRAP // 2, low.y1 - STRAP_END, centre + STRAP // 2, high.y2 + STRAP_END),
                              [(centre, (low.y1 + low.y2) // 2), (centre, (high.y1 + high.y2) // 2)]))
        return found

    def tie_runs(self):
        """Metal2 pieces past both row ends that join rails of one net lying next to each other."""
        found = []
        for row in range(len(self.units)):
            rails = self._rails(row * self.row_pitch)
            for first, second in self.wiring.ties:
                low, high = sorted((rails[first], rails[second]), key=lambda rect: rect.y1)
                between = [net for net, rect in rails.items() if low.y2 <= rect.y1 and rect.y2 <= high.y1]
                if between:
                    raise ValueError(f"{self.name}: rails {', '.join(between)} lie between {first} and {second}")
                for x in (self.rail_x[0], self.rail_x[1] - RAIL):
                    found.append(Rect(x, low.y1, x + RAIL, high.y2))
        return found

    def _terminals(self, unit):
        """The unit's source and drain strips in place, with the net that each must reach."""
        left, right = (self._shape(unit, strip) for strip in self.unit_footprint(unit.letter).strips())
        source, drain = (left, right) if unit.source_left else (right, left)
        drain_net, _, source_net, _ = self.nets[unit.instance]
        return [(source, source_net), (drain, drain_net)]

    def stack_runs(self):
        """Metal2 tracks under the row that join the stack's units, packed onto as few levels as fit.

        Each run is (net, track, via centres, metal1 drops from the strips down to the track).
        """
        if not self.wiring.series:
            return []
        ends = {}
        for unit in self.placed:
            if unit.letter == self.wiring.series:
                for strip, net in self._terminals(unit):
                    if net not in self.wiring.rails.values():
                        ends.setdefault(net, []).append(strip)
        reach = VIA // 2 + TRACK_END
        spans = []
        for net, strips in ends.items():
            centres = [(strip.x1 + strip.x2) // 2 for strip in strips]
            spans.append((min(centres) - reach, max(centres) + reach, net))
        spans.sort()

        # Fill the levels downward from just under the diffusion, first fit
        slots = self._slots(0)
        top = slots["below"] if "below" not in self.wiring.rails else slots["below"].moved(0, -(RAIL + RAIL_GAP))
        levels, found = [], []
        for start, end, net in spans:
            level = next((index for index, last in enumerate(levels) if last + TRACK_SPACE <= start), len(levels))
            if level == len(levels):
                levels.append(end)
            levels[level] = end
            track = Rect(start, top.y1, end, top.y2).moved(0, -level * (RAIL + RAIL_GAP))
            middle = (track.y1 + track.y2) // 2
            points, drops = [], []
            for strip in ends[net]:
                x = (strip.x1 + strip.x2) // 2
                points.append((x, middle))
                drops.append(Rect(strip.x1, middle, strip.x2, strip.y1 + RAIL))
            found.append((net, track, points, drops))
        return found

    def cell(self):
        footprint = self.footprint
        wiring = self.wiring
        rails = [self._rails(row * self.row_pitch) for row in range(len(self.units))]

        # Ring around units, rails and straps
        region = next(iter(rails[0].values()))
        stack = self.stack_runs()
        for rail in (rail for row_rails in rails for rail in row_rails.values()):
            region = region.union(rail)
        for _, track, points, _ in stack:
            region = region.union(track.grown(0, (VIA + 60 - RAIL) // 2))
        for unit in self.placed:
            region = region.union(self._box(unit))
        guard = rings.Ring(self.ring_kind, region, RING_CLEARANCE, self.contact_pitch)
        shift = (-guard.extent().x1, -guard.extent().y1)

        def moved(rect):
            return rect.moved(*shift)

        # Name one generator cell a width: unit alone, else unit_a, unit_b, with the dummies on the widest
        variables = {}
        if set(self.footprints.values()) - {footprint}:
            for letter, own in sorted(self.footprints.items()):
                variables.setdefault(own, f"unit_{letter.lower()}")
        variables.setdefault(footprint, "unit")

        script = Script(self.name, self.header)
        script.comment("make the unit device" if len(variables) == 1 else "make a unit device for each width")
        for own, variable in variables.items():
            script.raw(f"set {variable} [{own.generator_call()}]")
        script.raw(f"load {self.name}")
        for row, text in enumerate(self.units):
            script.comment(f"place row {row + 1} in the order {text}")
            for unit in (unit for unit in self.placed if unit.row == row):
                box = moved(self._box(unit))
                script.place(variables[self.unit_footprint(unit.letter)], unit.instance, box.x1, box.y1, unit.flip)

        script.comment("draw the rails")
        for row_rails in rails:
            for rail in row_rails.values():
                script.paint("metal2", moved(rail))
        if wiring.ties:
            script.comment("join the rails of one net past the row ends")
            for tie in self.tie_runs():
                script.paint("metal2", moved(tie))

        script.comment("drop the drains, sources and gates onto their rails")
        for unit in self.placed:
            if unit.letter == "D":
                continue
            own = self.unit_footprint(unit.letter)
            row_rails = rails[unit.row]
            for strip, net in self._terminals(unit):
                if net not in row_rails:
                    if unit.letter != wiring.series:
                        raise ValueError(f"{self.name}: {unit.instance} has no rail for {net}")
                    continue
                rail = row_rails[net]
                via = Rect.centred((strip.x1 + strip.x2) // 2, (rail.y1 + rail.y2) // 2, VIA, VIA)
                script.paint("metal1", moved(via.grown(0, 30)))
                script.paint("via1", moved(via))
            gate = self._shape(unit, own.pad())
            rail = row_rails[wiring.gates[unit.letter]]
            via = Rect.centred((gate.x1 + gate.x2) // 2, (rail.y1 + rail.y2) // 2, VIA, VIA)
            script.paint("metal1", moved(via.grown(30, 0)))
            script.paint("via1", moved(via))

        if stack:
            script.comment("chain the stack on tracks under the row")
            for _, track, points, drops in stack:
                script.paint("metal2", moved(track))
                for drop in drops:
                    script.paint("metal1", moved(drop))
                for x, y in points:
                    via = Rect.centred(x, y, VIA, VIA)
                    script.paint("metal1", moved(via.grown(0, 30)))
                    script.paint("via1", moved(via))

        if self.straps:
            script.comment("join the rows with straps at both ends")
            for net, strap, points in self.strap_runs():
                script.paint("metal3", moved(strap))
                for x, y in points:
                    script.paint("via2", moved(Rect.centred(x, y, VIA2, VIA2)))

        # Short each dummy's gate, source and drain over its gate end, then run the strips to the ring.
        # Top-row dummies are flipped and run up, so the top row mirrors the bottom one.
        script.comment("tie the dummies to the ring")
        inner_top = guard.centre.y2 - rings.METAL_WIDTH // 2
        inner_bottom = guard.centre.y1 + rings.METAL_WIDTH // 2
        for unit in self.placed:
            if unit.letter != "D":
                continue
            own = self.unit_footprint(unit.letter)
            strip_left, strip_right = (self._shape(unit, strip) for strip in own.strips())
            gate = self._shape(unit, own.pad())
            if unit.flip:
                script.paint("metal1", moved(Rect(strip_left.x1, gate.y1, strip_right.x2, strip_left.y1 + 100)))
            else:
                script.paint("metal1", moved(Rect(strip_left.x1, strip_left.y2 - 100, strip_right.x2, gate.y2)))
            for strip in (strip_left, strip_right):
                if unit.flip:
                    script.paint("metal1", moved(Rect(strip.x1, strip.y1, strip.x2, inner_top + 10)))
                else:
                    script.paint("metal1", moved(Rect(strip.x1, inner_bottom - 10, strip.x2, strip.y2)))

        placed_ring = rings.Ring(self.ring_kind, moved(region), RING_CLEARANCE, self.contact_pitch)
        placed_ring.draw(script)

        script.comment("label the ports")
        pins = []
        for index, port in enumerate(wiring.ports, start=1):
            if port == "B":
                layer, rect = "metal1", placed_ring.sides(rings.METAL_WIDTH)[0]
            else:
                layer, rect = "metal2", moved(rails[0][port])
            script.port(port, layer, rect, index, wiring.directions[port])
            pins.append(Pin(port, wiring.directions[port], {"metal1": "met1", "metal2": "met2"}[layer], rect))

        devices = [(unit.instance[1:], self.nets[unit.instance], self.device.model,
                    self.unit_footprint(unit.letter).w, footprint.l) for unit in self.placed]
        spice = netlist.subckt(self.name, wiring.ports, devices, self.header, grouped=True)
        extent = placed_ring.extent()
        return Cell(self.name, self.command, spice, script.text(), pins, (extent.x2, extent.y2))
