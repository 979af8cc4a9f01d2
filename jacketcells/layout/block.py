"""Block layout scripts"""

from ..cell import Cell, Pin
from ..kit import KitError
from ..magic import Script, drawing
from .route import route

LAYERS = {"metal1": "met1", "metal2": "met2", "metal3": "met3"}


def block(name, header, command, netlist, floorplan, ports, directions, drawn=(), channels=None, nets=None,
          sides=None, bundles=(), pairs=(), lengthen=None, edges=None, wide=None, on_pins=None, probes=(), gds=()):
    """The block's cell: its instances placed, every net routed and each port labelled on its trunk.

    drawn lists the cells that this script draws itself (device rows, resistors); every other cell
    is read from its own .mag in the folder where Magic runs. channels, sides, bundles, pairs,
    lengthen, edges and wide are the router's (layout.route.Router). on_pins gives ports that are
    labelled on a pin of a placed cell, as {port: (instance, pin)}, over a copy of the pin's metal3
    in this cell, instead of on a trunk of their own. probes are nets that are labelled on their
    trunk in this cell without being ports, so that their name reaches the extracted netlist.
    gds names placed cells that are read from the GDS that their own run wrote, kept as written,
    instead of from their .mag: a sub-block's run rewrites the device cells that it places, and a
    later run that reads them back draws some of them 5 nm off.
    """
    on_pins = dict(on_pins or {})
    routing = route(floorplan, nets, channels, [port for port in ports if port not in on_pins], sides, bundles,
                    pairs, lengthen, edges, wide)
    placed_pins = {(pin.instance, pin.port): pin for pin in floorplan.pins()}
    rects = {}
    for port, key in on_pins.items():
        if port not in ports:
            raise KitError(f"{name}: {port} is labelled on a pin but is not a port")
        pin = placed_pins.get(tuple(key))
        if pin is None:
            raise KitError(f"{name}: port {port} is labelled on pin {key[1]} of {key[0]}, which is no placed pin")
        if pin.net != port:
            raise KitError(f"{name}: port {port} is labelled on pin {key[1]} of {key[0]}, which is on net {pin.net}")
        if pin.layer != LAYERS["metal3"]:
            raise KitError(f"{name}: port {port} is labelled on pin {key[1]} of {key[0]}, which is on {pin.layer}, "
                           "not metal3")
        if port in routing.trunks:
            raise KitError(f"{name}: port {port} is labelled on a pin but is routed too")
        rects[port] = pin.rect
    for port in ports:
        if port not in rects:
            if port not in routing.trunks:
                raise KitError(f"{name}: port {port} is on no routed net")
            rects[port] = routing.trunks[port]
    for probe in probes:
        if probe in ports or probe not in routing.trunks:
            raise KitError(f"{name}: probe {probe} is a port or is on no routed net")

    script = Script(name, header)
    drawn_names = set()
    for cell in drawn:
        if cell.name in drawn_names:
            continue
        drawn_names.add(cell.name)
        script.comment(f"draw {cell.name}")
        script.raw(drawing(cell.name, cell.script))

    if gds:
        script.comment("read the placed blocks as their own runs wrote them")
        script.raw("gds readonly true")
        for cell in gds:
            script.raw(f"gds read {cell}.gds")
        script.raw("gds readonly false")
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

    if on_pins:
        script.comment("copy the metal3 of the pins that carry a port's label")
        for port in ports:
            if port in on_pins:
                script.paint("metal3", rects[port])
    script.comment("label the ports")
    for index, port in enumerate(ports, start=1):
        script.port(port, "metal3", rects[port], index, directions[port])
    if probes:
        script.comment("label the probed nets, which are not ports")
        for probe in probes:
            script.label(probe, "metal3", routing.trunks[probe])

    # Give the pins from the lower left corner of what is drawn, which is where getcell puts the cell
    extent = floorplan.placed[0].box
    for shape in [placed.box for placed in floorplan.placed] + [shape.rect for shape in routing.shapes]:
        extent = extent.union(shape)
    pins = [Pin(port, directions[port], LAYERS["metal3"], rects[port].moved(-extent.x1, -extent.y1))
            for port in ports]
    return Cell(name, command, netlist, script.text(), pins, (extent.x2 - extent.x1, extent.y2 - extent.y1))
