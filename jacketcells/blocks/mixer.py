"""PMOS Gilbert mixer"""

from ..kit import KitError
from ..layout.block import block
from ..layout.capacitor import bank
from ..layout.floorplan import Floorplan, Instance
from ..layout.route import BRANCH_PITCH, Bundle
from .design import cross_capacitors, mirror_cell, pair_cell, subckt, unit, unit_cell

NAME = "lockin_mixer"
PORTS = ("INP", "INN", "LOP", "LON", "OUTA", "OUTB", "PG", "VDD", "VSS")
DIRECTIONS = {"INP": "input", "INN": "input", "LOP": "input", "LON": "input", "OUTA": "output", "OUTB": "output",
              "PG": "input", "VDD": "inout", "VSS": "inout"}

# Floorplan spacing in nm, from the bottom row up: between cells in a row, then the channels
# under, between and over the rows, and the margin at the sides, which holds the supplies' risers
# and the bleed sinks' branches.
GAPS = [8000, 8000, 0, 6000, 0, 0, 8000]
CHANNELS = [1000, 3000, 3000, 11000, 7000, 3000, 5000, 1000]
MARGIN = 6000

# Channels of each net: the supplies have a trunk in every channel that a ring of theirs faces, and
# VSS one in each shielded channel; LOP and LON run alone in the channel over the quad, and OUTA
# and OUTB in the one under it, each between tracks of VSS
TRUNKS = {"VSS": (1, 3, 4, 5), "VDD": (2, 4, 6), "LOP": 4, "LON": 4, "QA": 3, "QB": 3, "OUTA": 3, "OUTB": 3,
          "INP": 3, "INN": 3, "TAIL": 3, "PT": 5, "TR": 6, "PG": 6, "BR": 6}
BUNDLES = [Bundle(3, ("OUTA", "OUTB"), "VSS"), Bundle(4, ("LOP", "LON"), "VSS")]

# The trunks of the ports that the block joins run to the cell's edges: OUTA to the left follower,
# OUTB to the right one, and the bias and the supplies to both sides alike. The inputs and the LO
# are labelled where they lie.
EDGES = {"OUTA": "left", "OUTB": "right", "PG": "both", "VDD": "both", "VSS": "both"}

# Nets whose trunks are mirror images, each pair on one track where their spans allow
PAIRS = [("QA", "QB"), ("INP", "INN"), ("OUTA", "OUTB")]

# INN leaves the input pair from its lowest rail and INP from its highest, so INN's branch is 7.3 um
# longer. INP's trunk runs on by this many nm, found by extraction, to balance them (design
# document, Mixer layout).
LENGTHEN = {"INP": 4000}


def _parts(spec):
    """The quad's netlist lines, and the primitive cells that the mixer places by role; second is
    XQB's quad pair, which is XQA's own cell unless the widths differ."""
    lines, quads = quad_lines(spec["quad"])
    return lines, {"inputs": pair_cell(spec["input_pair"], "n"), "quad": quads[0], "second": quads[-1],
                   "load": pair_cell(spec["load"], "p"), "tail": mirror_cell(spec["tail_mirror"], "n"),
                   "reference": mirror_cell(spec["tail_reference"], "p"), "bleed": mirror_cell(spec["bleed"], "p")}


def cell(design, header):
    """The netlist and the primitive cells that it places."""
    netlist, primitives, _ = _built(design, header)
    return netlist, primitives


def _built(design, header):
    """The netlist, the primitive cells in netlist order, and the same cells by role."""
    spec = design["mixer"]
    quad, found = _parts(spec)
    inputs, load, tail, reference, bleed = (found[role] for role in ("inputs", "load", "tail", "reference", "bleed"))

    lines = [
        "* tail: one bias unit, an NMOS mirror and the PMOS tail mirror",
        unit("UT", ("TR", "PG", "VDD", "VDD"), design),
        f"XTR TR PT VSS VSS {reference.name}",
        f"XT PT TAIL VDD VDD {tail.name}",
        "* input pair and switching quad",
        f"XIN QA QB INP INN TAIL VDD {inputs.name}",
        *quad,
        "* diode loads, bled by two sinks on one reference, so that only their outputs differ",
        f"XL OUTA OUTB OUTA OUTB VSS VSS {load.name}",
        unit("UA", ("BR", "PG", "VDD", "VDD"), design),
        unit("UB", ("BR", "PG", "VDD", "VDD"), design),
        f"XBA BR OUTA VSS VSS {bleed.name}",
        f"XBB BR OUTB VSS VSS {bleed.name}",
        "* capacitor across the outputs against the chopped input offset",
        *cross_capacitors("CX", "OUTA", "OUTB", spec["cap"]),
    ]
    quads = [found["quad"]] if found["second"].name == found["quad"].name else [found["quad"], found["second"]]
    return subckt(NAME, PORTS, lines, header), [inputs, *quads, load, tail, reference, bleed], found


def quad_lines(spec):
    """The quad's netlist lines and the cells they place: two pair cells, XQA from QA and XQB from QB.

    Both pairs take LOP on their A devices, so XQA's A runs to OUTA and XQB's A to OUTB: swapping
    QA with QB and OUTA with OUTB maps one pair onto the other, and the layout draws them as mirror
    images. The design file gives the widths in the order QA to OUTA, QA to OUTB, QB to OUTA, QB to OUTB.
    """
    widths = spec["w"]
    if len(widths) != 4:
        raise KitError(f"mixer quad: {len(widths)} widths given, one for each of the four devices needed")
    first, second = (pair_cell({**spec, "w": pair}, "n") for pair in ((widths[0], widths[1]), (widths[3], widths[2])))
    lines = [f"XQA OUTA OUTB LOP LON QA VDD {first.name}", f"XQB OUTB OUTA LOP LON QB VDD {second.name}"]
    return lines, [first] if first.name == second.name else [first, second]


def layout(design, header, command):
    """The layout cell and the cells it draws itself, from the same design as the netlist.

    The cell is symmetric about its vertical axis: the quad pairs, the bleed sinks, the two halves
    of the cross capacitor and the outer bias units are mirror images, and the input pair, the
    loads and the tail sit on the axis. From the bottom: the bleed sinks; the capacitor halves
    beside the loads; the input pair; the quad, upside down so that its LO rails face the channel
    over it; the tail mirror, its reference and the three bias units.
    """
    spec = design["mixer"]
    netlist, primitives, found = _built(design, header)
    inputs, quad, second, load, tail, reference, bleed = (
        found[role] for role in ("inputs", "quad", "second", "load", "tail", "reference", "bleed"))
    bias_unit = unit_cell(f"{NAME}_unit", design, header, command)
    cap = spec["cap"]
    half = bank(f"{NAME}_cap", cap["w"], cap["l"], cap["units"] // 2, header, command)

    def pair_nets(d1, d2, g1, g2, s, b):
        return {"D1": d1, "D2": d2, "G1": g1, "G2": g2, "S": s, "B": b}

    def mirror_nets(source, output, rail, bulk):
        return {"IN": source, "OUT": output, "S": rail, "B": bulk}

    rows = [
        [Instance("XBA", bleed, mirror_nets("BR", "OUTA", "VSS", "VSS"), "v"),
         Instance("XBB", bleed, mirror_nets("BR", "OUTB", "VSS", "VSS"), "hv")],
        [Instance("XCA", half, {"TOP": "OUTA", "BOTTOM": "OUTB"}),
         Instance("XL", load, pair_nets("OUTA", "OUTB", "OUTA", "OUTB", "VSS", "VSS")),
         Instance("XCB", half, {"TOP": "OUTB", "BOTTOM": "OUTA"}, "h")],
        [Instance("XIN", inputs, pair_nets("QA", "QB", "INP", "INN", "TAIL", "VDD"))],
        [Instance("XQA", quad, pair_nets("OUTA", "OUTB", "LOP", "LON", "QA", "VDD"), "v"),
         Instance("XQB", second, pair_nets("OUTB", "OUTA", "LOP", "LON", "QB", "VDD"), "hv")],
        [Instance("XT", tail, mirror_nets("PT", "TAIL", "VDD", "VDD"))],
        [Instance("XTR", reference, mirror_nets("TR", "PT", "VSS", "VSS"))],
        [Instance("XUA", bias_unit, {"D": "BR", "PG": "PG", "VDD": "VDD"}),
         Instance("XUT", bias_unit, {"D": "TR", "PG": "PG", "VDD": "VDD"}),
         Instance("XUB", bias_unit, {"D": "BR", "PG": "PG", "VDD": "VDD"}, "h")],
    ]

    # Rails that must leave their cell at a given end: the LO rails into the gap between the quad
    # pairs, every other quad and bleed rail outward, and the inputs each on its own side
    sides = {("XIN", "G1"): "left", ("XIN", "D1"): "left", ("XIN", "G2"): "right", ("XIN", "D2"): "right",
             ("XIN", "S"): "both", ("XL", "S"): "left", ("XL", "D1"): "left", ("XL", "G1"): "left",
             ("XL", "D2"): "right", ("XL", "G2"): "right", ("XT", "S"): "left", ("XT", "OUT"): "right",
             ("XCA", "TOP"): "right", ("XCA", "BOTTOM"): "right", ("XCB", "TOP"): "left",
             ("XCB", "BOTTOM"): "left"}
    for instance, outer, inner in (("XQA", "left", "right"), ("XQB", "right", "left")):
        sides.update({(instance, port): outer for port in ("D1", "D2", "S")})
        sides.update({(instance, port): inner for port in ("G1", "G2")})
    for instance, outer, inner in (("XBA", "left", "right"), ("XBB", "right", "left")):
        sides.update({(instance, "IN"): outer, (instance, "OUT"): outer, (instance, "S"): inner})

    plan = Floorplan(rows, GAPS, CHANNELS, MARGIN, pitch=BRANCH_PITCH)
    return block(NAME, header, command, netlist, plan, PORTS, DIRECTIONS, drawn=[bias_unit, half],
                 channels=TRUNKS, sides=sides, bundles=BUNDLES, pairs=PAIRS,
                 lengthen=LENGTHEN, edges=EDGES), primitives
