"""Constant-gm bias"""

from .design import device, mirror_cell, resistor, subckt, unit

NAME = "lockin_bias"
PORTS = ("PG", "VDD", "VSS")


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
    pullup, sense, kick = spec["startup_pullup"], spec["startup_sense"], spec["startup_kick"]
    nodes = ["VDD"] + [f"SU{index}" for index in range(1, pullup["stack"])] + ["X"]
    lines.append("* start-up")
    for index in range(pullup["stack"]):
        lines.append(device(f"SP{index + 1}", (nodes[index + 1], "VSS", nodes[index], "VDD"), pullup["dev"],
                            pullup["w"], pullup["l"]))
    lines += [device("SS", ("X", "N2", "VSS", "VSS"), sense["dev"], sense["w"], sense["l"]),
              device("SK", ("PG", "X", "VSS", "VSS"), kick["dev"], kick["w"], kick["l"])]
    return subckt(NAME, PORTS, lines, header), [core]
