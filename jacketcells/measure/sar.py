"""Behavioural SAR linearity"""

import math
import re
import sys
from fractions import Fraction
from typing import NamedTuple


class MeasureError(ValueError):
    pass


class Weights(NamedTuple):
    bits: tuple  # b0 (LSB) upward, fF
    bt: float


class Linearity(NamedTuple):
    dnl: dict
    inl: dict
    worst_dnl: tuple
    worst_inl: tuple
    lsb: float


def validate(weights, source="weights"):
    """Raise MeasureError unless the weights can make a converter."""
    if len(weights.bits) < 2:
        raise MeasureError(f"{source}: at least 2 bits needed, found {len(weights.bits)}")
    for name, value in [(f"b{k}", bit) for k, bit in enumerate(weights.bits)] + [("bt", weights.bt)]:
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} = {value} is not a finite number")
        if value < 0:
            raise MeasureError(f"{source}: {name} = {value} is negative")
    if sum(weights.bits) + weights.bt <= 0:
        raise MeasureError(f"{source}: zero total weight")
    if sum(weights.bits) <= 0:
        raise MeasureError(f"{source}: bit weights sum to zero, no full scale")


def read(path):
    """The weights in a bench's file of name = value lines, in fF."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror.lower()}") from None

    # Collect names and values, refusing anything unexpected
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith(("*", "#")):
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        name = name.lower()
        if not equals or not name or not value:
            raise MeasureError(f"{path}: line {number} does not parse ({line!r})")
        if not re.fullmatch(r"b(0|[1-9][0-9]*)|bt", name):
            raise MeasureError(f"{path}: line {number}: unknown name {name!r}")
        if name in values:
            raise MeasureError(f"{path}: line {number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: line {number}: {name} value {value!r} is not a number") from None

    # Check the bit names run b0 .. b(N-1) with no gap
    count = len(values) - ("bt" in values)
    missing = [f"b{k}" for k in range(count) if f"b{k}" not in values]
    if missing:
        raise MeasureError(f"{path}: {count} bits but no {', '.join(missing)}")
    if "bt" not in values:
        raise MeasureError(f"{path}: no bt (termination unit)")

    weights = Weights(tuple(values[f"b{k}"] for k in range(count)), values["bt"])
    validate(weights, path)
    return weights


def levels(bits):
    """DAC level of every code, indexed by code."""
    result = [Fraction(0)]
    for bit in bits:
        result += [level + Fraction(bit) for level in result]
    return result


def convert(x, level):
    """The SAR code for input x, MSB first."""
    code = 0
    for k in reversed(range(len(level).bit_length() - 1)):
        trial = code | 1 << k
        if x >= level[trial]:
            code = trial
    return code


def worst(values):
    """(value, code) of the largest magnitude, the lower code winning a tie."""
    code = min(values, key=lambda code: (-abs(values[code]), code))
    return values[code], code


def linearity(weights):
    validate(weights)
    level = levels(weights.bits)
    top = len(level) - 1

    # Add up the width of each code between consecutive distinct levels
    # Fractions keep the sums exact, so that equal steps built from different bits tie
    # instead of being split by rounding. The open ends below 0 and above full scale
    # only widen the two end codes, which are not counted.
    width = {}
    edges = sorted(set(level))
    for low, high in zip(edges, edges[1:]):
        code = convert((low + high) / 2, level)
        width[code] = width.get(code, 0) + high - low

    # Scale by the end-point step and accumulate
    lsb = (level[top] - level[0]) / top
    dnl = {code: width.get(code, 0) / lsb - 1 for code in range(1, top)}
    inl = {1: Fraction(0)}
    for code in range(2, top + 1):
        inl[code] = inl[code - 1] + dnl[code - 1]

    dnl = {code: float(value) for code, value in dnl.items()}
    inl = {code: float(value) for code, value in inl.items()}
    return Linearity(dnl, inl, worst(dnl), worst(inl), float(lsb))


def excess(weights):
    """Each weight less its ideal share of the total, in fF."""
    unit = (sum(map(Fraction, weights.bits)) + Fraction(weights.bt)) / 2 ** len(weights.bits)
    result = {f"b{k}": float(Fraction(bit) - 2 ** k * unit) for k, bit in enumerate(weights.bits)}
    result["bt"] = float(Fraction(weights.bt) - unit)
    return result


def combine(results):
    """Worst DNL and INL as (value, code, name) over a dict of name -> Linearity.

    A tie in magnitude goes to the lower code, then to the first name in sorted order.
    """
    def pick(field):
        entries = [getattr(results[name], field) + (name,) for name in sorted(results)]
        return min(entries, key=lambda entry: (-abs(entry[0]), entry[1]))

    return pick("worst_dnl"), pick("worst_inl")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("sar: give one weights file (python -m jacketcells.measure.sar WEIGHTS_FILE)", file=sys.stderr)
        return 2
    try:
        weights = read(argv[0])
        result = linearity(weights)
    except MeasureError as error:
        print(f"sar: {error}", file=sys.stderr)
        return 2

    # Print the figures, one name = value a line
    print(f"dnl_lsb = {result.worst_dnl[0]:.6g}")
    print(f"dnl_code = {result.worst_dnl[1]}")
    print(f"inl_lsb = {result.worst_inl[0]:.6g}")
    print(f"inl_code = {result.worst_inl[1]}")
    print(f"lsb_ff = {result.lsb:.6g}")
    for name, value in excess(weights).items():
        print(f"excess_{name}_ff = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
