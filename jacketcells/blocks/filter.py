"""Current-division OTA-C follower"""

from ..layout.block import block
from ..layout.capacitor import bank
from ..layout.floorplan import Floorplan, Instance
from .design import capacitors, mirror_cell, pair_cell, resistor, resistor_cells, subckt, unit, unit_cell

NAME = "lockin_filter"
PORTS = ("IN", "OUT", "PG", "VDD", "VSS")
DIRECTIONS = {"IN": "input", "OUT": "output", "PG": "input", "VDD": "inout", "VSS": "inout"}

# Floorplan spacing in nm, from the bottom row up: between cells in a row, then the channels
# under, between and over the rows, and the margin at the sides. The gaps beside the lower
# division mirror carry the branches from the rows under it.
GAPS = [7000, 12000, 7000, 7000, 7000]
CHANNELS = [1000, 3000, 8000, 3000, 1000, 1000]
MARGIN = 5000

# The trunks of the ports that the block joins run to the cell's right edge, which faces the mixer
# in the left follower (the right follower is its mirror image); OUT is labelled where it lies
EDGES = {"IN": "right", "PG": "right", "VDD": "right", "VSS": "right"}

# Channel of each net's trunk
TRUNKS = {"VSS": 1, "SM": 1, "DA": 2, "DB": 2, "SA": 2, "SB": 2, "IN": 2, "PG": 2, "OB": 2, "VDD": 3, "OUT": 3}


def cell(design, header):
    spec = design["filter"]
    inputs = pair_cell(spec["input_pair"], "n", split=True)
    division = mirror_cell(spec["division"], "p")
    top = mirror_cell(spec["top_mirror"], "n")

    lines = [
        "* split tails with degeneration between them",
        unit("UA", ("SA", "PG", "VDD", "VDD"), design),
        unit("UB", ("SB", "PG", "VDD", "VDD"), design),
        *resistor("RS", "SA", "SB", "VSS", spec, "SM"),
        "* input pair, its wells on VDD",
        f"XIN DA DB IN OUT SA SB VDD {inputs.name}",
        "* divide each side's current and fold side B onto the output",
        f"XDA DA OUT VSS VSS {division.name}",
        f"XDB DB OB VSS VSS {division.name}",
        f"XM OB OUT VDD VDD {top.name}",
        "* output capacitor",
        *capacitors("C", "OUT", "VSS", spec["cap"]),
    ]
    return subckt(NAME, PORTS, lines, header), [inputs, division, top]


def layout(design, header, command):
    """The layout cell and the cells it draws itself, from the same design as the netlist.

    The division mirrors are stacked as mirror images about the channel between them, and the
    tails are one cell placed on both sides of the pair as mirror images, so that both halves of
    the follower are wired alike. The resistors flank the upper mirror, and the capacitor is a
    row of units over the top mirror.
    """
    spec = design["filter"]
    netlist, (inputs, division, top) = cell(design, header)
    tail = unit_cell(f"{NAME}_tail", design, header, command)

    # Degeneration resistors, sized for the l that Magic extracts
    resistors = resistor_cells(NAME, spec, header, command)

    cap = spec["cap"]
    capacitor = bank(f"{NAME}_cap", cap["w"], cap["l"], cap["units"], header, command)

    rows = [
        [Instance("XDA", division, {"IN": "DA", "OUT": "OUT", "S": "VSS", "B": "VSS"}, "v")],
        [Instance("XRP", resistors["poly"], {"PLUS": "SA", "MINUS": "SM", "BODY": "VSS"}),
         Instance("XDB", division, {"IN": "DB", "OUT": "OB", "S": "VSS", "B": "VSS"}),
         Instance("XRN", resistors["diffusion"], {"PLUS": "SM", "MINUS": "SB", "BODY": "VSS"})],
        [Instance("XUA", tail, {"D": "SA", "PG": "PG", "VDD": "VDD"}, "v"),
         Instance("XIN", inputs, {"D1": "DA", "D2": "DB", "G1": "IN", "G2": "OUT", "S1": "SA", "S2": "SB",
                                  "B": "VDD"}, "v"),
         Instance("XUB", tail, {"D": "SB", "PG": "PG", "VDD": "VDD"}, "hv")],
        [Instance("XM", top, {"IN": "OB", "OUT": "OUT", "S": "VDD", "B": "VDD"})],
        [Instance("XC", capacitor, {"TOP": "OUT", "BOTTOM": "VSS"})],
    ]
    plan = Floorplan(rows, GAPS, CHANNELS, MARGIN)
    drawn = [tail, resistors["poly"], resistors["diffusion"], capacitor]
    return block(NAME, header, command, netlist, plan, PORTS, DIRECTIONS, drawn=drawn,
                 channels=TRUNKS, edges=EDGES), [inputs, division, top]
