"""Capacitance on extracted nets"""

import re
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

# Magic splits an RC-extracted net into pieces named NET__SUFFIX, each tied to NET through wire resistors
PIECE = "__"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.I)

# Terminals of each element kind after its name, where X takes every node before its subcircuit name
TERMINALS = {"k": 0, "c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "f": 2, "h": 2, "q": 3, "j": 3, "z": 3,
             "m": 4, "e": 4, "g": 4}


class NetlistError(Exception):
    pass


@dataclass
class Reading:
    """Capacitances in fF: per listed net, between listed pairs, and of every capacitor in the file."""
    nets: dict[str, float]
    coupling: dict[tuple[str, str], float]
    total: float
    count: int
    bare: list[str]


def value(text):
    """A SPICE number with an optional scale and unit, in farads."""
    found = VALUE.fullmatch(text)
    if not found:
        raise ValueError(text)
    number = float(found.group(1))
    if found.group(2):
        number *= SCALES[found.group(2).lower()]
    return number


def statements(text, path):
    """Each statement with its first line number, continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"(?:^|\s)[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: a continuation with nothing to continue")
            joined[-1][1] += " " + line[1:]
            continue
        joined.append([number, line])
    return [(number, line.split()) for number, line in joined]


def terminals(fields):
    kind = fields[0][0].lower()
    positional = [token for token in fields[1:] if "=" not in token]
    if kind == "x":
        return positional[:-1]
    return positional[:TERMINALS.get(kind, len(positional))]


def owner(node, keys):
    """The listed net that node is, or is a piece of, as a lower-case key, else None."""
    node = node.lower()
    matches = [key for key in keys if node == key or node.startswith(key + PIECE)]
    return max(matches, key=len) if matches else None


def measure(path, nets):
    """Read the netlist at path and sum the capacitance on each net of nets."""
    path = Path(path)
    if not nets:
        raise NetlistError("no net given")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        cause = error.strerror.lower() if isinstance(error, OSError) and error.strerror else str(error)
        raise NetlistError(f"{path}: {cause}") from None

    # Match each net as the extraction names it, x1/n as x1_n, and keep the first spelling of a repeat
    names = {}
    for net in nets:
        names.setdefault(net.replace("/", "_").lower(), net)
    keys = list(names)

    on_net = dict.fromkeys(keys, 0.0)
    between = {pair: 0.0 for pair in combinations(keys, 2)}
    seen = set()
    total = 0.0
    count = 0
    subcircuit = None
    holders = set()

    for number, fields in statements(text, path):
        head = fields[0].lower()
        if head == ".subckt":
            subcircuit = fields[1] if len(fields) > 1 else ""
            seen.update(filter(None, (owner(port, keys) for port in fields[2:] if "=" not in port)))
            continue
        if head == ".ends":
            subcircuit = None
            continue
        if head.startswith("."):
            continue

        # Note every listed net that any element touches
        for node in terminals(fields):
            key = owner(node, keys)
            if key:
                seen.add(key)
        if head[0] != "c":
            continue

        # Read the capacitor, with an instance count if one is given
        positional = [token for token in fields[1:] if "=" not in token]
        options = dict(token.lower().split("=", 1) for token in fields[1:] if "=" in token)
        if len(positional) != 3 or set(options) - {"m"}:
            raise NetlistError(f"{path}:{number}: cannot read capacitor {' '.join(fields)!r}")
        try:
            farads = value(positional[2]) * (value(options["m"]) if "m" in options else 1)
        except ValueError:
            raise NetlistError(f"{path}:{number}: cannot read the value of capacitor {' '.join(fields)!r}") from None
        femtofarads = farads * 1e15
        total += femtofarads
        count += 1
        holders.add(subcircuit)

        # Count it once on each listed net it joins, and not at all within one net
        first, second = owner(positional[0], keys), owner(positional[1], keys)
        if first == second:
            continue
        for key in (first, second):
            if key:
                on_net[key] += femtofarads
        if first and second:
            between[tuple(sorted((first, second), key=keys.index))] += femtofarads

    # Refuse what would read as zero or mix hierarchy levels
    if not count:
        raise NetlistError(f"{path}: no capacitor in the netlist")
    if len(holders) > 1:
        raise NetlistError(f"{path}: capacitors in more than one subcircuit, so the netlist is not flat")
    missing = [names[key] for key in keys if key not in seen]
    if missing:
        raise NetlistError(f"{path}: no net or piece named {', '.join(missing)}")

    return Reading(nets={names[key]: on_net[key] for key in keys},
                   coupling={(names[a], names[b]): between[(a, b)] for a, b in between},
                   total=total, count=count,
                   bare=[names[key] for key in keys if on_net[key] == 0])


def capacitances(path, nets):
    """Capacitance on each net in fF, keyed by the net as given (x1/n read as x1_n)."""
    return measure(path, nets).nets


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or argv[0].startswith("-"):
        print("netcap: give an extracted netlist and one or more nets", file=sys.stderr)
        return 2
    try:
        reading = measure(argv[0], argv[1:])
    except NetlistError as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1

    # Print each net, each listed pair and the whole file
    for net, femtofarads in reading.nets.items():
        print(f"{net} = {femtofarads:.3f} fF")
    for (first, second), femtofarads in reading.coupling.items():
        print(f"{first} to {second} = {femtofarads:.3f} fF")
    print(f"total = {reading.total:.3f} fF")
    for net in reading.bare:
        print(f"netcap: note: {net} is in the netlist but has no capacitor", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
