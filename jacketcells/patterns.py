"""Unit placement patterns"""

from .kit import KitError


def row(pattern, fingers):
    """The order of the A and B unit fingers along one row."""
    text = pattern.upper()
    if not text or set(text) - {"A", "B"}:
        raise KitError(f"--pattern: {pattern} is not a pattern of A and B units (for example ABBA or ABAB)")
    if text.count("A") != text.count("B"):
        raise KitError(f"--pattern: {pattern} does not hold as many A as B units")
    if fingers < 1:
        raise KitError(f"--fingers: {fingers} is under the minimum of 1")
    share = text.count("A")
    if fingers % share:
        raise KitError(f"--pattern: {pattern} needs a finger count that is a multiple of {share}, not {fingers}")
    return text * (fingers // share)
