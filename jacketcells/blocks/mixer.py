"""PMOS Gilbert mixer"""

from ..kit import KitError
from .design import cross_capacitors, mirror_cell, pair_cell, subckt, unit

NAME = "lockin_mixer"
PORTS = ("INP", "INN", "LOP", "LON", "OUTA", "OUTB", "PG", "VDD", "VSS")


def cell(design, header):
    spec = design["mixer"]
    inputs = pair_cell(spec["input_pair"], "n")
    quad, primitives = quad_lines(spec["quad"])
    load = pair_cell(spec["load"], "p")
    tail = mirror_cell(spec["tail_mirror"], "n")
    reference = mirror_cell(spec["tail_reference"], "p")
    bleed = mirror_cell(spec["bleed"], "p")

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
    return subckt(NAME, PORTS, lines, header), [inputs, *primitives, load, tail, reference, bleed]


def quad_lines(spec):
    """The quad's netlist lines and the cells they place: two pair cells, XQA from QA and XQB from QB,
    each with its A device on OUTA."""
    widths = spec["w"]
    if len(widths) != 4:
        raise KitError(f"mixer quad: {len(widths)} widths given, one for each of the four devices needed")
    first, second = (pair_cell({**spec, "w": tuple(widths[half:half + 2])}, "n") for half in (0, 2))
    lines = [f"XQA OUTA OUTB LOP LON QA VDD {first.name}", f"XQB OUTA OUTB LON LOP QB VDD {second.name}"]
    return lines, [first] if first.name == second.name else [first, second]
