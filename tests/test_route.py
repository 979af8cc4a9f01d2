import dataclasses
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
PIN_LAYERS = {"met1": "metal1", "met2": "metal2", "met3": "metal3"}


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
    assert routing.channels["N"] == (channel,)


# Multi-channel nets, bundles, sides, pairs and lengthened trunks, on small cells built here

def rails_cell(name, width, height, rails, ring=None):
    """A cell with metal2 rails named by port at the given heights (nm), and a ring side on metal1."""
    pins = [Pin(port, "inout", "met2", Rect(1000, y, width - 1000, y + 300)) for port, y in rails.items()]
    if ring:
        y = 40 if ring == "below" else height - 370
        pins.append(Pin("B", "inout", "met1", Rect(40, y, width - 40, y + 330)))
    return Cell(name, "test", "", "", pins, (width, height))


def shapes(routing, net, layer):
    return sorted((shape.rect for shape in routing.on(net) if shape.layer == layer), key=lambda rect: (rect.y1, rect.x1))


def test_a_net_in_two_channels_has_a_trunk_in_each_and_mirrored_risers():
    low = rails_cell("low", 20000, 5000, {"A": 2000}, ring="below")
    high = rails_cell("high", 20000, 5000, {"A": 2000}, ring="above")
    plan = Floorplan([[Instance("X1", low, {"A": "N", "B": "S"})], [Instance("X2", high, {"A": "M", "B": "S"})]],
                     [0, 0], [4000, 4000, 4000], 4000, pitch=route.BRANCH_PITCH)
    routing = route.route(plan, channels={"S": (0, 2), "N": 1, "M": 1}, ports=("N", "M"))
    trunks = shapes(routing, "S", "metal3")
    assert len(trunks) == 2 and trunks[0].y2 < plan.placed[0].box.y1 and trunks[1].y1 > plan.placed[1].box.y2
    risers = [rect for rect in shapes(routing, "S", "metal2") if rect.y2 - rect.y1 > 10000]
    print(f"risers of S: {risers}")
    assert len(risers) == 2 and risers[0].x1 + risers[1].x2 == plan.width
    assert connected(plan, routing, "S")
    assert routing.channels["S"] == (0, 2) and routing.trunks["S"] == trunks[0]


def test_each_ring_side_reaches_the_channel_that_it_faces():
    low = rails_cell("low", 20000, 5000, {"A": 2000}, ring="below")
    plan = Floorplan([[Instance("X1", low, {"A": "N", "B": "S"}, "v")], [Instance("X2", low, {"A": "N", "B": "S"})]],
                     [0, 0], [4000, 4000, 4000], 4000, pitch=route.BRANCH_PITCH)
    routing = route.route(plan, channels={"S": (0, 1, 2), "N": 1})
    # X1 is upside down, so its ring faces channel 1, as X2's does; channels 0 and 2 hold only risers
    vias = [rect for rect in shapes(routing, "S", "via1")]
    band = plan.channel_bands[1]
    print(f"S: ring vias at {[(rect.y1 + rect.y2) // 2 for rect in vias]}, channel 1 from {band}")
    assert len(vias) == 2 and all(plan.placed[0].box.y2 - 400 <= rect.y1 <= plan.placed[1].box.y1 + 400
                                  for rect in vias)
    assert connected(plan, routing, "S")


def bundled_plan():
    """Two cells mirrored about the axis, their LO rails facing the gap and their S rails outward."""
    quad = rails_cell("quad", 12000, 8000, {"G2": 1000, "S": 4000, "G1": 7000}, ring="below")
    row = [Instance("XA", quad, {"G1": "P", "G2": "M", "S": "QA", "B": "V"}),
           Instance("XB", quad, {"G1": "P", "G2": "M", "S": "QB", "B": "V"}, "h")]
    plan = Floorplan([row], [6000], [6000, 9000], 6000, pitch=route.BRANCH_PITCH)
    sides = {("XA", "G1"): "right", ("XA", "G2"): "right", ("XB", "G1"): "left", ("XB", "G2"): "left",
             ("XA", "S"): "left", ("XB", "S"): "right"}
    return plan, sides


def test_a_bundle_lies_between_tracks_of_its_shield():
    plan, sides = bundled_plan()
    routing = route.route(plan, channels={"P": 1, "M": 1, "V": (0, 1), "QA": 1, "QB": 1},
                          ports=("QA", "QB"), sides=sides, bundles=[route.Bundle(1, ("P", "M"), "V")])
    p, m = shapes(routing, "P", "metal3")[0], shapes(routing, "M", "metal3")[0]
    guards = shapes(routing, "V", "metal3")
    guards = [rect for rect in guards if rect.y1 > plan.placed[0].box.y2]
    print(f"P at {p}, M at {m}, shields at {guards}")
    assert len(guards) == 3 and guards[0].y2 < p.y1 < p.y2 < guards[1].y1 < guards[1].y2 < m.y1 < m.y2 < guards[2].y1
    assert all(guard.x1 < min(p.x1, m.x1) and guard.x2 > max(p.x2, m.x2) for guard in guards)
    for net in ("P", "M", "V", "QA", "QB"):
        assert connected(plan, routing, net), net
    # Each LO net is its own mirror image
    for net in ("P", "M"):
        rects = {(shape.layer, shape.rect) for shape in routing.on(net)}
        assert rects == {(layer, Rect(plan.width - rect.x2, rect.y1, plan.width - rect.x1, rect.y2))
                         for layer, rect in rects}


@pytest.mark.parametrize("bundles, message", [
    ([route.Bundle(0, ("P", "M"), "V")], "net P has no trunk there"),
    ([route.Bundle(1, ("P", "M"), "V"), route.Bundle(1, ("M",), "V")], "net M is in two bundles"),
    ([route.Bundle(1, ("P", "V"), "V")], "V shields itself"),
    ([route.Bundle(1, (), "V")], "no nets given"),
])
def test_a_bundle_that_cannot_be_laid_is_refused(bundles, message):
    plan, sides = bundled_plan()
    with pytest.raises(KitError, match=message):
        route.route(plan, channels={"P": 1, "M": 1, "V": (0, 1), "QA": 1, "QB": 1}, ports=("QA", "QB"),
                    sides=sides, bundles=bundles)


def test_a_forced_side_is_kept_and_both_gives_a_branch_at_each_end():
    plan, sides = bundled_plan()
    channels = {"P": 1, "M": 1, "V": 0, "QA": 1, "QB": 1}
    routing = route.route(plan, channels=channels, ports=("QA", "QB"), sides=sides)
    left, right = plan.placed[0].box, plan.placed[1].box
    qa = [rect for rect in shapes(routing, "QA", "metal2") if rect.y2 - rect.y1 > 1000]
    assert len(qa) == 1 and qa[0].x2 < left.x1
    both = {**sides, ("XA", "S"): "both"}
    routing = route.route(plan, channels=channels, ports=("QA", "QB"), sides=both)
    qa = [rect for rect in shapes(routing, "QA", "metal2") if rect.y2 - rect.y1 > 1000]
    print(f"QA branches from both ends: {qa}")
    assert len(qa) == 2 and min(rect.x2 for rect in qa) < left.x1 and left.x2 < max(rect.x1 for rect in qa) < right.x1
    assert connected(plan, routing, "QA")


@pytest.mark.parametrize("sides, message", [({("XA", "S"): "up"}, "side up is not left, right or both"),
                                            ({("XC", "S"): "left"}, "side given for S of XC")])
def test_a_bad_side_is_refused(sides, message):
    plan, _ = bundled_plan()
    with pytest.raises(KitError, match=message):
        route.route(plan, ports=("QA", "QB"), sides=sides)


def test_mirror_pairs_share_a_track_in_either_order():
    plan, sides = bundled_plan()
    channels = {"P": 1, "M": 1, "V": 0, "QA": 1, "QB": 1}
    for pairs in ([("QA", "QB")], [("QB", "QA")]):
        routing = route.route(plan, channels=channels, ports=("QA", "QB"), sides=sides, pairs=pairs)
        qa, qb = shapes(routing, "QA", "metal3")[0], shapes(routing, "QB", "metal3")[0]
        assert (qa.y1, qa.y2) == (qb.y1, qb.y2) and qa.x1 + qb.x2 == plan.width


@pytest.mark.parametrize("pairs", [[("QA", "QA")], [("QA", "QB"), ("QB", "P")]])
def test_a_net_paired_with_itself_or_twice_is_refused(pairs):
    plan, sides = bundled_plan()
    with pytest.raises(KitError, match="paired with itself or twice"):
        route.route(plan, ports=("QA", "QB"), sides=sides, pairs=pairs)


def test_a_lengthened_trunk_grows_at_its_outer_end_only():
    plan, sides = bundled_plan()
    channels = {"P": 1, "M": 1, "V": 0, "QA": 1, "QB": 1}
    plain = route.route(plan, channels=channels, ports=("QA", "QB"), sides=sides)
    longer = route.route(plan, channels=channels, ports=("QA", "QB"), sides=sides, lengthen={"QA": 3000, "QB": 1000})
    for net, grow in (("QA", (3000, 0)), ("QB", (0, 1000))):
        before, after = shapes(plain, net, "metal3")[0], shapes(longer, net, "metal3")[0]
        assert (before.x1 - after.x1, after.x2 - before.x2) == grow


@pytest.mark.parametrize("lengthen, message", [({"QA": 0}, "not a positive multiple"),
                                               ({"QA": 15}, "not a positive multiple"),
                                               ({"QA": -10}, "not a positive multiple"),
                                               ({"QC": 1000}, "net QC: lengthened, but not routed")])
def test_a_bad_lengthening_is_refused(lengthen, message):
    plan, sides = bundled_plan()
    with pytest.raises(KitError, match=message):
        route.route(plan, ports=("QA", "QB"), sides=sides, lengthen=lengthen)


@pytest.mark.parametrize("channels, message", [({"QA": ()}, "no channel given"), ({"QA": (1, 1)}, "given twice"),
                                               ({"QA": (1, 5)}, "no channel 5")])
def test_a_bad_channel_list_is_refused(channels, message):
    plan, sides = bundled_plan()
    with pytest.raises(KitError, match=message):
        route.route(plan, channels=channels, ports=("QA", "QB"), sides=sides)


def test_a_net_whose_risers_find_no_free_track_is_refused_with_its_net():
    # The lower cell fills the block's width, so no track at either side passes it
    wide = rails_cell("wide", 16000, 5000, {"A": 2000}, ring="below")
    narrow = rails_cell("narrow", 8000, 5000, {"A": 2000}, ring="above")
    plan = Floorplan([[Instance("X1", narrow, {"A": "N", "B": "S"})], [Instance("X2", wide, {"A": "M", "B": "S"})],
                      [Instance("X3", narrow, {"A": "K", "B": "S"})]],
                     [0, 0, 0], [4000, 4000, 4000, 4000], 0, pitch=route.BRANCH_PITCH)
    assert plan.width == 16000
    with pytest.raises(KitError, match="net S: no free track at the block's sides for a riser from channel 1 to 3"):
        route.route(plan, channels={"S": (1, 3), "N": 1, "M": 2, "K": 3}, ports=("N", "M", "K"))


# Trunks run to the block's edges and take several tracks

@pytest.mark.parametrize("side", ["left", "right", "both"])
def test_a_trunk_given_an_edge_runs_to_it(side):
    plan = load("two_pins")
    plain = route.route(plan).trunks["N"]
    trunk = route.route(plan, edges={"N": side}).trunks["N"]
    print(f"N to the {side}: trunk {trunk}, without an edge {plain}")
    assert trunk.x1 == (plan.box.x1 if side in ("left", "both") else plain.x1)
    assert trunk.x2 == (plan.box.x2 if side in ("right", "both") else plain.x2)
    assert (trunk.y1, trunk.y2) == (plain.y1, plain.y2)


@pytest.mark.parametrize("edges, message", [({"Q": "left"}, "net Q: given an edge, but not routed"),
                                            ({"N": "up"}, "net N: edge up is not left, right or both")])
def test_a_bad_edge_is_refused(edges, message):
    with pytest.raises(route.RouteError, match=message) as refused:
        route.route(load("two_pins"), edges=edges)
    print(f"refused: {refused.value}")


@pytest.mark.parametrize("net, other", [("P", "M"), ("M", "P")])
def test_a_wide_trunk_takes_neighbouring_tracks_that_no_other_net_shares(net, other):
    plan = load("two_nets")
    routing = route.route(plan, wide={net: 3})
    trunk = routing.trunks[net]
    print(f"{net} three tracks wide: {trunk}, {other}: {routing.trunks[other]}")
    assert trunk.y2 - trunk.y1 == 2 * route.TRUNK_PITCH + route.TRUNK
    for first in shapes(routing, net, "metal3"):
        for second in shapes(routing, other, "metal3"):
            assert route._apart(first, second, route.SPACE), (first, second)
    assert connected(plan, routing, net) and connected(plan, routing, other)


@pytest.mark.parametrize("wide, message", [({"P": 0}, "net P: 0 tracks is not a whole number"),
                                           ({"P": True}, "net P: True tracks is not a whole number"),
                                           ({"P": 1.5}, "net P: 1.5 tracks is not a whole number"),
                                           ({"Q": 2}, "net Q: made wide, but not routed")])
def test_a_bad_width_is_refused(wide, message):
    with pytest.raises(route.RouteError, match=message) as refused:
        route.route(load("two_nets"), wide=wide)
    print(f"refused: {refused.value}")


@pytest.mark.parametrize("net", ["P", "V"])
def test_a_wide_net_in_a_bundle_is_refused(net):
    plan, sides = bundled_plan()
    with pytest.raises(route.RouteError, match=f"bundle in channel 1: net {net} is wide") as refused:
        route.route(plan, channels={"P": 1, "M": 1, "V": (0, 1), "QA": 1, "QB": 1}, ports=("QA", "QB"),
                    sides=sides, bundles=[route.Bundle(1, ("P", "M"), "V")], wide={net: 2})
    print(f"refused: {refused.value}")


def test_wide_mirror_pairs_share_their_tracks_and_unequal_ones_are_refused():
    plan, sides = bundled_plan()
    channels = {"P": 1, "M": 1, "V": 0, "QA": 1, "QB": 1}
    routing = route.route(plan, channels=channels, ports=("QA", "QB"), sides=sides, pairs=[("QA", "QB")],
                          wide={"QA": 2, "QB": 2})
    qa, qb = routing.trunks["QA"], routing.trunks["QB"]
    print(f"QA at {qa}, QB at {qb}")
    assert (qa.y1, qa.y2) == (qb.y1, qb.y2) and qa.y2 - qa.y1 == route.TRUNK_PITCH + route.TRUNK
    unequal = "pair Q[AB], Q[AB]: mirror images must take as many tracks"
    with pytest.raises(route.RouteError, match=unequal) as refused:
        route.route(plan, channels=channels, ports=("QA", "QB"), sides=sides, pairs=[("QA", "QB")], wide={"QA": 2})
    print(f"refused: {refused.value}")


# Metal3 pins, which are the trunks of placed sub-blocks

def repinned(plan, name, port, rect):
    """The plan with one pin of one instance moved to rect, in the cell's own frame."""
    rows = []
    for row in plan.rows:
        rows.append([])
        for instance in row:
            if instance.name == name:
                pins = [dataclasses.replace(pin, rect=rect) if pin.name == port else pin for pin in instance.cell.pins]
                instance = dataclasses.replace(instance, cell=dataclasses.replace(instance.cell, pins=pins))
            rows[-1].append(instance)
    return Floorplan(rows, plan.gaps, plan.channels, plan.margin)


def test_metal3_pins_are_reached_by_stubs_from_the_edges_they_touch():
    plan = load("edge_pins")
    routing = route.route(plan)
    for net in ("N", "M"):
        print(f"{net}: {len(shapes(routing, net, 'via2'))} vias on metal2 and metal3")
        assert connected(plan, routing, net), net

        # Check that each via2 lies under metal2 and metal3 of its own net
        for via in shapes(routing, net, "via2"):
            for layer in ("metal2", "metal3"):
                assert any(rect.x1 <= via.x1 and via.x2 <= rect.x2 and rect.y1 <= via.y1 and via.y2 <= rect.y2
                           for rect in shapes(routing, net, layer)), (net, layer, via)


def test_metal3_stubs_of_two_nets_in_one_gap_are_kept_apart():
    plan = load("edge_pins")
    routing = route.route(plan)

    # Check that the stubs leave X1 to the right and X2 to the left, into the gap between them
    left, right = plan.placed[0].box, plan.placed[1].box
    stubs = [rect for rect in shapes(routing, "N", "metal3") + shapes(routing, "M", "metal3") if rect.y2 < left.y2]
    print(f"stubs: {stubs}")
    assert len(stubs) == 4
    assert all(left.x2 - route.BRANCH <= rect.x1 and rect.x2 <= right.x1 + route.BRANCH for rect in stubs)
    for first in routing.on("N"):
        for second in routing.on("M"):
            if first.layer == second.layer:
                assert route._apart(first.rect, second.rect, route.SPACE), (first, second)


def test_a_metal3_pin_that_reaches_no_edge_is_refused():
    plan = repinned(load("edge_pins"), "X1", "A", Rect(4000, 2500, 8000, 3000))
    with pytest.raises(route.RouteError, match=r"net N: pin A \(met3\) of X1 reaches no edge of its cell") as refused:
        route.route(plan)
    print(f"refused: {refused.value}")


def test_a_metal3_pin_forced_to_an_edge_it_does_not_touch_is_refused():
    message = r"net N: pin A \(met3\) of X1 reaches no edge of its cell on the left"
    with pytest.raises(route.RouteError, match=message) as refused:
        route.route(load("edge_pins"), sides={("X1", "A"): "left"})
    print(f"refused: {refused.value}")


def test_a_metal3_pin_across_its_cell_gets_a_branch_at_each_end():
    plan = repinned(load("edge_pins"), "X1", "A", Rect(0, 2500, 12000, 3000))
    routing = route.route(plan, sides={("X1", "A"): "both"})
    cell = plan.placed[0].box
    stubs = [rect for rect in shapes(routing, "N", "metal3") if rect.y2 < cell.y2 and rect.x1 < cell.x2]
    print(f"N stubs from X1: {stubs}")
    assert len(stubs) == 2 and stubs[0].x1 < cell.x1 and stubs[1].x2 > cell.x2
    assert connected(plan, routing, "N")


def test_a_rail_under_a_metal3_pin_is_kept_apart_from_its_branch():
    plan = load("rail_under_pin")
    routing = route.route(plan)
    assert connected(plan, routing, "N") and connected(plan, routing, "S")
    close = [(first.rect, second.rect) for first in routing.on("N") for second in routing.on("S")
             if first.layer == second.layer and not route._apart(first.rect, second.rect, route.SPACE)]
    print(f"N and S closer than {route.SPACE} nm: {close}")
    assert not close
