"""Matched differential pair"""

from .. import kit, patterns
from ..kit import KitError
from ..magic import Footprint
from . import ring as rings
from .units import MAX_UNITS, Layout, Wiring, least_width

PORTS = ("D1", "D2", "G1", "G2", "S", "B")

# Strap order outward from each row end; the two ends are swapped so D1 and D2 (and G1 and G2) run equally far
STRAPS_LEFT = ("S", "D1", "D2", "G1", "G2")
STRAPS_RIGHT = ("S", "D2", "D1", "G2", "G1")

WIRING = Wiring(
    rails={"upper": "D1", "middle": "S", "lower": "D2", "above": "G1", "below": "G2"},
    gates={"A": "G1", "B": "G2"},
    flipped=frozenset("B"),
    ports=PORTS,
    directions={"D1": "output", "D2": "output", "G1": "input", "G2": "input", "S": "inout", "B": "inout"},
    nets={"A": ("D1", "G1", "S", "B"), "B": ("D2", "G2", "S", "B"), "D": ("B", "B", "B", "B")},
    straps_left=STRAPS_LEFT,
    straps_right=STRAPS_RIGHT,
    balanced_dummies=True,
)

# Split sources give each device its own source rail, for degeneration between split tails
SPLIT_WIRING = Wiring(
    rails={"top": "D1", "upper_middle": "S1", "lower_middle": "S2", "bottom": "D2", "above": "G1", "below": "G2"},
    gates={"A": "G1", "B": "G2"},
    flipped=frozenset("B"),
    ports=("D1", "D2", "G1", "G2", "S1", "S2", "B"),
    directions={"D1": "output", "D2": "output", "G1": "input", "G2": "input", "S1": "inout", "S2": "inout",
                "B": "inout"},
    nets={"A": ("D1", "G1", "S1", "B"), "B": ("D2", "G2", "S2", "B"), "D": ("B", "B", "B", "B")},
    straps_left=("S1", "S2", "D1", "D2", "G1", "G2"),
    straps_right=("S2", "S1", "D2", "D1", "G2", "G1"),
    balanced_dummies=True,
)


def widths(w):
    """The widths of A and B from one width, or from two given A then B."""
    given = list(w) if isinstance(w, (list, tuple)) else [w]
    if len(given) not in (1, 2):
        raise KitError(f"--w: {len(given)} widths given; give one, or two (A then B)")
    for value in given:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"--w: {value} is not a width in um")
    return (given[0], given[-1])


def default_name(dev, w, l, fingers, pattern, dummies, ring, rows=1, split=False):
    def text(value):
        return f"{value:g}".replace(".", "p")
    width_a, width_b = widths(w)
    width = text(width_a) if width_a == width_b else f"{text(width_a)}x{text(width_b)}"
    layout = pattern.lower() + (f"_rows{rows}" if rows > 1 else "") + ("_split" if split else "")
    return f"pair_{dev}_w{width}_l{text(l)}_f{fingers}_{layout}_d{dummies}_r{ring}"


def pair(dev="nfet_01v8", w=4, l=0.5, fingers=8, pattern="ABBA", dummies=2, ring="p", name=None, kit_name=kit.KIT,
         pitch=None, rows=1, split=False):
    """Devices A and B as one-finger units in pattern order, with end dummies and a guard ring.

    w is the width of every finger, or a pair of widths for A and B.
    """
    return plan(dev, w, l, fingers, pattern, dummies, ring, name, kit_name, pitch, rows, split).cell()


def plan(dev="nfet_01v8", w=4, l=0.5, fingers=8, pattern="ABBA", dummies=2, ring="p", name=None, kit_name=kit.KIT,
         pitch=None, rows=1, split=False):
    """The checked arguments laid out as units, rails and straps, before any view is written."""
    kit.check_kit(kit_name)
    device = kit.device(dev)
    rings.check_kind(ring)
    given = widths(w)
    sizes, length = [kit.finger(value, "--w") for value in given], kit.finger(l, "--l")
    for value, size in zip(given, sizes):
        if size < kit.nm(device.wmin, "--w"):
            raise KitError(f"--w: {value:g} um is under the kit's minimum of {device.wmin} um for {device.name}")
    if length < kit.nm(device.lmin, "--l"):
        raise KitError(f"--l: {l:g} um is under the kit's minimum of {device.lmin} um for {device.name}")

    # The generator centres each device, so an odd number of 5 nm steps would put its middle off the grid
    for argument, value, size in [("--w", value, size) for value, size in zip(given, sizes)] + [("--l", l, length)]:
        if size % (2 * kit.GRID):
            raise KitError(f"{argument}: {value:g} um is not a multiple of 0.01 um")

    for argument, value in (("--fingers", fingers), ("--dummies", dummies), ("--rows", rows)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise KitError(f"{argument}: {value} is not a whole number")
    if dummies < 0:
        raise KitError(f"--dummies: {dummies} is under the minimum of 0")
    if rows not in (1, 2):
        raise KitError(f"--rows: {rows} rows are not supported (1, or 2 for a two-row common centroid)")
    if fingers % rows:
        raise KitError(f"--rows: {fingers} fingers do not split over {rows} rows")
    if fingers // rows + 2 * dummies > MAX_UNITS:
        raise KitError(f"--fingers: {fingers} fingers in {rows} row{'s' if rows > 1 else ''} with {dummies} dummies at "
                       f"each end need {fingers // rows + 2 * dummies} units a row, over the {MAX_UNITS} that one row holds")
    order = patterns.row(pattern, fingers // rows)
    well = "n" if device.polarity == "p" else "p"
    if ring != well:
        raise KitError(f"--ring: a {device.name} pair needs ring {well}, which ties its bulk")
    footprints = {letter: Footprint(device, size, length) for letter, size in zip("AB", sizes)}
    for value, own in zip(given, footprints.values()):
        if own.w < least_width(own, split):
            least = least_width(own, split) / 1000
            raise KitError(f"--w: {value:g} um is too narrow for the pair's rails; use at least {least:g} um")
    contact_pitch = rings.pitch(pitch)

    name = name or default_name(device.name, given, l, fingers, pattern, dummies, ring, rows, split)
    width = f"{given[0]:g}" if given[0] == given[1] else f"{given[0]:g} {given[1]:g}"
    command = (f"jc pair --dev {device.name} --w {width} --l {l:g} --fingers {fingers} --pattern {pattern} "
               f"--dummies {dummies} --ring {ring}" + (f" --rows {rows}" if rows > 1 else "")
               + (f" --pitch {pitch:g}" if pitch is not None else "") + (" --split" if split else ""))
    header = f"{name}: generated by jacketcells ({command}); edit the generator, not this file"
    swapped = order.translate(str.maketrans("AB", "BA"))
    units = ["D" * dummies + text + "D" * dummies for text in (order, swapped)[:rows]]
    widest = max(footprints.values(), key=lambda own: own.w)
    return Layout(name, header, command, device, widest, units, ring, contact_pitch, SPLIT_WIRING if split else WIRING,
                  footprints)
