"""Magic layout scripts and runs"""

import dataclasses
import re
import subprocess
from pathlib import Path

from . import kit


class MagicError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True, order=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty rectangle {self}")
        for value in (self.x1, self.y1, self.x2, self.y2):
            if value % kit.GRID:
                raise ValueError(f"rectangle {self} is off the {kit.GRID} nm grid")

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def microns(self):
        return [value / 1000 for value in (self.x1, self.y1, self.x2, self.y2)]

    @staticmethod
    def centred(x, y, width, height):
        return Rect(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


@dataclasses.dataclass(frozen=True)
class Footprint:
    """Where Magic's sky130 generator puts a one-finger device with its gate contact on top.

    Offsets are from the lower-left corner of the cell's bounding box, which is where
    getcell places it. A flipped device ('v') is mirrored inside that same box.
    """

    device: kit.Device
    w: int
    l: int

    @property
    def _well(self):
        return 180 if self.device.polarity == "p" else 0

    @property
    def diff_width(self):
        return self.l + 580

    @property
    def width(self):
        return self.diff_width + 2 * self._well

    @property
    def height(self):
        return self.w + (810 if self.device.polarity == "p" else 570)

    @property
    def diff_x(self):
        return self._well

    @property
    def diff_y(self):
        return 130 + self._well

    @property
    def pad_gap(self):
        return 205 if self.device.polarity == "p" else 160

    def diff(self):
        return Rect(self.diff_x, self.diff_y, self.diff_x + self.diff_width, self.diff_y + self.w)

    def strips(self):
        """Metal1 over the left and right diffusion contacts."""
        left = Rect(self.diff_x + 30, self.diff_y, self.diff_x + 260, self.diff_y + self.w)
        return left, left.moved(self.l + 290, 0)

    def pad(self):
        """Metal1 over the gate contact."""
        width = max(self.l, 330) - 40
        centre = self.diff_x + self.diff_width // 2
        bottom = self.diff_y + self.w + self.pad_gap
        return Rect(centre - width // 2, bottom, centre - width // 2 + width, bottom + 230)

    def generator_call(self):
        return (f"magic::gencell_makecell sky130::{self.device.model} w {self.w / 1000:g} l {self.l / 1000:g} "
                f"nf 1 guard 0 topc 1 botc 0")


@dataclasses.dataclass(frozen=True)
class MimFootprint:
    """Where Magic's sky130 generator puts one MiM capacitor of capm w x l.

    Offsets are from the lower-left corner of the cell's bounding box. The generator always adds a
    via3 column on the right that brings the bottom plate up to metal4.
    """

    w: int
    l: int

    @property
    def width(self):
        return self.w + 1860

    @property
    def height(self):
        return self.l + 400

    def plate(self):
        """The metal3 bottom plate, which fills the whole box."""
        return Rect(0, 0, self.width, self.height)

    def capm(self):
        return Rect(200, 200, 200 + self.w, 200 + self.l)

    def top(self):
        """Metal4 over the top plate contact."""
        return Rect(395, 395, self.w + 5, self.l + 5)

    def bottom(self):
        """Metal4 over the via3 column to the bottom plate."""
        return Rect(self.w + 1360, 60, self.w + 1840, self.l + 340)

    def generator_call(self):
        w, l = self.w / 1000, self.l / 1000
        return (f"magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w {w:g} l {l:g} nx 1 ny 1 "
                f"val {2 * w * l:g}")


class Script:
    """A Magic Tcl layout script, in Magic's internal units."""

    def __init__(self, cell, header):
        self.cell = cell
        self.lines = [f"# {header}", "", "# open the cell", "units internal", "snap internal", "drc off",
                      f"load {cell} -silent", ""]

    def comment(self, text):
        self.lines += ["", f"# {text}"]

    def raw(self, line):
        self.lines.append(line)

    @staticmethod
    def _box(rect):
        return "box values " + " ".join(str(value // kit.GRID) for value in (rect.x1, rect.y1, rect.x2, rect.y2))

    def paint(self, layer, rect):
        self.lines += [self._box(rect), f"paint {layer}"]

    def place(self, variable, instance, x, y, flip=False):
        self.place_cell(f"${variable}", instance, x, y, "v" if flip else "")

    def place_cell(self, cell, instance, x, y, flip=""):
        """A cell, by name or Tcl variable, with its lower left corner at x, y, flipped h, v or both if asked."""
        corner = Rect(x, y, x + kit.GRID, y + kit.GRID)
        orientation = {"": "", "h": " h", "v": " v", "hv": " 180"}[flip]
        self.lines += [self._box(corner), f"getcell {cell}{orientation}", f"identify {instance}"]

    def port(self, name, layer, rect, index, direction):
        self.lines += [self._box(rect), f"label {name} c {layer}",
                       f"port {name} make {index}", f"port {name} class {direction}", f"port {name} use signal"]

    def label(self, name, layer, rect):
        """A label that names a net without making it a port."""
        self.lines += [self._box(rect), f"label {name} c {layer}"]

    def ending(self):
        return ["", "# write the cell and its device cells", "select top cell", "writeall force", f"gds write {self.cell}.gds"]

    def text(self):
        return "\n".join(self.lines + self.ending()) + "\n"


def drawing(cell, text):
    """A cell's script without its closing writes, to draw it inside another cell's script."""
    ending = "\n".join(Script(cell, "").ending()) + "\n"
    if not text.endswith(ending):
        raise MagicError(f"the script of {cell} does not end by writing {cell}")

    # Remove the cell that an earlier run wrote, which load would otherwise read and draw over
    return f"file delete -force {cell}.mag\n" + text[:-len(ending)]


# Magic's GDS reader prefixes some warnings with its error line, such as a redefined cell boundary
READER_WARNING = re.compile(r'^Error while reading cell "[^"]+" \(byte position \d+\): Warning: ')


def run(script, folder, cell, timeout=600, outputs=None):
    """Run a Magic script in its own folder and return what it wrote, by default the .mag and .gds of cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    outputs = outputs or [folder / f"{cell}.mag", folder / f"{cell}.gds"]
    for path in outputs:
        path.unlink(missing_ok=True)

    # Wrap the script so that a Tcl error ends Magic with a non-zero code instead of leaving it at a prompt
    driver = folder / f"{cell}.run.tcl"
    driver.write_text(f"if {{[catch {{source {Path(script).resolve()}}} message]}} "
                      f"{{puts stderr \"jacketcells: $message\"; exit 2}}\nquit -noprompt\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), driver.name]
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise MagicError("magic is not installed or not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic did not finish {cell} within {timeout} s") from None
    (folder / f"{cell}.magic.log").write_text(done.stdout + done.stderr)

    complaints = [line for line in (done.stdout + done.stderr).splitlines()
                  if line.startswith("jacketcells:")
                  or (line.lower().startswith("error") and not READER_WARNING.match(line))]
    if done.returncode or complaints:
        reason = complaints[0] if complaints else f"exit code {done.returncode}"
        raise MagicError(f"magic failed on {cell}: {reason} (log in {folder / (cell + '.magic.log')})")
    missing = [path.name for path in outputs if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise MagicError(f"magic left no {', '.join(missing)} for {cell} (log in {folder / (cell + '.magic.log')})")
    return outputs
