"""Lock-in hand sizing and offset budget"""

import math
import re
import sys
from pathlib import Path

from .. import kit
from ..kit import KitError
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


def ratio(text):
    reference, output = (int(side) for side in text.split(":"))
    return output / reference


def plan(design, table, sheet):
    """Hand sizing of one design point and its offset budget, referred to the mixer input."""
    bias, mixer, filters = design["bias"], design["mixer"], design["filter"]
    current = bias["current"]

    # Bias: in weak inversion the constant-gm cell sets gm R = ln k for every unit at its density
    reference = resistance(bias, sheet)
    gm_unit = math.log(bias["k"]) / reference * 1e3
    gm_over_i = gm_unit / current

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

    # Offset terms at the filter input, then referred to the mixer input through the gain
    unit = design["unit"]
    unit_area = unit["w"] * unit["l"] * unit["fingers"]
    divide = filters["division"]
    top = filters["top_mirror"]
    weak = 1 / (SLOPE * THERMAL) / 1e3
    per_volt = current / gm_effective
    terms = {
        "filter input pair": pair_sigma(table, filters["input_pair"]),
        "filter tails": math.sqrt(2) * vth_sigma(table, unit["dev"], unit_area) * gm_over_i / 1e3 * per_volt * 1e3,
        "filter division mirrors": math.sqrt(2) * vth_sigma(table, divide["dev"], divide["w"] * divide["l"])
                                   * weak * per_volt * 1e3,
        "filter top mirror": math.sqrt(2) * vth_sigma(table, top["dev"], top["w"] * top["l"])
                             * weak * per_volt * 1e3,
        "mixer loads": pair_sigma(table, mixer["load"]),
        "mixer bleed sinks": math.sqrt(2) * vth_sigma(table, mixer["bleed"]["dev"],
                                                       mixer["bleed"]["w"] * mixer["bleed"]["l"])
                             * weak * (bleed / load_current) * SLOPE * THERMAL * 1e3,
    }

    # Both followers and both sides of the mixer add in quadrature
    referred = {name: value * math.sqrt(2) / gain if name.startswith("filter") else value / gain
                for name, value in terms.items()}
    total = math.sqrt(sum(value ** 2 for value in referred.values()))
    return {"resistance_kohm": reference, "capacitance_pf": capacitance, "gm_ns": gm, "gm_unit_us": gm_unit,
            "degeneration": degeneration, "gm_effective_us": gm_effective,
            "division": factor, "tail_ua": tail, "bleed_ua": bleed, "bleed_share": bleed / (tail / 2), "bleed_share_needed": share_needed,
            "gain": gain, "chopped_mv": chopped, "swing": swing, "attenuation": attenuation, "across_pf": across,
            "across_units": across_units, "terms": referred, "total_mv": total}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path("designs/lockin.toml")
    try:
        result = plan(load(path), coefficients(), sheets())
    except KitError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    # Print the design point, then the budget term by term
    for name in ("resistance_kohm", "capacitance_pf", "gm_ns", "gm_unit_us", "degeneration", "gm_effective_us",
                 "division", "tail_ua", "bleed_ua",
                 "bleed_share", "bleed_share_needed", "gain", "chopped_mv", "swing", "attenuation", "across_pf", "across_units"):
        print(f"{name} = {result[name]:.4g}")
    for name, value in result["terms"].items():
        print(f"offset {name}: {value:.3f} mV sigma at the mixer input")
    print(f"offset_total_mv = {result['total_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
