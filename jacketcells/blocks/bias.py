"""Constant-gm bias"""

from .. import kit, patterns
from ..layout.block import block
from ..layout.devices import Device, Row
from ..layout.floorplan import Floorplan, Instance
from .design import device, mirror_cell, resistor, resistor_cells, subckt, unit

NAME = "lockin_bias"
PORTS = ("PG", "VDD", "VSS")
DIRECTIONS = {"PG": "output", "VDD": "inout", "VSS": "inout"}

# Floorplan spacing in nm: between cells in a row, under, between and over the rows, and at the sides.
# The lower row is turned upside down, so that both rows face the one channel between them.
GAP = 7000
CHANNELS = [1000, 7000, 1000]
MARGIN = 5000


def cell(design, header):
    """The netlist and the primitive cells it places.

    M1 (one unit, diode) and M2 (k units, with the resistor in its source) share PG, and the
    NMOS mirror forces their currents equal, which sets gm of a unit to about ln(k) / R.
    """
    spec = design["bias"]
    core = mirror_cell(spec["mirror"], "p")
    lines = ["* core", unit("M1", ("PG", "PG", "VDD", "VDD"), design),
             unit("M2", ("N2", "PG", "SR", "VDD"), design, spec["k"]),
             *resistor("R", "VDD", "SR", "VSS", spec, "RM"),
             f"XN N2 PG VSS VSS {core.name}"]

    # Pull PG down until the NMOS gate rises, then hold the kick device off
    lines.append("* start-up")
    for name, nets, part in startup(spec):
        lines.append(device(name, nets, part["dev"], part["w"], part["l"]))
    return subckt(NAME, PORTS, lines, header), [core]


def startup(spec):
    """(instance, nets, size) of each start-up device: the pull-up stack, the sense and the kick device."""
    pullup, sense, kick = spec["startup_pullup"], spec["startup_sense"], spec["startup_kick"]
    nodes = ["VDD"] + [f"SU{index}" for index in range(1, pullup["stack"])] + ["X"]
    found = [(f"SP{index + 1}", (nodes[index + 1], "VSS", nodes[index], "VDD"), pullup)
             for index in range(pullup["stack"])]
    return found + [("SS", ("X", "N2", "VSS", "VSS"), sense), ("SK", ("PG", "X", "VSS", "VSS"), kick)]


# The ports' trunks run to both edges of the cell, where the block above reaches them
EDGES = {"PG": "both", "VDD": "both", "VSS": "both"}


def layout(design, header, command):
    """The layout cell and the cells it draws itself, from the same design as the netlist."""
    spec, bias_unit = design["bias"], design["unit"]
    mirror = mirror_cell(spec["mirror"], "p")

    # Core: M1's fingers spread among M2's in one common-centroid row
    fingers = bias_unit["fingers"]
    order = patterns.centroid(fingers, fingers * spec["k"]).replace("R", "1").replace("O", "2")
    nets = {"1": ("PG", "PG", "VDD", "VDD"), "2": ("N2", "PG", "SR", "VDD")}
    counts = {"1": 0, "2": 0}
    devices = []
    for letter in order:
        counts[letter] += 1
        devices.append(Device(f"M{letter}_{counts[letter]}", bias_unit["dev"], kit.nm(bias_unit["w"], "unit w"),
                              kit.nm(bias_unit["l"], "unit l"), nets[letter]))
    groups = {"core": Row(f"{NAME}_core", header, command, devices, "n", "VDD", ("PG", "N2", "SR", "VDD"))}

    # Start-up devices, PMOS and NMOS apart
    parts = startup(spec)
    for group, ring, bulk, ports in (("startup_p", "n", "VDD", ("X", "VSS", "VDD")),
                                     ("startup_n", "p", "VSS", ("X", "N2", "PG", "VSS"))):
        devices = [Device(name, part["dev"], kit.nm(part["w"], f"{name} w"), kit.nm(part["l"], f"{name} l"), nets)
                   for name, nets, part in parts if nets[3] == bulk]
        groups[group] = Row(f"{NAME}_{group}", header, command, devices, ring, bulk, ports)
    cells = {group: row.cell() for group, row in groups.items()}

    # Resistors as the kit's snakes, sized for the l that Magic extracts
    cells.update(resistor_cells(NAME, spec, header, command))

    def same(name):
        return {pin.name: pin.name for pin in cells[name].pins}

    rows = [
        [Instance("XN", mirror, {"IN": "N2", "OUT": "PG", "S": "VSS", "B": "VSS"}, "v"),
         Instance("XS", cells["startup_n"], same("startup_n"), "v"),
         Instance("XP", cells["startup_p"], same("startup_p"), "v")],
        [Instance("XC", cells["core"], same("core")),
         Instance("XRP", cells["poly"], {"PLUS": "VDD", "MINUS": "RM", "BODY": "VSS"}),
         Instance("XRN", cells["diffusion"], {"PLUS": "RM", "MINUS": "SR", "BODY": "VSS"})],
    ]
    plan = Floorplan(rows, [GAP, GAP], CHANNELS, MARGIN)
    netlist, _ = cell(design, header)
    trunks = {net: 1 for net in ("PG", "N2", "SR", "RM", "X", "VDD", "VSS")}
    return block(NAME, header, command, netlist, plan, PORTS, DIRECTIONS, drawn=list(cells.values()),
                 channels=trunks, edges=EDGES), [mirror]
