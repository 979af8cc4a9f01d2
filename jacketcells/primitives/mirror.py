"""Ratioed current mirror"""

import dataclasses
import re

from .. import kit, patterns
from ..kit import KitError
from ..magic import Footprint
from . import ring as rings
from .units import MAX_UNITS, Layout, Wiring, least_width

PORTS = ("IN", "OUT", "S", "B")

# A 3 um unit at L = 4 um runs 0.5 uA at about 0.2 V of overdrive, and still splits into two
# fingers that hold the rails when both sides of the ratio are odd
DEFAULT_W = 3

WIRING = Wiring(
    rails={"upper": "IN", "middle": "S", "lower": "OUT", "above": "G"},
    gates={"R": "G", "O": "G"},
    flipped=frozenset(),
    ports=PORTS,
    directions={"IN": "input", "OUT": "output", "S": "inout", "B": "inout"},
    nets={"R": ("IN", "IN", "S", "B"), "O": ("OUT", "IN", "S", "B"), "D": ("B", "B", "B", "B")},
    ties=(("G", "IN"),),
)

# A series-parallel mirror chains one side's units into a stack, the small side of the ratio
SERIES_WIRING = {letter: dataclasses.replace(WIRING, series=letter) for letter in "RO"}


def parse_ratio(ratio):
    """M:N as two whole numbers, one side a whole multiple of the other."""
    found = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", str(ratio))
    if not found:
        raise KitError(f"--ratio: {ratio} is not a ratio of whole numbers such as 1:16")
    reference, output = (int(text) for text in found.groups())
    if reference == 0 or output == 0:
        raise KitError(f"--ratio: {ratio} has a side of zero")
    if output % reference and reference % output:
        raise KitError(f"--ratio: neither side of {ratio} is a whole multiple of the other")
    return reference, output


def default_name(dev, reference, output, w, l, dummies, ring, series=None):
    def text(value):
        return f"{value:g}".replace(".", "p")
    stack = f"_s{series}" if series else ""
    return f"mirror_{dev}_r{reference}x{output}{stack}_w{text(w)}_l{text(l)}_d{dummies}_r{ring}"


def check_series(series, reference, output):
    """The stack height k of a series-parallel mirror, whose ratio must be 1:k^2 or k^2:1."""
    if isinstance(series, bool) or not isinstance(series, int):
        raise KitError(f"--series: {series} is not a whole number")
    if series < 2:
        raise KitError(f"--series: {series} is under the minimum of 2")
    square = series * series
    if (reference, output) not in ((1, square), (square, 1)):
        raise KitError(f"--ratio: {reference}:{output} is not {square}:1 or 1:{square}, which --series {series} gives")


def mirror(dev="pfet_01v8", ratio="1:16", l=4, ring="n", w=DEFAULT_W, dummies=2, name=None, kit_name=kit.KIT,
           pitch=None, series=None):
    """A diode-connected reference and its output units in one row, with end dummies and a guard ring.

    With series=k the small side of a 1:k^2 or k^2:1 ratio is k units in series against k in parallel.
    """
    return plan(dev, ratio, l, ring, w, dummies, name, kit_name, pitch, series).cell()


def plan(dev="pfet_01v8", ratio="1:16", l=4, ring="n", w=DEFAULT_W, dummies=2, name=None, kit_name=kit.KIT,
         pitch=None, series=None):
    """The checked arguments laid out as units and rails, before any view is written."""
    kit.check_kit(kit_name)
    device = kit.device(dev)
    rings.check_kind(ring)
    reference, output = parse_ratio(ratio)
    if series is not None:
        check_series(series, reference, output)
    if isinstance(dummies, bool) or not isinstance(dummies, int):
        raise KitError(f"--dummies: {dummies} is not a whole number")
    if dummies < 0:
        raise KitError(f"--dummies: {dummies} is under the minimum of 0")
    well = "n" if device.polarity == "p" else "p"
    if ring != well:
        raise KitError(f"--ring: a {device.name} mirror needs ring {well}, which ties its bulk")

    # Two odd groups have no common centroid in one row, so each unit is drawn as two half-width fingers.
    # A stack keeps whole units and takes a middle dummy instead.
    fingers = 2 if reference % 2 and output % 2 and series is None else 1
    width, length = kit.finger(w, "--w"), kit.finger(l, "--l")
    if length < kit.nm(device.lmin, "--l"):
        raise KitError(f"--l: {l:g} um is under the kit's minimum of {device.lmin} um for {device.name}")
    if width < kit.nm(device.wmin, "--w"):
        raise KitError(f"--w: {w:g} um is under the kit's minimum of {device.wmin} um for {device.name}")
    if length % (2 * kit.GRID):
        raise KitError(f"--l: {l:g} um is not a multiple of 0.01 um")
    if width % (2 * kit.GRID * fingers):
        step = 0.01 * fingers
        raise KitError(f"--w: {w:g} um is not a multiple of {step:g} um" + (" (two fingers a unit)" if fingers > 1 else ""))
    footprint = Footprint(device, width // fingers, length)
    if footprint.w < least_width(footprint):
        least = least_width(footprint) * fingers / 1000
        raise KitError(f"--w: {w:g} um is too narrow for the mirror's rails; use at least {least:g} um")

    if series is None:
        order, wiring, argument = patterns.centroid(reference * fingers, output * fingers), WIRING, "--ratio"
    else:
        order, argument = patterns.stack_centroid(series), "--series"
        wiring = SERIES_WIRING["O" if reference > output else "R"]
    count = len(order) + 2 * dummies
    if count > MAX_UNITS:
        raise KitError(f"{argument}: {reference}:{output} needs {count} units with its dummies, over the {MAX_UNITS} "
                       "that one row holds")
    contact_pitch = rings.pitch(pitch)

    name = name or default_name(device.name, reference, output, w, l, dummies, ring, series)
    command = (f"jc mirror --dev {device.name} --ratio {reference}:{output}"
               + (f" --series {series}" if series is not None else "")
               + f" --l {l:g} --ring {ring} --w {w:g} --dummies {dummies}"
               + (f" --pitch {pitch:g}" if pitch is not None else ""))
    header = f"{name}: generated by jacketcells ({command}); edit the generator, not this file"
    units = ["D" * dummies + order + "D" * dummies]
    return Layout(name, header, command, device, footprint, units, ring, contact_pitch, wiring)
