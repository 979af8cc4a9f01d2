"""Current-division OTA-C follower"""

from .design import capacitors, mirror_cell, pair_cell, resistor, subckt, unit

NAME = "lockin_filter"
PORTS = ("IN", "OUT", "PG", "VDD", "VSS")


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
