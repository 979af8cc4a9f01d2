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

# A bundle's shield tracks run this far past the bundle's trunks, where the jumpers that join them stand
SHIELD_END = BRANCH_PITCH

# A metal3 stub runs this far past the centre of the via2 that joins it to its branch, which gives the
# via the kit's 65 nm of metal3 around it
STUB_END = VIA2 // 2 + 70


class RouteError(KitError):
    """A net that the tracks cannot reach, named in the message."""


@dataclasses.dataclass(frozen=True)
class Shape:
    net: str
    layer: str
    rect: Rect


@dataclasses.dataclass(frozen=True)
class Bundle:
    """Nets laid side by side at the bottom of one channel, a track of the shield net under, between
    and over them. The shield tracks run past the bundle's ends, where jumpers join them, and the
    lowest is the shield net's trunk in that channel, so the shield net must have the channel too."""

    channel: int
    nets: tuple
    shield: str


@dataclasses.dataclass
class _Branch:
    pin: object
    x: int
    start: int
    stub: Rect = None
    channel: int = None


@dataclasses.dataclass
class Routing:
    """Every shape, each net's first trunk (where its label goes) and the channels of each net."""

    shapes: list
    trunks: dict
    channels: dict

    def on(self, net):
        return [shape for shape in self.shapes if shape.net == net]


def _apart(first, second, space):
    return (first.x2 + space <= second.x1 or second.x2 + space <= first.x1 or
            first.y2 + space <= second.y1 or second.y2 + space <= first.y1)


class Router:
    """Routes every net of a floorplan as metal3 trunks in channels with metal2 branches to its pins.

    A metal2 pin is a rail that is reached from its left or right end by a stub at its own height,
    which meets a branch in the space beside the cell. A metal1 pin is a ring side that is reached
    by a via from a branch running straight down (or up) from it into the channel.

    channels gives a net's channel, or a tuple of channels: the net then has a trunk in each, each
    pin reaches the nearest one (a ring side the nearest on its side), and the trunks are joined by
    risers on the outermost free tracks at both sides of the block, mirror images of each other.
    sides names the end, "left" or "right", from which a rail (instance, port) must be reached, or
    "both" for a branch from each end. pairs lists nets that are mirror images of each other: the
    trunks of a pair in one channel take one track, the lowest that both fit on, unless they overlap.
    lengthen gives nets whose trunks run further, by so many nm, at the end away from the block's
    axis, to balance a partner whose branches are longer.

    A metal3 pin is a sub-block's trunk that reaches the sub-block's edge. It is reached by a metal3
    stub from that edge to a branch beside the cell, joined to it by a via2; a metal3 pin that
    reaches neither edge is refused, because the stub would cross the sub-block. edges gives nets whose
    first trunk runs to the block's left or right edge, or both, so that the level above reaches it so.
    wide gives nets whose trunks take so many neighbouring tracks, as one wide strap.
    """

    def __init__(self, floorplan, nets=None, channels=None, ports=(), sides=None, bundles=(), pairs=(),
                 lengthen=None, edges=None, wide=None):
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
        self.sides = dict(sides or {})
        pins = {(pin.instance, pin.port) for pin in floorplan.pins()}
        for key, side in self.sides.items():
            if key not in pins:
                raise RouteError(f"side given for {key[1]} of {key[0]}, which is no placed pin")
            if side not in ("left", "right", "both"):
                raise RouteError(f"pin {key[1]} of {key[0]}: side {side} is not left, right or both")
        self.bundles = list(bundles)
        self.partners = {}
        for first, second in pairs:
            if first == second or first in self.partners or second in self.partners:
                raise RouteError(f"pair {first}, {second}: a net is paired with itself or twice")
            self.partners[first], self.partners[second] = second, first
        self.lengthen = dict(lengthen or {})
        for net, length in self.lengthen.items():
            if net not in self.nets:
                raise RouteError(f"net {net}: lengthened, but not routed")
            if isinstance(length, bool) or not isinstance(length, int) or length <= 0 or length % (2 * kit.GRID):
                raise RouteError(f"net {net}: lengthened by {length} nm, not a positive multiple of {2 * kit.GRID} nm")
        self.edges = dict(edges or {})
        for net, side in self.edges.items():
            if net not in self.nets:
                raise RouteError(f"net {net}: given an edge, but not routed")
            if side not in ("left", "right", "both"):
                raise RouteError(f"net {net}: edge {side} is not left, right or both")
        self.wide = dict(wide or {})
        for net, count in self.wide.items():
            if net not in self.nets:
                raise RouteError(f"net {net}: made wide, but not routed")
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise RouteError(f"net {net}: {count} tracks is not a whole number of at least 1")
        self.metal2, self.metal3 = [], []
        self.boxes = [(placed.instance.name, placed.box.grown(KEEP_OUT)) for placed in floorplan.placed]
        self.cells = {placed.instance.name: placed.box for placed in floorplan.placed}

    # Channels of each net
    def channels(self, net):
        if net in self.chosen:
            given = self.chosen[net]
            indices = tuple(given) if isinstance(given, (list, tuple)) else (given,)
            if not indices:
                raise RouteError(f"net {net}: no channel given")
            for index in indices:
                if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < len(self.bands()):
                    raise RouteError(f"net {net}: no channel {index}")
            if len(set(indices)) != len(indices):
                raise RouteError(f"net {net}: a channel is given twice")
            return tuple(sorted(indices))

        # Take the nearest channel that holds a track
        def distance(band):
            low, high = band
            return sum(max(low - pin.rect.y1, pin.rect.y2 - high, 0) for pin in self.pins[net])
        bands = self.bands()
        roomy = [index for index, (low, high) in enumerate(bands) if high - low >= TRUNK_PITCH]
        if not roomy:
            raise RouteError(f"net {net}: no channel has room for a trunk")
        return (min(roomy, key=lambda index: (distance(bands[index]), index)),)

    def _pin_channel(self, net, pin, channels):
        """The channel, of a net's channels, that a pin reaches: the nearest one, or for a ring side
        the nearest one on the side that it faces."""
        bands = self.bands()
        middle = (pin.rect.y1 + pin.rect.y2) // 2
        candidates = list(channels)
        if pin.layer == "met1" and len(candidates) > 1:
            cell = next(box for name, box in self.boxes if name == pin.instance)
            below = middle < (cell.y1 + cell.y2) // 2
            facing = [index for index in candidates if (bands[index][1] <= middle) == below]
            candidates = facing or candidates
        return min(candidates, key=lambda index: (max(bands[index][0] - middle, middle - bands[index][1], 0), index))

    def _check_bundles(self, channels):
        seen = set()
        for bundle in self.bundles:
            if not bundle.nets:
                raise RouteError(f"bundle in channel {bundle.channel}: no nets given")
            for net in (*bundle.nets, bundle.shield):
                if net not in channels:
                    raise RouteError(f"bundle in channel {bundle.channel}: net {net} is not routed")
                if bundle.channel not in channels[net]:
                    raise RouteError(f"bundle in channel {bundle.channel}: net {net} has no trunk there")
            if bundle.shield in bundle.nets:
                raise RouteError(f"bundle in channel {bundle.channel}: {bundle.shield} shields itself")
            for net in bundle.nets:
                if net in seen:
                    raise RouteError(f"net {net} is in two bundles")
                seen.add(net)

    def _free(self, net, rect, own=None):
        """Whether metal2 of net may lie on rect, clear of other nets and of cells other than own."""
        if any(other != net and not _apart(rect, shape, SPACE) for other, shape in self.metal2):
            return False
        return all(_apart(rect, box, 0) for name, box in self.boxes if name != own)

    def _free3(self, net, rect, own):
        """Whether a metal3 stub of net may lie on rect, clear of other nets' stubs and of cells other than own."""
        if any(other != net and not _apart(rect, shape, SPACE) for other, shape in self.metal3):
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

    def _side(self, net, pin, band, centre, forced=None):
        """A stub from the rail's end to the first free track beside its cell, on the side facing centre
        unless the rail's side is forced."""
        cell = next(box for name, box in self.boxes if name == pin.instance)
        middle = (pin.rect.y1 + pin.rect.y2) // 2
        sides = ["right", "left"] if centre >= (cell.x1 + cell.x2) // 2 else ["left", "right"]
        if forced:
            sides = [forced]
        metal3 = pin.layer == "met3"
        if metal3:
            # A sub-block's trunk is reached only at an edge of the sub-block that it reaches
            drawn = self.cells[pin.instance]
            reached = [side for side in sides if (pin.rect.x2 == drawn.x2 if side == "right" else pin.rect.x1 == drawn.x1)]
            if not reached:
                raise RouteError(f"net {net}: pin {pin.port} (met3) of {pin.instance} reaches no edge of its cell "
                                 f"on the {' or '.join(sides)}, so no stub can leave it")
            sides = reached
        end = STUB_END if metal3 else BRANCH // 2
        for side in sides:
            if side == "right":
                tracks = self._tracks(cell.x2 + BRANCH // 2, 1)
            else:
                tracks = self._tracks(cell.x1 - BRANCH // 2, -1)
            for x in tracks:
                if side == "right":
                    stub = Rect(pin.rect.x2 - BRANCH, pin.rect.y1, x + end, pin.rect.y2)
                else:
                    stub = Rect(x - end, pin.rect.y1, pin.rect.x1 + BRANCH, pin.rect.y2)
                free = self._free3(net, stub, pin.instance) if metal3 else self._free(net, stub, pin.instance)
                if not free:
                    break
                vertical = self._vertical(x, middle, band)
                if metal3:
                    # The branch's metal2 under the stub's via2 reaches past the pin's middle
                    vertical = vertical.union(Rect(x - BRANCH // 2, pin.rect.y1, x + BRANCH // 2, pin.rect.y2))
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

    def _risers(self, net, channels):
        """For each pair of neighbouring channels of a net, a riser on the outermost free track at
        each side of the block, the right one the left one's mirror image: (x, lower, upper)."""
        bands = self.bands()
        box = self.floorplan.box
        found = []
        for lower, upper in zip(channels, channels[1:]):
            for x in self._tracks(box.x1 + BRANCH // 2, 1):
                mirrored = box.x1 + box.x2 - x
                if mirrored <= x:
                    raise RouteError(f"net {net}: no free track at the block's sides for a riser from channel "
                                     f"{lower} to {upper}")
                rects = [Rect(at - BRANCH // 2, bands[lower][0], at + BRANCH // 2, bands[upper][1])
                         for at in (x, mirrored)]
                if all(self._free(net, rect) for rect in rects):
                    found += [(x, lower, upper), (mirrored, lower, upper)]
                    self.metal2 += [(net, rect) for rect in rects]
                    break
        return found

    def bands(self):
        """Each channel's height that its wires may take, clear of the cells above and below it."""
        return [(low + KEEP_OUT, high - KEEP_OUT) for low, high in self.floorplan.channel_bands]

    def route(self):
        bands = self.bands()
        channels = {net: self.channels(net) for net in self.nets}
        self._check_bundles(channels)
        # A port may have one pin, whose short trunk carries the label that the level above reaches
        for net in self.nets:
            if len(self.pins[net]) < 2 and net not in self.ports:
                raise RouteError(f"net {net}: only one pin, on {self.pins[net][0].instance}")

        # Risers first, on the outermost tracks, so that no branch takes their place
        risers = {net: self._risers(net, channels[net]) for net in self.nets if len(channels[net]) > 1}

        # Pins nearest their channel first, so that each stub passes under the branches already laid
        order = []
        for net in self.nets:
            for pin in self.pins[net]:
                index = self._pin_channel(net, pin, channels[net])
                low, high = bands[index]
                middle = (pin.rect.y1 + pin.rect.y2) // 2
                order.append((max(low - middle, middle - high, 0), net, pin, index))
        order.sort(key=lambda item: (item[0], item[1], item[2].instance, item[2].port, item[2].rect))

        branches = {net: [] for net in self.nets}
        for _, net, pin, index in order:
            band = bands[index]
            centre = sum((other.rect.x1 + other.rect.x2) // 2 for other in self.pins[net]) // len(self.pins[net])
            side = self.sides.get((pin.instance, pin.port))
            for forced in (("left", "right") if side == "both" else (side,)):
                if pin.layer in ("met2", "met3"):
                    branch = self._side(net, pin, band, centre, forced)
                elif pin.layer == "met1":
                    branch = self._straight(net, pin, band)
                else:
                    raise RouteError(f"net {net}: pin {pin.port} of {pin.instance} is on {pin.layer}, which no "
                                     "branch reaches")
                if branch is None:
                    raise RouteError(f"net {net}: no free track reaches pin {pin.port} ({pin.layer}) of "
                                     f"{pin.instance} from channel {index}")
                branch.channel = index
                branches[net].append(branch)
                if branch.stub and pin.layer == "met3":
                    self.metal3.append((net, branch.stub))
                elif branch.stub:
                    self.metal2.append((net, branch.stub))
                vertical = self._vertical(branch.x, branch.start, band)
                if branch.stub and pin.layer == "met3":
                    vertical = vertical.union(Rect(branch.x - BRANCH // 2, pin.rect.y1, branch.x + BRANCH // 2,
                                                   pin.rect.y2))
                self.metal2.append((net, vertical))

        trunks, shapes = self._trunks(channels, branches, risers, self._lengthening(branches))
        for net in self.nets:
            for branch in branches[net]:
                y = (trunks[(net, branch.channel)].y1 + trunks[(net, branch.channel)].y2) // 2
                reach = (branch.stub.y2 - branch.stub.y1) // 2 if branch.stub else VIA1 // 2 + 70
                if branch.start < y:
                    low, high = branch.start - reach, y + VIA2 // 2 + 60
                else:
                    low, high = y - VIA2 // 2 - 60, branch.start + reach
                shapes.append(Shape(net, "metal2", Rect(branch.x - BRANCH // 2, low, branch.x + BRANCH // 2, high)))
                shapes.append(Shape(net, "via2", Rect.centred(branch.x, y, VIA2, VIA2)))
                if branch.stub and branch.pin.layer == "met3":
                    shapes += [Shape(net, "metal3", branch.stub),
                               Shape(net, "via2", Rect.centred(branch.x, branch.start, VIA2, VIA2))]
                elif branch.stub:
                    shapes.append(Shape(net, "metal2", branch.stub))
                else:
                    via = Rect.centred(branch.x, branch.start, VIA1, VIA1)
                    shapes += [Shape(net, "metal1", via.grown(30, 0)), Shape(net, "via1", via)]
            for x, lower, upper in risers.get(net, ()):
                ends = [(trunks[(net, index)].y1 + trunks[(net, index)].y2) // 2 for index in (lower, upper)]
                shapes.append(Shape(net, "metal2", Rect(x - BRANCH // 2, ends[0] - VIA2 // 2 - 60,
                                                        x + BRANCH // 2, ends[1] + VIA2 // 2 + 60)))
                shapes += [Shape(net, "via2", Rect.centred(x, y, VIA2, VIA2)) for y in ends]
        first = {net: trunks[(net, channels[net][0])] for net in self.nets}
        return Routing(shapes, first, channels)

    def _lengthening(self, branches):
        """{net: (left, right)}: the extra trunk length of each lengthened net, at its end away from
        the block's axis."""
        axis = (self.floorplan.box.x1 + self.floorplan.box.x2) // 2
        found = {}
        for net, length in self.lengthen.items():
            xs = [branch.x for branch in branches[net]]
            found[net] = (length, 0) if (min(xs) + max(xs)) // 2 < axis else (0, length)
        return found

    def _spans(self, channels, branches, risers, extra=None):
        """(left, right) of each net's trunk in each of its channels, from its branches and risers, with
        any extra length given for a net at either end."""
        xs = {}
        for net in self.nets:
            for branch in branches[net]:
                xs.setdefault((net, branch.channel), []).append(branch.x)
            for x, lower, upper in risers.get(net, ()):
                for index in (lower, upper):
                    xs.setdefault((net, index), []).append(x)
        extra = extra or {}
        spans = {(net, index): (min(found) - TRUNK_END - extra.get(net, (0, 0))[0],
                                max(found) + TRUNK_END + extra.get(net, (0, 0))[1])
                 for (net, index), found in xs.items()}
        box = self.floorplan.box
        for net, side in self.edges.items():
            key = (net, channels[net][0])
            if key in spans:
                left, right = spans[key]
                spans[key] = (box.x1 if side in ("left", "both") else left, box.x2 if side in ("right", "both") else right)
        return spans

    def _trunks(self, channels, branches, risers, extra=None):
        """One trunk a net and channel, bundles at the bottom of their channels and every other trunk
        on the lowest free track of its channel, in order of the trunks' left ends."""
        bands = self.bands()
        spans = self._spans(channels, branches, risers, extra)
        missing = [key for key in ((net, index) for net in self.nets for index in channels[net]) if key not in spans]
        if missing:
            net, index = missing[0]
            raise RouteError(f"net {net}: no pin or riser reaches its trunk in channel {index}")
        used, trunks, shapes = {}, {}, []

        def take(index, track, left, right):
            low, high = bands[index]
            if low + (track + 1) * TRUNK_PITCH > high:
                raise RouteError(f"channel {index} has no track {track} ({(high - low) // TRUNK_PITCH} tracks)")
            taken = used.setdefault((index, track), [])
            if not all(right + TRUNK_PITCH - TRUNK <= start or end + TRUNK_PITCH - TRUNK <= left
                       for start, end in taken):
                raise RouteError(f"channel {index}: track {track} is taken where a bundle needs it")
            taken.append((left, right))
            y = low + track * TRUNK_PITCH + TRUNK_PITCH // 2
            return Rect(left, y - TRUNK // 2, right, y + TRUNK // 2)

        box = self.floorplan.box
        for bundle in self.bundles:
            index = bundle.channel
            for net in (*bundle.nets, bundle.shield):
                if self.wide.get(net, 1) > 1:
                    raise RouteError(f"bundle in channel {index}: net {net} is wide, which a bundle cannot lay")
            left = max(min(spans[(net, index)][0] for net in bundle.nets) - SHIELD_END, box.x1)
            right = min(max(spans[(net, index)][1] for net in bundle.nets) + SHIELD_END, box.x2)
            own = spans[(bundle.shield, index)]
            guards = []
            for position, net in enumerate(bundle.nets):
                trunks[(net, index)] = take(index, 2 * position + 1, *spans[(net, index)])
                shapes.append(Shape(net, "metal3", trunks[(net, index)]))
            for position in range(len(bundle.nets) + 1):
                wide = position == 0
                guards.append(take(index, 2 * position, min(left, own[0]) if wide else left,
                                   max(right, own[1]) if wide else right))
                shapes.append(Shape(bundle.shield, "metal3", guards[-1]))
            trunks[(bundle.shield, index)] = guards[0]

            # Join the shield tracks near both ends of the bundle, at the first pair of mirrored places
            # inward from the ends where metal2 is free
            ys = [(guard.y1 + guard.y2) // 2 for guard in guards]

            def jumper(x):
                return Rect(x - BRANCH // 2, ys[0] - VIA2 // 2 - 60, x + BRANCH // 2, ys[-1] + VIA2 // 2 + 60)
            # Clear of the shield's own metal2 as well, whose vias (a riser's) would stand too near
            def clear(rect):
                return self._free(bundle.shield, rect) and all(_apart(rect, shape, SPACE) for _, shape in self.metal2)
            x = left + TRUNK_END
            while not (clear(jumper(x)) and clear(jumper(left + right - x))):
                x += BRANCH_PITCH
                if 2 * x >= left + right:
                    raise RouteError(f"bundle in channel {index}: no free place for the jumpers of {bundle.shield}")
            for at in (x, left + right - x):
                self.metal2.append((bundle.shield, jumper(at)))
                shapes.append(Shape(bundle.shield, "metal2", jumper(at)))
                shapes += [Shape(bundle.shield, "via2", Rect.centred(at, y, VIA2, VIA2)) for y in ys]

        def apart(first, second):
            return first[1] + TRUNK_PITCH - TRUNK <= second[0] or second[1] + TRUNK_PITCH - TRUNK <= first[0]

        order = sorted((key for key in spans if key not in trunks), key=lambda key: (key[1], spans[key][0], key[0]))
        for net, index in order:
            if (net, index) in trunks:
                continue
            # A net and its mirror image in this channel take one track together if they can
            group = [net]
            partner = self.partners.get(net)
            if (partner, index) in spans and (partner, index) not in trunks and \
                    apart(spans[(net, index)], spans[(partner, index)]):
                group.append(partner)
            if partner is not None and self.wide.get(net, 1) != self.wide.get(partner, 1):
                raise RouteError(f"pair {net}, {partner}: mirror images must take as many tracks")
            count = self.wide.get(net, 1)
            low, high = bands[index]
            tracks = range((high - low) // TRUNK_PITCH)
            for track in tracks[:len(tracks) - count + 1]:
                taken = [used.setdefault((index, track + step), []) for step in range(count)]
                if all(apart(spans[(member, index)], other) for member in group for each in taken for other in each):
                    for member in group:
                        left, right = spans[(member, index)]
                        for each in taken:
                            each.append((left, right))
                        y = low + track * TRUNK_PITCH + TRUNK_PITCH // 2
                        top = y + (count - 1) * TRUNK_PITCH
                        trunks[(member, index)] = Rect(left, y - TRUNK // 2, right, top + TRUNK // 2)
                        shapes.append(Shape(member, "metal3", trunks[(member, index)]))
                    break
            else:
                raise RouteError(f"net {net}: channel {index} has no track left for its trunk "
                                 f"({len(tracks)} tracks)")
        return trunks, shapes


def route(floorplan, nets=None, channels=None, ports=(), sides=None, bundles=(), pairs=(), lengthen=None, edges=None,
          wide=None):
    return Router(floorplan, nets, channels, ports, sides, bundles, pairs, lengthen, edges, wide).route()
