"""Trunk and branch routing on a track grid"""

import dataclasses

from .. import kit
from ..kit import KitError
from ..magic import Rect

# Metal2 runs vertically and metal3 horizontally, both wider and further apart than the kit's minimum
BRANCH = 400
BRANCH_PITCH = 800
TRUNK = 500
TRUNK_PITCH = 1000

# Least gap between wires of two nets, and between a wire and a cell it does not serve
SPACE = 200
KEEP_OUT = 400

VIA1 = kit.RULES["via1_magic"]
VIA2 = 280

# Trunks run this far past their outermost vias
TRUNK_END = 300

# Ring pins are reached this far in from their ends, clear of the ring's corners
CORNER = 1000


class RouteError(KitError):
    """A net that the tracks cannot reach, named in the message."""


@dataclasses.dataclass(frozen=True)
class Shape:
    net: str
    layer: str
    rect: Rect


@dataclasses.dataclass
class _Branch:
    pin: object
    x: int
    start: int
    stub: Rect = None


@dataclasses.dataclass
class Routing:
    shapes: list
    trunks: dict
    channels: dict

    def on(self, net):
        return [shape for shape in self.shapes if shape.net == net]


def _apart(first, second, space):
    return (first.x2 + space <= second.x1 or second.x2 + space <= first.x1 or
            first.y2 + space <= second.y1 or second.y2 + space <= first.y1)


class Router:
    """Routes every net of a floorplan as one metal3 trunk in a channel with metal2 branches to its pins.

    A metal2 pin is a rail that is reached from its left or right end by a stub at its own height,
    which meets a branch in the space beside the cell. A metal1 pin is a ring side that is reached
    by a via from a branch running straight down (or up) from it into the channel.
    """

    def __init__(self, floorplan, nets=None, channels=None, ports=()):
        self.floorplan = floorplan
        self.ports = set(ports)
        self.pins = {}
        for pin in floorplan.pins():
            self.pins.setdefault(pin.net, []).append(pin)
        for net in self.pins:
            self.pins[net].sort(key=lambda pin: (pin.instance, pin.port, pin.rect))
        self.nets = sorted(nets if nets is not None else self.pins)
        unknown = [net for net in self.nets if net not in self.pins]
        if unknown:
            raise RouteError(f"net {unknown[0]}: no pin of any placed cell is on it")
        self.chosen = dict(channels or {})
        self.metal2 = []
        self.boxes = [(placed.instance.name, placed.box.grown(KEEP_OUT)) for placed in floorplan.placed]

    # Channel of each net
    def channel(self, net):
        if net in self.chosen:
            index = self.chosen[net]
            if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < len(self.bands()):
                raise RouteError(f"net {net}: no channel {index}")
            return index

        # Take the nearest channel that holds a track
        def distance(band):
            low, high = band
            return sum(max(low - pin.rect.y1, pin.rect.y2 - high, 0) for pin in self.pins[net])
        bands = self.bands()
        roomy = [index for index, (low, high) in enumerate(bands) if high - low >= TRUNK_PITCH]
        if not roomy:
            raise RouteError(f"net {net}: no channel has room for a trunk")
        return min(roomy, key=lambda index: (distance(bands[index]), index))

    def _free(self, net, rect, own=None):
        """Whether metal2 of net may lie on rect, clear of other nets and of cells other than own."""
        if any(other != net and not _apart(rect, shape, SPACE) for other, shape in self.metal2):
            return False
        return all(_apart(rect, box, 0) for name, box in self.boxes if name != own)

    def _vertical(self, x, y, band):
        """A branch from height y to the far side of a channel band."""
        low, high = band
        far = high if y < low else low
        return Rect(x - BRANCH // 2, min(y, far), x + BRANCH // 2, max(y, far))

    def _tracks(self, start, step):
        """Branch tracks on the block's grid, from start outward by step, within the block."""
        box = self.floorplan.box
        index = -(-start // BRANCH_PITCH) if step > 0 else start // BRANCH_PITCH
        while True:
            x = index * BRANCH_PITCH
            if x - BRANCH // 2 < box.x1 or x + BRANCH // 2 > box.x2:
                return
            yield x
            index += 1 if step > 0 else -1

    def _side(self, net, pin, band, centre):
        """A stub from the rail's end to the first free track beside its cell, on the side facing centre."""
        cell = next(box for name, box in self.boxes if name == pin.instance)
        middle = (pin.rect.y1 + pin.rect.y2) // 2
        sides = ["right", "left"] if centre >= (cell.x1 + cell.x2) // 2 else ["left", "right"]
        for side in sides:
            if side == "right":
                tracks = self._tracks(cell.x2 + BRANCH // 2, 1)
            else:
                tracks = self._tracks(cell.x1 - BRANCH // 2, -1)
            for x in tracks:
                if side == "right":
                    stub = Rect(pin.rect.x2 - BRANCH, pin.rect.y1, x + BRANCH // 2, pin.rect.y2)
                else:
                    stub = Rect(x - BRANCH // 2, pin.rect.y1, pin.rect.x1 + BRANCH, pin.rect.y2)
                if not self._free(net, stub, pin.instance):
                    break
                vertical = self._vertical(x, middle, band)
                if self._free(net, vertical):
                    return _Branch(pin, x, middle, stub)
        return None

    def _straight(self, net, pin, band):
        """A via on a ring side and a branch from it straight into the channel."""
        middle = (pin.rect.y1 + pin.rect.y2) // 2
        low, high = band
        cell = next(box for name, box in self.boxes if name == pin.instance)
        facing = "below" if middle < (cell.y1 + cell.y2) // 2 else "above"
        if (facing == "below") != (high <= middle):
            return None
        centre = (pin.rect.x1 + pin.rect.x2) // 2
        candidates = [x for x in self._tracks(pin.rect.x1 + CORNER, 1) if x <= pin.rect.x2 - CORNER]
        candidates.sort(key=lambda x: (abs(x - centre), x))
        for x in candidates:
            if self._free(net, self._vertical(x, middle, band), pin.instance):
                return _Branch(pin, x, middle)
        return None

    def bands(self):
        """Each channel's height that its wires may take, clear of the cells above and below it."""
        return [(low + KEEP_OUT, high - KEEP_OUT) for low, high in self.floorplan.channel_bands]

    def route(self):
        bands = self.bands()
        channels = {net: self.channel(net) for net in self.nets}
        # A port may have one pin, whose short trunk carries the label that the level above reaches
        for net in self.nets:
            if len(self.pins[net]) < 2 and net not in self.ports:
                raise RouteError(f"net {net}: only one pin, on {self.pins[net][0].instance}")

        # Pins nearest their channel first, so that each stub passes under the branches already laid
        order = []
        for net in self.nets:
            low, high = bands[channels[net]]
            for pin in self.pins[net]:
                middle = (pin.rect.y1 + pin.rect.y2) // 2
                order.append((max(low - middle, middle - high, 0), net, pin))
        order.sort(key=lambda item: (item[0], item[1], item[2].instance, item[2].port, item[2].rect))

        branches = {net: [] for net in self.nets}
        for _, net, pin in order:
            band = bands[channels[net]]
            centre = sum((other.rect.x1 + other.rect.x2) // 2 for other in self.pins[net]) // len(self.pins[net])
            if pin.layer == "met2":
                branch = self._side(net, pin, band, centre)
            elif pin.layer == "met1":
                branch = self._straight(net, pin, band)
            else:
                raise RouteError(f"net {net}: pin {pin.port} of {pin.instance} is on {pin.layer}, which no branch "
                                 "reaches")
            if branch is None:
                raise RouteError(f"net {net}: no free track reaches pin {pin.port} ({pin.layer}) of {pin.instance} "
                                 f"from channel {channels[net]}")
            branches[net].append(branch)
            if branch.stub:
                self.metal2.append((net, branch.stub))
            self.metal2.append((net, self._vertical(branch.x, branch.start, band)))

        trunks = self._trunks(channels, branches)
        shapes = []
        for net in self.nets:
            y = (trunks[net].y1 + trunks[net].y2) // 2
            shapes.append(Shape(net, "metal3", trunks[net]))
            for branch in branches[net]:
                reach = (branch.stub.y2 - branch.stub.y1) // 2 if branch.stub else VIA1 // 2 + 70
                if branch.start < y:
                    low, high = branch.start - reach, y + VIA2 // 2 + 60
                else:
                    low, high = y - VIA2 // 2 - 60, branch.start + reach
                shapes.append(Shape(net, "metal2", Rect(branch.x - BRANCH // 2, low, branch.x + BRANCH // 2, high)))
                shapes.append(Shape(net, "via2", Rect.centred(branch.x, y, VIA2, VIA2)))
                if branch.stub:
                    shapes.append(Shape(net, "metal2", branch.stub))
                else:
                    via = Rect.centred(branch.x, branch.start, VIA1, VIA1)
                    shapes += [Shape(net, "metal1", via.grown(30, 0)), Shape(net, "via1", via)]
        return Routing(shapes, trunks, channels)

    def _trunks(self, channels, branches):
        """One trunk a net on the lowest free track of its channel, in order of the trunks' left ends."""
        bands = self.bands()
        spans = []
        for net in self.nets:
            xs = [branch.x for branch in branches[net]]
            spans.append((min(xs) - TRUNK_END, max(xs) + TRUNK_END, net))
        spans.sort(key=lambda span: (channels[span[2]], span[0], span[2]))
        used = {}
        trunks = {}
        for left, right, net in spans:
            index = channels[net]
            low, high = bands[index]
            tracks = range((high - low) // TRUNK_PITCH)
            for track in tracks:
                taken = used.setdefault((index, track), [])
                if all(right + TRUNK_PITCH - TRUNK <= start or end + TRUNK_PITCH - TRUNK <= left
                       for start, end in taken):
                    taken.append((left, right))
                    y = low + track * TRUNK_PITCH + TRUNK_PITCH // 2
                    trunks[net] = Rect(left, y - TRUNK // 2, right, y + TRUNK // 2)
                    break
            else:
                raise RouteError(f"net {net}: channel {index} has no track left for its trunk "
                                 f"({len(tracks)} tracks)")
        return trunks


def route(floorplan, nets=None, channels=None, ports=()):
    return Router(floorplan, nets, channels, ports).route()
