"""Merged extraction for Monte Carlo rows"""

import argparse
import re
import sys
from pathlib import Path

from .. import magic
from ..kit import KitError
from ..magic import MagicError

SUFFIX = "_mc"
FLAT = "_flat"

# signoff loads the kit's combined continuous models, where every device, the MiM capacitor included,
# scales its mismatch draw by 1/sqrt(w l mult). The kit's libs.ref MiM model names the same factor mf,
# which those models do not declare, so an mf is refused.
MULTIPLIER = "mult"
KIT_MODEL = re.compile(r"^sky130_fd_pr__\w+$")
WHOLE = re.compile(r"^[1-9]\d*$")

# Magic writes a port as its label's text beside a shape on the layer's pin datatype
PIN_DATATYPE = 16

# Magic reads the kit's device cells flat and flattens the cell's own hierarchy before extracting,
# because ext2spice hierarchy off without the flattening put a whole node's junction area on one
# device of a merged pair. Conservative merging joins only devices of one model, W and L whose four
# terminals share nets; aggressive merging also joined two widths into one instance with M=1.5.
SCRIPT = """\
gds flatglob sky130_fd_pr__*
gds read {gds}
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
    puts stderr "jacketcells: {gds} holds no cell {cell}"
    exit 2
}}
load {cell}
flatten -noports {flat}
load {flat}
select top cell
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o {raw}
"""


class MergeError(ValueError):
    """A merged netlist that cannot be written, worded as one line."""


def ports(schematic, cell):
    """The ports of cell in the schematic file, in order."""
    path = Path(schematic)
    if not path.is_file():
        raise MergeError(f"{path}: no such schematic")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise MergeError(f"{path}: no .subckt {cell}")


def instance(words, where):
    """(model, parameters) of a kit device line, or None for another subcircuit."""
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes or not KIT_MODEL.match(nodes[-1]):
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            if not key or not value:
                raise MergeError(f"{where}: cannot read {word!r}")
            parameters[key.lower()] = value
    return nodes[-1], parameters


def statements(text, where):
    """(line number, words) of each statement, Magic's continuation lines (+) joined to the one above."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0].startswith("+"):
            if not joined:
                raise MergeError(f"{where}:{number}: a continuation with nothing to continue")
            rest = [words[0][1:]] if len(words[0]) > 1 else []
            joined[-1][1].extend(rest + words[1:])
            continue
        joined.append((number, words))
    return joined


def check(text, where="merged netlist"):
    """Refuse a netlist in which a kit device's multiplier differs from its M.

    A merged group with M and no mult draws one unit's mismatch for the whole group, and one with
    mult counted twice draws too little.
    """
    count = 0
    for number, words in statements(text, where):
        if not words or words[0][0] not in "xX":
            continue
        found = instance(words, f"{where}:{number}")
        if found is None:
            continue
        _, parameters = found
        key = MULTIPLIER
        merged = parameters.get("m", "1")
        given = parameters.get(key)
        if "mf" in parameters:
            raise MergeError(f"{where}:{number}: {words[0]} has mf, which the kit's continuous models do not declare")
        if not WHOLE.match(merged):
            raise MergeError(f"{where}:{number}: {words[0]} has M={merged}, not a whole number of units")
        if given is None and merged != "1":
            raise MergeError(f"{where}:{number}: {words[0]} has M={merged} and no {key}")
        if given is not None and given != merged:
            raise MergeError(f"{where}:{number}: {words[0]} has M={merged} and {key}={given}")
        count += 1
    if not count:
        raise MergeError(f"{where}: no kit device")
    return count


def multiplied(raw, cell, order, header):
    """Magic's merged netlist of cell, with each group's multiplier, named and ordered as the schematic."""
    lines, inside, devices = [f"* {header}"], False, 0
    for number, words in statements(raw, "Magic's netlist"):
        where = f"line {number}"
        line = " ".join(words)
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            found = [word for word in words[2:] if "=" not in word]
            if len(words) < 2 or words[1] != cell + FLAT or inside:
                raise MergeError(f"{where}: unexpected {line!r}")
            if sorted(found) != sorted(order):
                raise MergeError(f"{where}: ports {' '.join(found)} differ from the schematic's {' '.join(order)}")
            lines.append(f".subckt {cell} {' '.join(order)}")
            inside = True
        elif head == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends outside a .subckt")
            if any(word.upper() == "VSUBS" for entry in lines[1:] for word in entry.split()[1:]):
                lines.append("* Tie Magic's substrate node to ground, as the RC netlist ties its own")
                lines.append("Rsubstrate VSUBS 0 1m")
            lines.append(f".ends {cell}")
            inside = False
        elif head.startswith(("x", "c")) and inside:
            if head[0] == "c":
                if len(words) != 4:
                    raise MergeError(f"{where}: cannot read capacitor {line.strip()!r}")
                lines.append(line.strip())
                continue
            found = instance(words, where)
            if found is None:
                raise MergeError(f"{where}: {words[0]} is not a kit device")
            _, parameters = found
            merged = parameters.get("m", "1")
            if not WHOLE.match(merged):
                raise MergeError(f"{where}: {words[0]} has M={merged}, not a whole number of units")
            if MULTIPLIER in parameters:
                raise MergeError(f"{where}: {words[0]} already has {MULTIPLIER}={parameters[MULTIPLIER]}")
            if merged != "1":
                words.append(f"{MULTIPLIER}={merged}")
            lines.append(" ".join(words))
            devices += 1
        else:
            raise MergeError(f"{where}: cannot read {line.strip()!r}")
    if inside or len(lines) == 1:
        raise MergeError(f"no complete .subckt {cell}{FLAT} in Magic's netlist")
    if not devices:
        raise MergeError(f"no kit device in Magic's netlist of {cell}")
    return "\n".join(lines) + "\n"


def extract(gds, cell, schematic, out, timeout=600):
    """Write the merged netlist of cell in gds to out, and return its device count."""
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise MergeError(f"{gds}: no such GDS")
    order = ports(schematic, cell)
    folder = out.parent / f"{cell}.merge"
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{cell}{FLAT}.spice"
    raw.unlink(missing_ok=True)
    script = folder / f"{cell}.merge.tcl"
    script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell, flat=cell + FLAT, raw=raw.name))
    magic.run(script, folder, cell, timeout, outputs=[raw])
    header = (f"{cell}: merged extraction of {gds} by jacketcells.layout.merged, "
              f"coupling capacitance and no resistance; not committed")
    text = multiplied(raw.read_text(), cell, order, header)
    count = check(text, str(out))
    out.write_text(text)
    return count


def body(schematic, cell):
    """The lines of cell's .subckt in the schematic file, between its .subckt and .ends lines."""
    ports(schematic, cell)
    lines = Path(schematic).read_text().splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell)
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            break
        if words and words[0].lower() == ".ends":
            return lines[start + 1:index]
    raise MergeError(f"{schematic}: .subckt {cell} has no .ends")


def wrapper_netlist(cell, order, lines):
    """The wrapper's schematic: the cell's own, renamed, so that the nets inside it keep their names
    one level down from a testbench, as in the merged netlist."""
    header = f"{cell}{SUFFIX}: generated by jacketcells.layout.merged; edit the generator, not this file"
    return (f"* {header}\n.subckt {cell}{SUFFIX} {' '.join(order)}\n" + "".join(f"{line}\n" for line in lines) +
            f".ends {cell}{SUFFIX}\n")


def wrap(gds, cell, schematic, cells, layouts):
    """A cell holding one instance of cell and a copy of its top-level labels in its GDS, with the cell's
    own schematic under its name.

    It gives signoff a second cell of the same layout, which can take the merged netlist while the cell
    itself keeps signoff's RC netlist.
    """
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise MergeError(f"{gds}: no such GDS")
    order, lines = ports(schematic, cell), body(schematic, cell)
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MergeError(f"{gds}: cannot read it ({error})") from None
    inner = layout.cell(cell)
    if inner is None:
        raise MergeError(f"{gds} holds no cell {cell}")

    # Place the cell once and copy its labels with the pin shapes that make them ports
    outer = layout.create_cell(cell + SUFFIX)
    outer.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    labels = 0
    for layer in layout.layer_indexes():
        pin = layout.get_info(layer).datatype == PIN_DATATYPE
        for shape in inner.shapes(layer).each():
            if shape.is_text() or pin:
                outer.shapes(layer).insert(shape)
                labels += shape.is_text()
    if not labels:
        raise MergeError(f"{gds}: cell {cell} has no labels to copy")

    cells, layouts = Path(cells), Path(layouts)
    cells.mkdir(parents=True, exist_ok=True)
    layouts.mkdir(parents=True, exist_ok=True)
    netlist = cells / f"{cell}{SUFFIX}.spice"
    netlist.write_text(wrapper_netlist(cell, order, lines))
    written = layouts / f"{cell}{SUFFIX}.gds"
    layout.write(str(written))
    return netlist, written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jacketcells.layout.merged")
    commands = parser.add_subparsers(dest="command", required=True)
    extracting = commands.add_parser("extract", help="write the merged netlist of a cell")
    extracting.add_argument("gds", type=Path)
    extracting.add_argument("--cell", help="default: the GDS file's name")
    extracting.add_argument("--schematic", type=Path, required=True, help="the file whose .subckt gives the ports")
    extracting.add_argument("--out", type=Path, required=True)
    wrapping = commands.add_parser("wrap", help="write a cell that places one instance of another")
    wrapping.add_argument("gds", type=Path)
    wrapping.add_argument("--cell", help="default: the GDS file's name")
    wrapping.add_argument("--schematic", type=Path, required=True)
    wrapping.add_argument("--cells", type=Path, required=True, help="folder for the wrapper's netlist")
    wrapping.add_argument("--layout", type=Path, required=True, help="folder for the wrapper's GDS")
    arguments = parser.parse_args(argv)
    cell = arguments.cell or arguments.gds.name.removesuffix(".gds")
    try:
        if arguments.command == "extract":
            arguments.out.parent.mkdir(parents=True, exist_ok=True)
            count = extract(arguments.gds, cell, arguments.schematic, arguments.out)
            print(f"merged: wrote {arguments.out} ({count} instances)")
        else:
            for path in wrap(arguments.gds, cell, arguments.schematic, arguments.cells, arguments.layout):
                print(f"merged: wrote {path}")
    except (MergeError, MagicError, KitError) as error:
        print(f"merged: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
