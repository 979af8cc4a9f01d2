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


def centroid(reference, output):
    """A row of R and O units, mirror-symmetric about its middle, with the references spread evenly."""
    if reference < 1 or output < 1:
        raise KitError(f"--ratio: {reference}:{output} needs at least one unit on each side")
    if reference % 2 and output % 2:
        raise KitError(f"--ratio: {reference} and {output} units cannot share a centroid in one row")

    # Put the odd group's spare unit in the middle, then mirror one half
    middle = "R" if reference % 2 else "O" if output % 2 else ""
    half, share = (reference + output) // 2, reference // 2
    spots = {int((index + 0.5) * half / share) for index in range(share)}
    side = "".join("R" if index in spots else "O" for index in range(half))
    return side[::-1] + middle + side


def stack_centroid(units):
    """A row of units R and units O with one centroid, for a series-parallel mirror.

    Units go out from the middle in mirrored pairs, each pair to one side in the order ABBA, which
    keeps the two sides' second moments close. Two odd groups have no common centroid in a row of
    their own, so a dummy D then takes the middle and the three places on either side of it are
    split, R R O against O O R.
    """
    if units < 2:
        raise KitError(f"--series: {units} is under the minimum of 2")
    odd = units % 2
    right, left = (["R", "R", "O"], ["O", "O", "R"]) if odd else ([], [])
    for index in range(units - 3 if odd else units):
        letter = "RO"[index % 4 in (1, 2)]
        right.append(letter)
        left.append(letter)
    return "".join(reversed(left)) + ("D" if odd else "") + "".join(right)
