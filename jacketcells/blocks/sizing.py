"""Lock-in hand sizing and offset budget"""

import argparse
import math
import re
import sys
from pathlib import Path

from .. import kit
from ..kit import KitError
from . import lockin
from .design import load

MODELS = "libs.tech/combined/continuous/models_global.spice"
RESISTORS = "libs.tech/combined/continuous/parameters_res_nom.spice"
SHEETS = {"poly": "sw_sky130_fd_pr__res_xhigh_po_rs", "diffusion": "sw_rdn"}
CUTOFF = 975.0
GAIN = 5.0
LO = 2e6
COLD = 233.15
FRONT_END = {"dev": "nfet_01v8", "w": 2, "l": 2, "fingers": 1}
MIM_AREA = 2.0e-15
MIM_DW = 0.15
THERMAL = 0.02585

# Slope factor assumed for every device in weak inversion
SLOPE = 1.3

# The filter's mirrors carry a few nA in deep weak inversion, where the kit's long devices are
# steeper than SLOPE: gm/I of one 4/8 nfet_01v8 and one 8/8 pfet_01v8 at 3.5 nA and -40 C in the
# tt models is 31.6 and 21.1 per volt
MIRROR_SLOPE = {"nfet_01v8": 1.57, "pfet_01v8": 2.36}


def _read(path, default):
    """A kit file's path and text, the kit's own file unless another is given."""
    path = Path(path) if path else kit.pdk_root() / default
    try:
        return path, path.read_text()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror.lower()}") from None


def coefficients(path=None):
    """The kit's Vth mismatch coefficient of every device, in mV um, read from its model file."""
    path, text = _read(path, MODELS)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"\s*\+?\s*sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([^\s;]+)", line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2)) * 1e3
        except ValueError:
            raise KitError(f"{path}: line {number}: {match.group(2)!r} is not a number") from None
    return found


def sheets(path=None):
    """Typical sheet resistance in ohm/sq of the poly and the n-diffusion resistor, from the kit."""
    path, text = _read(path, RESISTORS)
    found = {}
    for name, parameter in SHEETS.items():
        match = re.search(rf"^\.param\s+{parameter}\s*=\s*{{\s*([^+}}\s]+)", text, re.M)
        if not match:
            raise KitError(f"{path}: no typical value of {parameter}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise KitError(f"{path}: {parameter} = {match.group(1)!r} is not a number") from None
    return found


def resistance(spec, sheet):
    """The series poly and diffusion resistor in kohm, bodies only."""
    return sum(sheet[part] * spec[part]["l"] / spec[part]["w"] for part in ("poly", "diffusion")) / 1e3


def coefficient(table, device):
    if device not in table:
        raise KitError(f"the kit's model file has no Vth mismatch coefficient for {device}")
    return table[device]


def vth_sigma(table, device, area):
    """One device's Vth sigma in mV for a gate area in um2."""
    return coefficient(table, device) / math.sqrt(area)


def pair_sigma(table, spec):
    """Input offset sigma of a matched pair in mV."""
    area = spec["w"] * spec["l"] * spec["fingers"]
    return math.sqrt(2) * vth_sigma(table, spec["dev"], area)


def mim(spec):
    """One MiM unit in pF from the kit's area coefficient and its dw."""
    return MIM_AREA * (spec["w"] + MIM_DW) * (spec["l"] + MIM_DW) * 1e12


def filter_gm(cutoff, capacitance_pf):
    """Gm of the follower in nS for a first-order cutoff."""
    return 2 * math.pi * cutoff * capacitance_pf * 1e-12 * 1e9


def division(gm_effective_us, gm_ns):
    """The division factor M + 1 that turns the degenerated pair's gm into the follower's Gm."""
    return gm_effective_us * 1e3 / gm_ns


def sides(text):
    """Reference and output unit counts of a mirror ratio such as 1:18."""
    reference, output = (int(side) for side in text.split(":"))
    return reference, output


def ratio(text):
    reference, output = sides(text)
    return output / reference


def division_units(spec):
    """Unit areas on the reference and output sides of a division mirror.

    A series-parallel mirror of k units in series against k in parallel has k units of area on each side.
    """
    series = spec.get("series")
    if series is not None:
        return series, series
    return sides(spec["ratio"])


DEVICE = re.compile(r"^X\S+((?:\s+[^\s=]+)+?)((?:\s+\w+=\S+)*)\s*$")


def devices(cells, top):
    """The flattened device count of a cell: every finger, dummy, resistor and MiM unit is one device.

    cells maps each cell's name to its netlist, whose instances carry m as their finger count.
    """
    bodies = {}
    for name, text in cells.items():
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b", text, re.M | re.S)
        if not match:
            raise KitError(f"cell {name}: no .subckt {name}")
        bodies[name] = match.group(0).splitlines()[1:-1]

    def count(name, path):
        if name in path:
            raise KitError(f"cell {name} places itself through {' > '.join(path)}")
        if name not in bodies:
            raise KitError(f"cell {path[-1]}: no cell {name}" if path else f"no cell {name}")
        total = 0
        for line in bodies[name]:
            if not line.strip() or line.startswith("*"):
                continue
            match = DEVICE.match(line)
            if not match:
                raise KitError(f"cell {name}: unparsed line {line!r}")
            target = match.group(1).split()[-1]
            parameters = dict(word.split("=", 1) for word in match.group(2).split())
            try:
                fingers = int(parameters.get("m", "1"))
            except ValueError:
                raise KitError(f"cell {name}: m={parameters['m']} is not a whole number") from None
            if fingers < 1:
                raise KitError(f"cell {name}: m={fingers} is under 1")
            total += fingers * (1 if target.startswith("sky130_fd_pr__") else count(target, (*path, name)))
        return total

    return count(top, ())


def plan(design, table, sheet, referred=None):
    """Hand sizing of one design point and its offset budget, referred to the mixer input.

    The budget is referred through the hand gain, or through referred when a simulated gain is given.
    """
    bias, mixer, filters = design["bias"], design["mixer"], design["filter"]
    current = bias["current"]

    # Bias: in weak inversion the constant-gm cell sets gm R = ln k for every unit at its density
    reference = resistance(bias, sheet)
    gm_unit = math.log(bias["k"]) / reference * 1e3

    # Filter: Gm from the cutoff and capacitor, M + 1 from the degenerated pair
    capacitance = mim(filters["cap"]) * filters["cap"]["units"]
    gm = filter_gm(CUTOFF, capacitance)
    degeneration = gm_unit * resistance(filters, sheet) / 2 / 1e3
    gm_effective = gm_unit / (1 + degeneration)
    factor = division(gm_effective, gm)

    # Mixer: tail from the bias chain, bleed share and conversion gain
    tail = current * ratio(mixer["tail_reference"]["ratio"]) * ratio(mixer["tail_mirror"]["ratio"])
    bleed = current * ratio(mixer["bleed"]["ratio"])
    load_current = tail / 2 - bleed
    gain = 2 / math.pi * (tail / 2) / load_current

    # The bleed share that the gain target asks for, since the gain is (2/pi) / (1 - share)
    share_needed = 1 - 2 / (math.pi * GAIN)

    # Capacitor across the mixer outputs: the chopped input offset must swing the loads by under 0.5
    # at 3 sigma and -40 C, and each side's load resistance sets the pole with twice the capacitor
    chopped = math.hypot(pair_sigma(table, mixer["input_pair"]), pair_sigma(table, FRONT_END))
    cold = SLOPE * THERMAL * COLD / 300.15
    swing = math.pi / 2 * gain * 3 * chopped * 1e-3 / (2 * cold)
    attenuation = max(swing / 0.5, 1)
    pole = LO / math.sqrt(attenuation ** 2 - 1) if attenuation > 1 else float("inf")
    load_resistance = cold / (load_current * 1e-6)
    across = 1 / (2 * math.pi * pole * load_resistance) / 2 * 1e12
    across_units = math.ceil(across / mim(mixer["cap"]))

    # Offset terms at the row's coldest point, where weak inversion turns a Vth error into the most current
    unit = design["unit"]
    unit_area = unit["w"] * unit["l"] * unit["fingers"]
    divide = filters["division"]
    top = filters["top_mirror"]
    sink = mixer["bleed"]
    reference_units, output_units = division_units(divide)
    outputs = sides(sink["ratio"])[1]
    per_volt = current / gm_effective * 1e3
    slope = lambda spec: MIRROR_SLOPE.get(spec["dev"], SLOPE) * THERMAL * COLD / 300.15 * 1e3
    each = {
        "filter input pairs": pair_sigma(table, filters["input_pair"]),
        "filter tails": degeneration * math.sqrt(2) * vth_sigma(table, unit["dev"], unit_area),
        "filter division mirrors": math.sqrt(2 * (1 / output_units + 1 / reference_units))
                                   * vth_sigma(table, divide["dev"], divide["w"] * divide["l"]) / slope(divide) * per_volt,
        "filter top mirrors": math.sqrt(2) * vth_sigma(table, top["dev"], top["w"] * top["l"]) / slope(top) * per_volt,
    }

    # Filter terms add over the two followers, and reach the mixer input through the gain
    referred_gain = gain if referred is None else referred
    terms = {name: value * math.sqrt(2) / referred_gain for name, value in each.items()}
    terms["mixer loads"] = pair_sigma(table, mixer["load"]) / referred_gain

    # The sinks share one reference, so only their output groups differ. A sink's error moves the load
    # current, which the input pair must match with pi/2 times its own I/gm at the input
    group = vth_sigma(table, sink["dev"], sink["w"] * sink["l"] * outputs)
    terms["mixer bleed sinks"] = math.sqrt(2) * group * (bleed / (tail / 2)) * math.pi / 2
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    return {"resistance_kohm": reference, "capacitance_pf": capacitance, "gm_ns": gm, "gm_unit_us": gm_unit,
            "degeneration": degeneration, "gm_effective_us": gm_effective,
            "division": factor, "tail_ua": tail, "bleed_ua": bleed, "bleed_share": bleed / (tail / 2), "bleed_share_needed": share_needed,
            "gain": gain, "chopped_mv": chopped, "swing": swing, "attenuation": attenuation, "across_pf": across,
            "across_units": across_units, "terms": terms, "total_mv": total, "referred_gain": referred_gain}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jacketcells.blocks.sizing",
                                     description="hand sizing and offset budget of the lock-in")
    parser.add_argument("design", nargs="?", default="designs/lockin.toml")
    parser.add_argument("--gain", type=float, help="refer the budget through this simulated gain")
    args = parser.parse_args(argv)
    if args.gain is not None and not (math.isfinite(args.gain) and args.gain > 0):
        print(f"sizing: --gain: {args.gain:g} is not a positive gain", file=sys.stderr)
        return 2
    try:
        result = plan(load(Path(args.design)), coefficients(), sheets(), args.gain)
        count = devices(lockin.cells(Path(args.design)), lockin.NAME)
    except KitError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    # Print the design point, then the budget term by term
    for name in ("resistance_kohm", "capacitance_pf", "gm_ns", "gm_unit_us", "degeneration", "gm_effective_us",
                 "division", "tail_ua", "bleed_ua",
                 "bleed_share", "bleed_share_needed", "gain", "chopped_mv", "swing", "attenuation", "across_pf", "across_units"):
        print(f"{name} = {result[name]:.4g}")
    print(f"budget referred through a gain of {result['referred_gain']:.3g}")
    for name, value in result["terms"].items():
        print(f"offset {name}: {value:.3f} mV sigma at the mixer input")
    print(f"offset_total_mv = {result['total_mv']:.3f}")
    print(f"devices = {count}, every finger, dummy, resistor and MiM unit flattened")
    return 0


if __name__ == "__main__":
    sys.exit(main())
