"""Capacitor DAC weights from the extracted array"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import sar

CELL = "capdac"
BITS = 8
FREQUENCY = 1e6

# Mid-scale and quarter-scale transitions, simulated directly as a second reading of the weights
CHECK_CODES = (63, 127, 191)
CHECK_LIMIT = 0.01


def deck(header, netlist, runs):
    """One ngspice deck that drives each source in turn and prints the top plate's response."""
    nodes = [f"b{bit}" for bit in range(BITS)] + ["bt"]
    lines = [f"{CELL} weights", f".include {header}", f".include {netlist}",
             f"Xdac {' '.join(nodes)} top vss {CELL}"]

    # Hold every bottom plate and VSS at AC ground, each through its own source
    for node in nodes + ["vss"]:
        lines.append(f"V{node} {node} 0 dc 0 ac 0")
    lines.append("Itop 0 top dc 0 ac 0")

    # Give the floating top plate and substrate a DC path far above the plates' impedance
    lines += [".option rshunt=1e15", ".control", "set num_threads=1"]
    for name, sources in runs:
        for source, value in sources:
            lines.append(f"alter @{source}[acmag] = {value}")
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let {name} = mag(v(top))", f"echo \"{name} = $&{name}\""]
        for source, value in sources:
            lines.append(f"alter @{source}[acmag] = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def runs():
    """Each bottom plate alone, VSS alone, a test current into the top plate, and the check codes."""
    found = [(f"share_b{bit}", [(f"vb{bit}", 1)]) for bit in range(BITS)]
    found += [("share_bt", [("vbt", 1)]), ("share_vss", [("vvss", 1)]), ("impedance", [("itop", 1)])]
    for code in sorted({0, 2 ** BITS - 1, *CHECK_CODES, *(code + 1 for code in CHECK_CODES)}):
        found.append((f"level_{code}", [(f"vb{bit}", 1) for bit in range(BITS) if code >> bit & 1]))
    return found


def parse(text):
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise sar.MeasureError(f"ngspice printed {line.strip()!r}, which is not a number") from None
    return values


def write_weights(values, plan, path):
    """Check the readings, turn the top plate's shares into weights in fF and write them to path."""
    missing = [name for name, _ in plan if name not in values]
    if missing:
        raise sar.MeasureError(f"ngspice printed no {', '.join(missing)}; see weights.log")
    if values["impedance"] <= 0:
        raise sar.MeasureError(f"the top plate's impedance is {values['impedance']:g}, not positive")

    # Turn the top plate's shares into capacitances through its total
    total = 1 / (2 * math.pi * FREQUENCY * values["impedance"]) * 1e15
    shares = {name: values[f"share_{name}"] for name in [f"b{bit}" for bit in range(BITS)] + ["bt", "vss"]}

    # Signoff ties the extracted substrate node to ground, which takes the rest of the top plate's charge
    substrate = 1 - sum(shares.values())
    if not -1e-4 < substrate < 0.05:
        raise sar.MeasureError(f"the top plate's shares leave {substrate:.6f} for the substrate, outside 0 to 0.05")
    path.write_text("".join(f"{name} = {shares[name] * total:.9g}\n" for name in list(shares)[:-1]))
    return total, substrate


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    plan = runs()

    # Run ngspice once for every reading
    print(f"dnl: simulating {CELL} from {netlist}", flush=True)
    (folder / "weights.sp").write_text(deck(header, netlist, plan))
    done = subprocess.run(["ngspice", "-b", "weights.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "weights.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*Error", done.stdout + done.stderr, re.M):
        raise sar.MeasureError(f"ngspice failed on weights.sp (exit {done.returncode}); see weights.log")
    values = parse(done.stdout)
    weights_file = folder / "weights.txt"
    total, substrate = write_weights(values, plan, weights_file)

    # Run the SAR loop over the weights
    weights = sar.read(weights_file)
    result = sar.linearity(weights)
    unit = (sum(weights.bits) + weights.bt) / 2 ** BITS
    print(f"dnl_lsb = {result.worst_dnl[0]:.6g}")
    print(f"dnl_code = {result.worst_dnl[1]}")
    print(f"inl_lsb = {result.worst_inl[0]:.6g}")
    print(f"inl_code = {result.worst_inl[1]}")
    print(f"unit_ff = {unit:.6g}")
    print(f"top_total_ff = {total:.6g}")
    print(f"top_to_vss_ff = {values['share_vss'] * total:.6g}")
    print(f"top_to_substrate_ff = {substrate * total:.6g}")
    for name, value in sar.excess(weights).items():
        print(f"excess_{name}_ff = {value:.6g}")

    for line in check(values, weights, result):
        print(line)
    return 0


def check(values, weights, result):
    """Compare the weights with the directly driven check codes, returning the lines to print."""
    lines = []

    # Read the check codes' levels straight from the array, with every bit of the code driven at once
    top = 2 ** BITS - 1
    span = values[f"level_{top}"] - values["level_0"]
    if span <= 0:
        raise sar.MeasureError(f"full scale reads {span:g}, not positive")
    levels = sar.levels(weights.bits)
    gap = 0
    for code in sorted({0, *CHECK_CODES, *(code + 1 for code in CHECK_CODES)}):
        direct = (values[f"level_{code}"] - values["level_0"]) / span
        gap = max(gap, abs(direct - float(levels[code] / levels[-1])) * top)
    lines.append(f"level_check_lsb = {gap:.3g}")
    if gap > CHECK_LIMIT:
        raise sar.MeasureError(f"the weights and the directly driven codes differ by {gap:.3g} LSB")

    # Compare the loop's DNL with the direct level steps where every step rises, as a second reading
    rising = all(high > low for low, high in zip(levels, levels[1:]))
    for code in CHECK_CODES:
        direct = (values[f"level_{code + 1}"] - values[f"level_{code}"]) / span * top - 1
        lines.append(f"dnl_{code}_direct_lsb = {direct:.6g}")
        lines.append(f"dnl_{code}_loop_lsb = {result.dnl[code]:.6g}")
        if rising and abs(direct - result.dnl[code]) > CHECK_LIMIT:
            raise sar.MeasureError(f"the SAR loop and the direct levels differ at code {code}")
    return lines


def run():
    """The bench's entry point: figures on stdout, and exit 1 with one line on any failure."""
    try:
        return main()
    except (sar.MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
