"""Lock-in design file"""

import math
import tomllib
from pathlib import Path

from .. import kit
from ..kit import KitError
from ..layout.devices import Device, Row
from ..layout.resistor import fit, resistor as snake
from ..netlist import multiplier
from ..primitives.caparray import unit_side
from ..primitives.mirror import mirror
from ..primitives.pair import pair

SECTIONS = ("unit", "bias", "mixer", "filter")


def load(path):
    """The design as nested dicts, refusing a file that lacks a section."""
    path = Path(path)
    try:
        design = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: {error}") from None
    missing = [section for section in SECTIONS if section not in design]
    if missing:
        raise KitError(f"{path}: no [{'], ['.join(missing)}] section")
    check_sizes(design, path)
    return design


def _numbers(value, where):
    """Every number in a nested value, with the keys that lead to it."""
    if isinstance(value, dict):
        for key, item in value.items():
            yield from _numbers(item, where + [str(key)])
    elif isinstance(value, list):
        for item in value:
            yield from _numbers(item, where)
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        yield value, where


def check_sizes(design, path):
    """Refuse a number that is not finite, and a size past the largest that is drawn, naming its key."""
    for value, where in _numbers(design, []):
        if not math.isfinite(value):
            raise KitError(f"{path}: [{where[0]}] {' '.join(where[1:])} = {value} is not a finite number")

    for section, entries in design.items():
        if not isinstance(entries, dict):
            continue
        for name, entry in [(None, entries)] + list(entries.items()):
            if not isinstance(entry, dict):
                continue
            where = f"{path}: [{section}]" + (f" {name}" if name else "")
            sizes = [(key, item) for key in ("w", "l") if key in entry
                     for item in (entry[key] if isinstance(entry[key], list) else [entry[key]])]

            # Transistors up to the kit's largest finger, MiM units within the generator's range
            if "dev" in entry:
                for key, item in sizes:
                    kit.finger(item, f"{where} {key}")
            elif name == "cap":
                for key, item in sizes:
                    unit_side(kit.nm(item, f"{where} {key}"), f"{where} {key}", f"{item:g} um")
            elif name in ("poly", "diffusion") and "segments" in entry:
                if name == "poly" and entry.get("w") not in POLY_WIDTHS:
                    widths = ", ".join(f"{width:g}" for width in POLY_WIDTHS)
                    raise KitError(f"{where} w: {entry.get('w')} um is none of the kit's res_xhigh_po widths ({widths})")
                model = resistor_model(name, entry)
                try:
                    fit(model, entry.get("w"), entry.get("l"), entry["segments"])
                except KitError as error:
                    raise KitError(f"{where} {error}") from None
            elif name in ("poly", "diffusion"):
                raise KitError(f"{where}: no segments given, which the drawn resistor needs")


def number(value):
    return f"{value:g}"


def device(instance, nets, dev, w, l, count=1):
    """One kit transistor line; count units in parallel are one instance with m."""
    return f"X{instance} {' '.join(nets)} {kit.device(dev).model} w={number(w)} l={number(l)}{multiplier(count)}"


def unit_cell(name, design, header, command):
    """One bias unit's fingers in a ring of their own, drain D, gate PG, source and bulk on VDD."""
    spec = design["unit"]
    devices = [Device(f"U_{index}", spec["dev"], kit.nm(spec["w"], "unit w"), kit.nm(spec["l"], "unit l"),
                      ("D", "PG", "VDD", "VDD"))
               for index in range(1, spec["fingers"] + 1)]
    return Row(name, header, command, devices, "n", "VDD", ("D", "PG", "VDD")).cell()


def unit(instance, nets, design, count=1):
    """count of the bias unit, which is the filter's input device."""
    spec = design["unit"]
    return device(instance, nets, spec["dev"], spec["w"], spec["l"], spec["fingers"] * count)


# The kit's res_xhigh_po widths, each with a model of its own, which is what Magic extracts
POLY_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def resistor(instance, top, bottom, body, spec, middle):
    """res_xhigh_po in series with n-diffusion, whose temperature coefficients cancel."""
    poly, diffusion = spec["poly"], spec["diffusion"]
    if poly["w"] not in POLY_WIDTHS:
        widths = ", ".join(f"{width:g}" for width in POLY_WIDTHS)
        raise KitError(f"resistor {instance}: res_xhigh_po w = {poly['w']:g} um is none of the kit's widths ({widths})")
    model = f"sky130_fd_pr__res_xhigh_po_{POLY_WIDTHS[poly['w']]}"
    return [f"X{instance}P {top} {middle} {body} {model} w={number(poly['w'])} "
            f"l={number(poly['l'])}",
            f"X{instance}N {middle} {bottom} {body} sky130_fd_pr__res_generic_nd w={number(diffusion['w'])} "
            f"l={number(diffusion['l'])}"]


def resistor_model(group, entry):
    """The kit model that Magic extracts for the poly or diffusion part of a resistor."""
    return "res_generic_nd" if group == "diffusion" else f"res_xhigh_po_{POLY_WIDTHS[entry['w']]}"


def resistor_cells(block, spec, header, command):
    """Both parts of a block's resistor as the kit's snakes, sized for the l that Magic extracts."""
    return {group: snake(f"{block}_{group}", resistor_model(group, spec[group]), spec[group]["w"], spec[group]["l"],
                         spec[group]["segments"], header, command)
            for group in ("poly", "diffusion")}


def mim(instance, top, bottom, spec):
    """One MiM unit, its top plate on the first net."""
    return f"X{instance} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={number(spec['w'])} l={number(spec['l'])}"


def capacitors(instance, top, bottom, spec):
    """A bank of MiM units in parallel, one line a unit so that each unit draws its own mismatch."""
    return [mim(f"{instance}{index}", top, bottom, spec) for index in range(1, spec["units"] + 1)]


def cross_capacitors(instance, first, second, spec):
    """MiM units across two nets in anti-parallel pairs, so that both nets see the same plate parasitic."""
    units = spec["units"]
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise KitError(f"capacitor {instance}: {units} units given, an even number of at least 2 needed")
    return [mim(f"{instance}{index}", *((first, second) if index % 2 else (second, first)), spec)
            for index in range(1, units + 1)]


def pair_cell(spec, ring, split=False):
    return pair(dev=spec["dev"], w=spec["w"], l=spec["l"], fingers=spec["fingers"], pattern="ABBA", dummies=2,
                ring=ring, rows=spec.get("rows", 1), split=split)


def mirror_cell(spec, ring):
    return mirror(dev=spec["dev"], ratio=spec["ratio"], l=spec["l"], w=spec["w"], ring=ring, series=spec.get("series"))


def subckt(name, ports, lines, header):
    return "\n".join([f"* {header}", f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""])
