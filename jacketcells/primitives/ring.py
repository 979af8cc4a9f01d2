"""Guard ring"""

import dataclasses
import math

from .. import kit
from ..kit import KitError
from ..magic import Rect

TAP_WIDTH = kit.RULES["licon_size"] + 2 * kit.RULES["licon_tap_enclosure"]
LI_WIDTH = kit.RULES["licon_size"] + 2 * kit.RULES["li_licon_enclosure"]
METAL_WIDTH = LI_WIDTH
LAYERS = {"p": ("psd", "psc"), "n": ("nsd", "nsc")}


def minimum_pitch():
    """The tightest pitch at which tap contacts and the mcon above each can repeat."""
    rules = kit.RULES
    return max(rules["licon_size"] + rules["licon_space"], rules["mcon_size"] + rules["mcon_space"])


def pitch(requested=None):
    least = minimum_pitch()
    if requested is None:
        return least
    value = kit.nm(requested, "--pitch")
    if value < least:
        raise KitError(f"--pitch: {requested} um is under the kit's minimum tap contact pitch of {least / 1000:g} um")
    return value


def check_kind(kind):
    if kind not in LAYERS:
        raise KitError(f"--ring: unknown ring type {kind} (p for p+ taps in the substrate, n for n+ taps in an n-well)")


@dataclasses.dataclass
class Ring:
    """A closed tap ring around a keep-out box, with its centre line on a whole number of pitches."""

    kind: str
    keepout: Rect
    clearance: int
    contact_pitch: int

    def __post_init__(self):
        check_kind(self.kind)
        half = TAP_WIDTH // 2
        step = self.contact_pitch

        # Fit the centre line around the keep-out box, centring the rounding
        spans = []
        for low, high in ((self.keepout.x1, self.keepout.x2), (self.keepout.y1, self.keepout.y2)):
            needed = high - low + 2 * (self.clearance + half)
            count = math.ceil(needed / step)
            spare = (count * step - needed) // 2 // kit.GRID * kit.GRID
            start = low - self.clearance - half - spare
            spans.append((start, start + count * step, count))
        (x1, x2, self.columns), (y1, y2, self.rows) = spans
        if self.columns < 2 or self.rows < 2:
            raise KitError(f"--pitch: {step / 1000:g} um leaves a side of the ring without a contact between its corners")
        self.centre = Rect(x1, y1, x2, y2)

    def sides(self, width):
        """The four side segments of one layer, overlapping at the corners."""
        half = width // 2
        c = self.centre
        return [
            Rect(c.x1 - half, c.y1 - half, c.x2 + half, c.y1 + half),
            Rect(c.x2 - half, c.y1 - half, c.x2 + half, c.y2 + half),
            Rect(c.x1 - half, c.y2 - half, c.x2 + half, c.y2 + half),
            Rect(c.x1 - half, c.y1 - half, c.x1 + half, c.y2 + half),
        ]

    def contacts(self):
        """Contact centres: the bottom and top sides own the corners."""
        c, step = self.centre, self.contact_pitch
        points = []
        for y in (c.y1, c.y2):
            points += [(c.x1 + index * step, y) for index in range(self.columns + 1)]
        for x in (c.x1, c.x2):
            points += [(x, c.y1 + index * step) for index in range(1, self.rows)]
        return points

    def outer(self):
        return self.centre.grown(TAP_WIDTH // 2)

    def well(self):
        if self.kind == "n":
            return self.outer().grown(kit.RULES["nwell_tap_enclosure"])
        return None

    def extent(self):
        return self.well() or self.outer()

    def draw(self, script):
        tap, contact = LAYERS[self.kind]
        size = kit.RULES["licon_size"]
        if self.kind == "n":
            script.comment("draw the n-well under the ring and the devices")
            script.paint("nwell", self.well())
        script.comment(f"draw the {self.kind}+ tap ring as four side segments")
        for layer, width in ((tap, TAP_WIDTH), ("locali", LI_WIDTH), ("metal1", METAL_WIDTH)):
            for side in self.sides(width):
                script.paint(layer, side)
        script.comment(f"place tap contacts at a {self.contact_pitch / 1000:g} um pitch")
        for x, y in self.contacts():
            script.paint(contact, Rect.centred(x, y, size, size))
            script.paint("mcon", Rect.centred(x, y, size, size))
