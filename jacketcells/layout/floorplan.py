"""Rows of cells"""

import dataclasses

from .. import kit
from ..kit import KitError
from ..magic import Rect


@dataclasses.dataclass(frozen=True)
class Instance:
    """A placed use of a cell with the nets on its pins, mirrored left to right (flip "h"), top to
    bottom (flip "v") or both (flip "hv", a half turn) if asked."""

    name: str
    cell: object
    nets: dict
    flip: str = ""

    def __post_init__(self):
        if self.flip not in ("", "h", "v", "hv"):
            raise KitError(f"{self.name}: flip {self.flip} is not h, v or hv")
        if not self.cell.size:
            raise KitError(f"{self.name}: cell {self.cell.name} gives no size")
        names = {pin.name for pin in self.cell.pins}
        missing = sorted(names - set(self.nets))
        if missing:
            raise KitError(f"{self.name}: no net given for pin {', '.join(missing)} of {self.cell.name}")
        unknown = sorted(set(self.nets) - names)
        if unknown:
            raise KitError(f"{self.name}: {self.cell.name} has no pin {', '.join(unknown)}")


@dataclasses.dataclass(frozen=True)
class PlacedPin:
    net: str
    instance: str
    port: str
    layer: str
    rect: Rect


@dataclasses.dataclass(frozen=True)
class Placed:
    instance: Instance
    x: int
    y: int

    @property
    def box(self):
        width, height = self.instance.cell.size
        return Rect(self.x, self.y, self.x + width, self.y + height)

    def place(self, rect):
        """A rectangle in the cell's own frame, in the block's."""
        width, height = self.instance.cell.size
        if "h" in self.instance.flip:
            rect = Rect(width - rect.x2, rect.y1, width - rect.x1, rect.y2)
        if "v" in self.instance.flip:
            rect = Rect(rect.x1, height - rect.y2, rect.x2, height - rect.y1)
        return rect.moved(self.x, self.y)

    def pins(self):
        return [PlacedPin(self.instance.nets[pin.name], self.instance.name, pin.name, pin.layer, self.place(pin.rect))
                for pin in self.instance.cell.pins]


@dataclasses.dataclass
class Floorplan:
    """Rows of instances from the bottom up, with routing channels under, between and over them.

    gaps[r] is the space between neighbouring instances of row r, channels[c] the height of
    channel c (channel 0 under row 0, the last one over the top row), and margin the space left
    and right of the widest row. Every row is centred on the block's vertical axis.

    With a pitch, the width is rounded up to an even number of pitches and every row is centred
    exactly, so that a grid of that pitch from the left edge is its own mirror image about the
    axis, and mirrored pins are reached by mirrored tracks.
    """

    rows: list
    gaps: list
    channels: list
    margin: int
    pitch: int = None

    def __post_init__(self):
        if not self.rows or any(not row for row in self.rows):
            raise KitError("floorplan: every row needs at least one instance")
        if len(self.gaps) != len(self.rows):
            raise KitError(f"floorplan: {len(self.gaps)} gaps given for {len(self.rows)} rows")
        if len(self.channels) != len(self.rows) + 1:
            raise KitError(f"floorplan: {len(self.channels)} channels given for {len(self.rows)} rows, which need "
                           f"{len(self.rows) + 1}")
        names = [instance.name for row in self.rows for instance in row]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise KitError(f"floorplan: instance {', '.join(repeated)} is placed twice")

        widths = [sum(instance.cell.size[0] for instance in row) + gap * (len(row) - 1)
                  for row, gap in zip(self.rows, self.gaps)]
        self.width = max(widths) + 2 * self.margin
        if self.pitch is not None:
            if isinstance(self.pitch, bool) or not isinstance(self.pitch, int) or self.pitch <= 0:
                raise KitError(f"floorplan: pitch {self.pitch} is not a positive whole number of nm")
            self.width = -(-self.width // (2 * self.pitch)) * 2 * self.pitch
            for index, width in enumerate(widths):
                if (self.width - width) % (2 * kit.GRID):
                    raise KitError(f"floorplan: row {index} is {width} nm wide, which cannot be centred on the "
                                   f"{kit.GRID} nm grid")
        self.placed, self.channel_bands = [], []
        y = 0
        for row, gap, width in zip(self.rows, self.gaps, widths):
            self.channel_bands.append((y, y + self.channels[len(self.channel_bands)]))
            y += self.channels[len(self.channel_bands) - 1]
            x = (self.width - width) // (2 * kit.GRID) * kit.GRID
            for instance in row:
                self.placed.append(Placed(instance, x, y))
                x += instance.cell.size[0] + gap
            y += max(instance.cell.size[1] for instance in row)
        self.channel_bands.append((y, y + self.channels[-1]))
        self.height = y + self.channels[-1]

    @property
    def box(self):
        return Rect(0, 0, self.width, self.height)

    def pins(self):
        return [pin for placed in self.placed for pin in placed.pins()]
