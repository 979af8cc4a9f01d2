import re

import pytest

import klayout.db as db
from jacketcells import kit, magic
from jacketcells.kit import KitError
from jacketcells.layout import resistor as resistors
from jacketcells.layout.resistor import SnakeFootprint, fit, resistor, segment_length
from jacketcells.magic import Rect
from jacketcells.primitives import ring as rings
from jacketcells.primitives.units import RAIL, RING_CLEARANCE

POLY = "sky130_fd_pr__res_xhigh_po_1p41"
DIFFUSION = "sky130_fd_pr__res_generic_nd"
LAYERS = {"diff": (65, 20), "poly": (66, 20), "locali": (67, 20), "metal1": (68, 20)}

SIZES = [(POLY, 17500, 5), (POLY, 9740, 6), (POLY, 2820, 3), (POLY, 10000, 1),
         (DIFFUSION, 52170, 20), (DIFFUSION, 22350, 30), (DIFFUSION, 2100, 2), (DIFFUSION, 3000, 7),
         (DIFFUSION, 10000, 1)]

# The lock-in's resistors: wanted l and segments, with the segment and extracted l in nm
LOCKIN = [(POLY, 1.41, 85, 5, 17500, 84980), (DIFFUSION, 0.5, 1040, 20, 52170, 1040040),
          (POLY, 1.41, 55, 6, 9740, 54990), (DIFFUSION, 0.5, 665, 30, 22350, 665140)]


def _probe(folder, call):
    """Draw one generator cell at the origin, extract it, and read back its shapes and its l in nm.

    The extraction comes before the GDS is written, because after gds write Magic extracted an
    xhigh_po snake with no device.
    """
    print(f"probe: {call}")
    script = folder / "probe.tcl"
    script.write_text("\n".join([
        "units internal", "snap internal", "drc off", "load probe -silent",
        f"set unit [{call}]", "load probe", "box values 0 0 1 1", "getcell $unit",
        "select top cell", "writeall force", "extract all", "ext2spice lvs", "ext2spice -o probe.spice",
        "gds write probe.gds", ""]))
    magic.run(script, folder, "probe")
    layout = db.Layout()
    layout.read(str(folder / "probe.gds"))
    top = layout.top_cell()
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()
        shapes[name] = sorted(Rect(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))
    devices = re.findall(r"^X\S* .* (sky130_fd_pr__\S+) .*\bl=(\S+)", (folder / "probe.spice").read_text(), re.M)
    return shapes, [(model, _spice(value)) for model, value in devices]


def _spice(text):
    """A SPICE number in um as whole nm."""
    found = re.fullmatch(r"([0-9.]+)(k?)", text)
    assert found, f"ext2spice wrote l={text}"
    return round(float(found.group(1)) * (1000 if found.group(2) else 1) * 1000)


@pytest.mark.parametrize("model, segment, segments", SIZES)
def test_footprint_matches_the_generator(tmp_path, magic_tool, model, segment, segments):
    footprint = SnakeFootprint(resistors.model(model), segment, segments)
    shapes, devices = _probe(tmp_path, footprint.generator_call())
    drawn = [rect for name in LAYERS for rect in shapes[name]]
    box = drawn[0]
    for rect in drawn:
        box = box.union(rect)
    assert box == footprint.box()
    assert shapes[footprint.terminal_layer] == sorted(footprint.terminals())
    assert devices == [(model, footprint.extracted)]


@pytest.mark.parametrize("model, w, l, segments, segment, extracted", LOCKIN)
def test_lockin_resistors_extract_as_fitted(tmp_path, magic_tool, model, w, l, segments, segment, extracted):
    assert segment_length(model, w, l, segments) == (segment, extracted)
    _, devices = _probe(tmp_path, fit(model, w, l, segments).generator_call())
    assert devices == [(model, extracted)]


def test_architecture_snakes_extract_as_stated():
    assert SnakeFootprint(resistors.model(POLY), 17000, 5).extracted == 82480
    assert SnakeFootprint(resistors.model(DIFFUSION), 52000, 20).extracted == 1036640


def test_fit_rounds_to_the_nearer_length_either_way():
    # 85 um lies 0.02 um over 17.50 um segments and 0.03 um under 17.51 um ones
    assert segment_length(POLY, 1.41, 85, 5) == (17500, 84980)
    assert segment_length(POLY, 1.41, 85.02, 5) == (17510, 85030)
    assert segment_length(DIFFUSION, 0.5, 1040, 20) == (52170, 1040040)
    assert segment_length(DIFFUSION, 0.5, 1039.92, 20) == (52160, 1039840)


def test_fit_takes_the_shorter_segment_on_a_tie():
    assert segment_length(POLY, 1.41, 85.005, 5) == (17500, 84980)


@pytest.mark.parametrize("model, w", [(POLY, 1.41), (DIFFUSION, 0.5)])
def test_one_segment_is_a_straight_device(model, w):
    assert segment_length(model, w, 10, 1) == (10000, 10000)
    made = resistor("res_straight", model, w, 10, 1, "res_straight: test", "test")
    assert fit(model, w, 10, 1).terminal_layer == "metal1"
    assert "mcon" not in made.script.split("# drop the end contacts")[1].split("# draw the p+ tap ring")[0]


@pytest.mark.parametrize("model, w, l, segments", [(POLY, 1.41, 7.8, 3), (POLY, 1.41, 0.5, 1),
                                                   (DIFFUSION, 0.5, 4.44, 2), (DIFFUSION, 0.5, 2.1, 1)])
def test_shortest_segment_is_accepted(model, w, l, segments):
    found = fit(model, w, l, segments)
    assert found.segment == resistors.least_segment(resistors.model(model), segments)


@pytest.mark.parametrize("model, w, l, segments", [(POLY, 1.41, 7.77, 3), (POLY, 1.41, 0.49, 1),
                                                   (DIFFUSION, 0.5, 4.42, 2), (DIFFUSION, 0.5, 2.09, 1)])
def test_segment_just_under_the_least_is_refused(model, w, l, segments):
    with pytest.raises(KitError, match=r"^l: .* under the least of") as error:
        fit(model, w, l, segments)
    assert "\n" not in str(error.value)


@pytest.fixture(scope="module")
def bias():
    return resistor("res_bias_poly", POLY, 1.41, 85, 5, "res_bias_poly: test", "test")


def test_pins_are_rails_and_the_ring(bias):
    assert [(pin.name, pin.layer) for pin in bias.pins] == [("PLUS", "met2"), ("MINUS", "met2"), ("BODY", "met1")]
    rails = [pin.rect for pin in bias.pins[:2]]
    body = bias.pins[2].rect
    assert all(rail.y2 - rail.y1 >= RAIL for rail in rails)

    # Rails end the same way inside both sides of the ring, as the primitives' rails do
    left, right = rings.TAP_WIDTH, bias.size[0] - rings.TAP_WIDTH
    for rail in rails:
        assert min(rail.x1 - left, right - rail.x2) >= RING_CLEARANCE
        assert abs((rail.x1 - left) - (right - rail.x2)) <= kit.GRID
    assert body == Rect(body.x1, body.y1, body.x2, body.y1 + rings.METAL_WIDTH) and body.y1 > 0


def test_netlist_names_the_wanted_l(bias):
    assert bias.netlist.splitlines()[1:] == [".subckt res_bias_poly PLUS MINUS BODY",
                                             "XR PLUS MINUS BODY sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=85",
                                             ".ends res_bias_poly"]
    assert "l 17.5 nx 5 snake 1 guard 0" in bias.script


def test_even_segments_put_both_rails_under_the_resistor():
    made = resistor("res_filter_nd", DIFFUSION, 0.5, 665, 30, "res_filter_nd: test", "test")
    plus, minus = (pin.rect for pin in made.pins[:2])
    assert minus.y2 < plus.y1
    assert "XR PLUS MINUS BODY sky130_fd_pr__res_generic_nd w=0.5 l=665" in made.netlist


def test_cell_draws_in_magic(tmp_path, magic_tool):
    made = resistor("res_filter_poly", POLY, 1.41, 55, 6, "res_filter_poly: test", "test")
    print(f"layout: {made.name}")
    made.write(tmp_path)
    _, gds = made.layout(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    tap = db.Region(top.begin_shapes_rec(layout.layer(65, 44))).bbox()
    assert Rect(tap.left, tap.bottom, tap.right, tap.top) == Rect(0, 0, *made.size)

    # Only the rails are metal2, so a stub can reach either end of a rail
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(69, 20))).merged()
    found = sorted(Rect(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in metal2.each()))
    assert found == sorted(pin.rect for pin in made.pins if pin.layer == "met2")


@pytest.mark.parametrize("arguments, message", [
    ((POLY.replace("1p41", "nokit"), 1.41, 85, 5), r"^model: unknown resistor"),
    (("sky130_fd_pr__res_high_po_1p41", 1.41, 85, 5), r"^model: unknown resistor"),
    ((POLY, 0.5, 85, 5), r"^w: 0.5 um is not the 1.41 um"),
    ((POLY, "1.41", 85, 5), r"^w: '1.41' is not a length"),
    ((POLY, 1.41, -85, 5), r"^l: -85 um is not a positive length"),
    ((POLY, 1.41, 85.001, 5), r"^l: .* off the kit's 5 nm grid"),
    ((POLY, 1.41, 85, 0), r"^segments: 0 is under 1"),
    ((POLY, 1.41, 85, 2.0), r"^segments: 2.0 is not a whole number"),
    ((POLY, 1.41, 85, True), r"^segments: True is not a whole number"),
    ((DIFFUSION, 0.5, 30, 20), r"^l: 30 um in 20 segments needs 1.67 um segments, under the least of 2.1 um"),
])
def test_resistor_refuses_bad_arguments(arguments, message):
    with pytest.raises(KitError, match=message) as error:
        resistor("res_bad", *arguments, "res_bad: test", "test")
    assert "\n" not in str(error.value)
