import tomllib
from pathlib import Path

import pytest

from jacketcells.cell import Cell, Pin
from jacketcells.kit import KitError
from jacketcells.layout import route
from jacketcells.layout.floorplan import Floorplan, Instance
from jacketcells.magic import Rect

CASES = Path(__file__).parent / "cases" / "route"


def nm(value):
    return round(value * 1000)


def load(name, reverse=False):
    """A floorplan from a case file, with every row's instances in reverse order if asked."""
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    cells = {}
    for entry in case["cell"]:
        pins = [Pin(pin["name"], "inout", pin["layer"], Rect(*(nm(value) for value in pin["rect"])))
                for pin in entry["pins"]]
        cells[entry["name"]] = Cell(entry["name"], "test", "", "", pins, tuple(nm(value) for value in entry["size"]))
    rows = [[Instance(item["name"], cells[item["cell"]], item["nets"]) for item in row["instances"]]
            for row in case["row"]]
    plan = Floorplan(rows, [nm(gap) for gap in case["gaps"]], [nm(height) for height in case["channels"]],
                     nm(case["margin"]))
    return plan


def touching(first, second):
    return not (first.x2 < second.x1 or second.x2 < first.x1 or first.y2 < second.y1 or second.y2 < first.y1)


LINKS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3")}
PIN_LAYERS = {"met1": "metal1", "met2": "metal2"}


def connected(plan, routing, net):
    """Whether every pin of net is joined by its shapes, as Magic would join touching paint."""
    nodes = [(shape.layer, shape.rect) for shape in routing.on(net)]
    pins = [(PIN_LAYERS[pin.layer], pin.rect) for pin in plan.pins() if pin.net == net]
    nodes += pins
    groups = list(range(len(nodes)))

    def root(index):
        while groups[index] != index:
            index = groups[index]
        return index

    for first, (layer_a, rect_a) in enumerate(nodes):
        for second, (layer_b, rect_b) in enumerate(nodes[:first]):
            same = layer_a == layer_b
            linked = layer_b in LINKS.get(layer_a, ()) or layer_a in LINKS.get(layer_b, ())
            if (same or linked) and touching(rect_a, rect_b):
                groups[root(first)] = root(second)
    return len({root(len(nodes) - len(pins) + index) for index in range(len(pins))}) == 1


def test_two_pins_of_one_net_are_joined():
    plan = load("two_pins")
    routing = route.route(plan)
    print(f"N: {len(routing.on('N'))} shapes, trunk {routing.trunks['N']}")
    assert connected(plan, routing, "N")
    assert [shape.layer for shape in routing.on("N")].count("metal3") == 1


def test_a_lone_pin_is_refused_with_its_net():
    plan = load("two_pins")
    alone = Floorplan([plan.rows[0][:1]], plan.gaps, plan.channels, plan.margin)
    with pytest.raises(route.RouteError, match="net N: only one pin, on X1"):
        route.route(alone)


def test_a_lone_pin_of_a_port_gets_a_trunk_for_its_label():
    plan = load("two_pins")
    alone = Floorplan([plan.rows[0][:1]], plan.gaps, plan.channels, plan.margin)
    routing = route.route(alone, ports=("N",))
    trunk = routing.trunks["N"]
    print(f"N: trunk {trunk}")
    assert connected(alone, routing, "N")
    assert trunk.x2 - trunk.x1 == 2 * route.TRUNK_END


def test_a_port_list_does_not_excuse_a_lone_pin_of_another_net():
    plan = load("two_pins")
    alone = Floorplan([plan.rows[0][:1]], plan.gaps, plan.channels, plan.margin)
    with pytest.raises(route.RouteError, match="net N: only one pin, on X1"):
        route.route(alone, ports=("M",))


def test_two_nets_are_kept_apart():
    plan = load("two_nets")
    routing = route.route(plan)
    assert connected(plan, routing, "P") and connected(plan, routing, "M")
    for first in routing.on("P"):
        for second in routing.on("M"):
            if first.layer == second.layer:
                assert route._apart(first.rect, second.rect, route.SPACE), (first, second)


def test_two_nets_in_one_channel_take_two_tracks():
    routing = route.route(load("two_nets"))
    heights = {(trunk.y1, trunk.y2) for trunk in routing.trunks.values()}
    assert len(heights) == 2


def test_a_pin_that_no_track_reaches_is_refused_with_its_net():
    with pytest.raises(route.RouteError, match="net STUCK: no free track reaches pin"):
        route.route(load("unreachable"))


def test_a_net_in_both_orders_is_routed_the_same():
    plan = load("two_nets")
    forward = route.Router(plan, nets=["P", "M"])
    backward = route.Router(plan, nets=["M", "P"])
    for net in backward.pins:
        backward.pins[net].reverse()
    assert forward.route().shapes == backward.route().shapes


def test_a_channel_without_room_is_refused_with_its_net():
    plan = load("two_nets")
    narrow = Floorplan(plan.rows, plan.gaps, [plan.channels[0], 1800], plan.margin)
    with pytest.raises(route.RouteError, match=r"net [MP]: channel 1 has no track left"):
        route.route(narrow)


def test_a_named_net_with_no_pin_is_refused():
    with pytest.raises(route.RouteError, match="net Q: no pin"):
        route.route(load("two_pins"), nets=["N", "Q"])


def test_a_channel_that_does_not_exist_is_refused():
    with pytest.raises(route.RouteError, match="net N: no channel 5"):
        route.route(load("two_pins"), channels={"N": 5})


def test_an_instance_missing_a_net_is_refused():
    plan = load("two_pins")
    with pytest.raises(KitError, match="no net given for pin A"):
        Instance("X3", plan.rows[0][0].cell, {})


@pytest.mark.parametrize("flip, channel", [("", 0), ("v", 1)])
def test_a_net_takes_its_nearest_channel(flip, channel):
    plan = load("two_pins")
    left = plan.rows[0][0].cell
    rows = [[Instance(name, left, {"A": "N"}, flip) for name in ("X1", "X2")]]
    routing = route.route(Floorplan(rows, plan.gaps, [8000, 8000], plan.margin))
    print(f"flip {flip or 'none'}: net N in channel {routing.channels['N']}")
    assert routing.channels["N"] == channel
