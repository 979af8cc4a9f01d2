"""Block layout scripts"""

from ..cell import Cell, Pin
from ..kit import KitError
from ..magic import Script, drawing
from .route import route

LAYERS = {"metal1": "met1", "metal2": "met2", "metal3": "met3"}


def block(name, header, command, netlist, floorplan, ports, directions, drawn=(), channels=None, nets=None,
          sides=None, bundles=(), pairs=(), lengthen=None):
    """The block's cell: its instances placed, every net routed and each port labelled on its trunk.

    drawn lists the cells that this script draws itself (device rows, resistors); every other cell
    is read from its own .mag in the folder where Magic runs. channels, sides, bundles, pairs and
    lengthen are the router's (layout.route.Router).
    """
    routing = route(floorplan, nets, channels, ports, sides, bundles, pairs, lengthen)
    missing = [port for port in ports if port not in routing.trunks]
    if missing:
        raise KitError(f"{name}: port {', '.join(missing)} is on no routed net")

    script = Script(name, header)
    drawn_names = set()
    for cell in drawn:
        if cell.name in drawn_names:
            continue
        drawn_names.add(cell.name)
        script.comment(f"draw {cell.name}")
        script.raw(drawing(cell.name, cell.script))

    script.raw(f"load {name}")
    script.comment("place the cells")
    for placed in floorplan.placed:
        script.place_cell(placed.instance.cell.name, placed.instance.name, placed.x, placed.y, placed.instance.flip)

    for layer in ("metal1", "via1", "metal2", "via2", "metal3"):
        shapes = [shape for shape in routing.shapes if shape.layer == layer]
        if shapes:
            script.comment(f"route on {layer}")
            for shape in sorted(shapes, key=lambda shape: (shape.net, shape.rect)):
                script.paint(layer, shape.rect)

    script.comment("label the ports")
    for index, port in enumerate(ports, start=1):
        script.port(port, "metal3", routing.trunks[port], index, directions[port])

    # Give the pins from the lower left corner of what is drawn, which is where getcell puts the cell
    extent = floorplan.placed[0].box
    for shape in [placed.box for placed in floorplan.placed] + [shape.rect for shape in routing.shapes]:
        extent = extent.union(shape)
    pins = [Pin(port, directions[port], LAYERS["metal3"], routing.trunks[port].moved(-extent.x1, -extent.y1))
            for port in ports]
    return Cell(name, command, netlist, script.text(), pins, (extent.x2 - extent.x1, extent.y2 - extent.y1))
