import pytest

import klayout.db as db
from jacketcells import kit, magic
from jacketcells.magic import Footprint, Rect

SIZES = [("nfet_01v8", 4000, 500), ("nfet_01v8", 420, 150), ("nfet_01v8_lvt", 1000, 150),
         ("pfet_01v8", 4000, 500), ("pfet_01v8_lvt", 1000, 350), ("pfet_01v8_hvt", 5000, 2000)]
LAYERS = {"diff": (65, 20), "metal1": (68, 20)}


def _probe(folder, call, layers):
    """Draw one generator device at the origin and read back its shapes from GDS."""
    script = folder / "probe.tcl"
    script.write_text("\n".join([
        "units internal", "snap internal", "drc off", "load probe -silent",
        f"set unit [{call}]", "load probe", "box values 0 0 1 1", "getcell $unit",
        "select top cell", "writeall force", "gds write probe.gds", ""]))
    magic.run(script, folder, "probe")
    layout = db.Layout()
    layout.read(str(folder / "probe.gds"))
    top = layout.top_cell()
    shapes = {}
    for name, (number, datatype) in layers.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()
        shapes[name] = sorted(Rect(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))
    return shapes


@pytest.mark.parametrize("device, w, l", SIZES)
def test_footprint_matches_the_generator(tmp_path, magic_tool, device, w, l):
    footprint = Footprint(kit.device(device), w, l)
    shapes = _probe(tmp_path, footprint.generator_call(), LAYERS)
    assert shapes["diff"] == [footprint.diff()]
    left, right = footprint.strips()
    assert sorted([left, right, footprint.pad()]) == shapes["metal1"]


MIM_LAYERS = {"metal3": (70, 20), "capm": (89, 44), "metal4": (71, 20)}


@pytest.mark.parametrize("w, l", [(4000, 4000), (2000, 2000), (6000, 3000)])
def test_mim_footprint_matches_the_generator(tmp_path, magic_tool, w, l):
    footprint = magic.MimFootprint(w, l)
    shapes = _probe(tmp_path, footprint.generator_call(), MIM_LAYERS)
    assert shapes["metal3"] == [footprint.plate()]
    assert shapes["capm"] == [footprint.capm()]
    assert sorted([footprint.top(), footprint.bottom()]) == shapes["metal4"]
