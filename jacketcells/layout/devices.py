"""Rows of single devices"""

import dataclasses

from .. import kit, netlist
from ..cell import Cell, Pin
from ..kit import KitError
from ..magic import Footprint, Rect, Script
from ..primitives import ring as rings

RAIL = 300
RAIL_PITCH = 600
VIA = kit.RULES["via1_magic"]

# Diffusion to diffusion between neighbouring devices, with a tap column between them
DEVICE_SPACE = 1000

# Centre of the first rail from the diffusion's lower edge, or from the highest gate pad
FIRST_RAIL = 700

# Metal1 from a gate pad up to its rail, narrower than every pad
GATE_RUN = 290
RING_CLEARANCE = 500


@dataclasses.dataclass(frozen=True)
class Device:
    """One transistor drawn as a single finger, its nets given as drain, gate, source and bulk."""

    instance: str
    dev: str
    w: int
    l: int
    nets: tuple


@dataclasses.dataclass
class Row:
    """Devices side by side in one ring, each terminal run on metal1 to a metal2 rail of its net.

    Sources and drains reach rails under the row and gates reach rails over it, so a device of any
    width or length fits, and neighbouring devices need share nothing. A net that is both a source
    or drain and a gate has a rail on each side, which the level above joins.
    """

    name: str
    header: str
    command: str
    devices: list
    ring: str
    bulk: str
    ports: tuple
    contact_pitch: int = None

    def __post_init__(self):
        if not self.devices:
            raise KitError(f"{self.name}: a row needs at least one device")
        rings.check_kind(self.ring)
        self.contact_pitch = self.contact_pitch or rings.minimum_pitch()
        polarity = "p" if self.ring == "n" else "n"
        for device in self.devices:
            if kit.device(device.dev).polarity != polarity:
                raise KitError(f"{self.name}: {device.instance} is not an {polarity}-type device, which ring "
                               f"{self.ring} needs")
            if device.nets[3] != self.bulk:
                raise KitError(f"{self.name}: {device.instance} has its bulk on {device.nets[3]}, not on the ring's "
                               f"{self.bulk}")
        rails = {net for device in self.devices for net in device.nets[:3]}
        unknown = [port for port in self.ports if port not in rails | {self.bulk}]
        if unknown:
            raise KitError(f"{self.name}: no device reaches port {', '.join(unknown)}")

    def _footprint(self, device):
        return Footprint(kit.device(device.dev), device.w, device.l)

    def _boxes(self):
        """Each device's generator box, the diffusions' lower edges on y = 0."""
        boxes, x = [], 0
        for device in self.devices:
            footprint = self._footprint(device)
            left = x - footprint.diff_x
            boxes.append(Rect(left, -footprint.diff_y, left + footprint.width, footprint.height - footprint.diff_y))
            x += footprint.diff_width + DEVICE_SPACE
        return boxes

    def _terminals(self, boxes):
        """(net, metal1 shape, side) for every source, drain and gate, in place."""
        found = []
        for device, box in zip(self.devices, boxes):
            footprint = self._footprint(device)
            left, right = (strip.moved(box.x1, box.y1) for strip in footprint.strips())
            drain, gate, source, _ = device.nets
            found += [(source, left, "below"), (drain, right, "below"),
                      (gate, footprint.pad().moved(box.x1, box.y1), "above")]
        return found

    def cell(self):
        boxes = self._boxes()
        terminals = self._terminals(boxes)
        left, right = boxes[0].x1 - RAIL, boxes[-1].x2 + RAIL

        # One rail a net on each side, in the order the nets first appear
        order = {"below": [], "above": []}
        for net, _, side in terminals:
            if net not in order[side]:
                order[side].append(net)
        pads_top = max(shape.y2 for _, shape, side in terminals if side == "above")
        centres = {("below", net): -FIRST_RAIL - index * RAIL_PITCH for index, net in enumerate(order["below"])}
        centres.update({("above", net): pads_top + FIRST_RAIL + index * RAIL_PITCH
                        for index, net in enumerate(order["above"])})
        rails = {key: Rect(left, centre - RAIL // 2, right, centre + RAIL // 2) for key, centre in centres.items()}

        # Ring around the devices and rails
        region = boxes[0]
        for shape in boxes + list(rails.values()):
            region = region.union(shape)
        guard = rings.Ring(self.ring, region, RING_CLEARANCE, self.contact_pitch)
        shift = (-guard.extent().x1, -guard.extent().y1)

        def moved(rect):
            return rect.moved(*shift)

        script = Script(self.name, self.header)
        script.comment("make the devices")
        variables = {}
        for device in self.devices:
            footprint = self._footprint(device)
            if footprint not in variables:
                variables[footprint] = f"device_{len(variables) + 1}"
                script.raw(f"set {variables[footprint]} [{footprint.generator_call()}]")
        script.raw(f"load {self.name}")
        script.comment("place the devices")
        for device, box in zip(self.devices, boxes):
            placed = moved(box)
            script.place(variables[self._footprint(device)], f"X{device.instance}", placed.x1, placed.y1)

        script.comment("draw the rails")
        for rail in rails.values():
            script.paint("metal2", moved(rail))

        script.comment("run each terminal to its rail")
        for net, shape, side in terminals:
            rail = rails[(side, net)]
            middle = (rail.y1 + rail.y2) // 2
            centre = (shape.x1 + shape.x2) // 2
            if side == "below":
                run = Rect(shape.x1, middle, shape.x2, shape.y1 + RAIL)
            else:
                width = min(GATE_RUN, shape.x2 - shape.x1)
                run = Rect(centre - width // 2, shape.y1, centre - width // 2 + width, middle)
            via = Rect.centred(centre, middle, VIA, VIA)
            script.paint("metal1", moved(run))
            script.paint("metal1", moved(via.grown(0, 30)))
            script.paint("via1", moved(via))

        placed_ring = rings.Ring(self.ring, moved(region), RING_CLEARANCE, self.contact_pitch)
        placed_ring.draw(script)

        # Tap columns between the devices keep every diffusion within the latch-up distance of a tap, since
        # a wide finger's middle can lie over 15 um from the ring
        tap, contact = rings.LAYERS[self.ring]
        centre = placed_ring.centre
        script.comment("join the ring's lower and upper sides by tap columns between the devices")
        diffusions = [self._footprint(device).diff().moved(box.x1, box.y1) for device, box in zip(self.devices, boxes)]
        for first, second in zip(diffusions, diffusions[1:]):
            x = (first.x2 + second.x1) // 2 + shift[0]
            for layer, width in ((tap, rings.TAP_WIDTH), ("locali", rings.LI_WIDTH), ("metal1", rings.METAL_WIDTH)):
                script.paint(layer, Rect(x - width // 2, centre.y1, x + width // 2, centre.y2))
            size = kit.RULES["licon_size"]
            for index in range(1, placed_ring.rows):
                point = Rect.centred(x, centre.y1 + index * self.contact_pitch, size, size)
                script.paint(contact, point)
                script.paint("mcon", point)

        # Publish the port rails and the ring's lower side, with no labels, so that only the level above names nets
        pins = [Pin(net, "inout", "met2", moved(rail)) for (side, net), rail in sorted(rails.items())
                if net in self.ports]
        if self.bulk in self.ports:
            pins.append(Pin(self.bulk, "inout", "met1", placed_ring.sides(rings.METAL_WIDTH)[0]))
        devices = [(device.instance, device.nets, kit.device(device.dev).model, device.w, device.l)
                   for device in self.devices]
        spice = netlist.subckt(self.name, self.ports, devices, self.header)
        extent = placed_ring.extent()
        return Cell(self.name, self.command, spice, script.text(), pins, (extent.x2, extent.y2))
