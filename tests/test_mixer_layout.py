import pytest

from jacketcells.blocks import mixer
from jacketcells.blocks.design import load
from jacketcells.layout import block as block_module
from jacketcells.layout.route import TRUNK_PITCH
from jacketcells.magic import Rect

from test_filter_layout import placements
from test_lockin import DESIGN

# Each net's mirror image about the mixer's vertical axis
MIRROR = {"INP": "INN", "INN": "INP", "QA": "QB", "QB": "QA", "OUTA": "OUTB", "OUTB": "OUTA"}


def drawn(design, monkeypatch):
    """The mixer's cell, its floorplan and its routing, from the design as given."""
    captured = {}
    original = block_module.route

    def spy(plan, *arguments, **options):
        captured["plan"], captured["routing"] = plan, original(plan, *arguments, **options)
        return captured["routing"]
    monkeypatch.setattr(block_module, "route", spy)
    cell, primitives = mixer.layout(design, "test", "test")
    return cell, primitives, captured["plan"], captured["routing"]


@pytest.fixture
def mixed(monkeypatch):
    return drawn(load(DESIGN), monkeypatch)


def flipped(rect, width):
    return Rect(width - rect.x2, rect.y1, width - rect.x1, rect.y2)


def test_the_halves_are_placed_as_mirror_images_and_the_rest_on_the_axis(mixed):
    cell, _, plan, _ = mixed
    boxes = {placed.instance.name: (placed.box, placed.instance.flip) for placed in plan.placed}
    print({name: (box.x1, box.y1, flip) for name, (box, flip) in boxes.items()})
    for left, right in (("XQA", "XQB"), ("XBA", "XBB"), ("XCA", "XCB"), ("XUA", "XUB")):
        assert boxes[right][0] == flipped(boxes[left][0], plan.width)
        assert "h" not in boxes[left][1] and set(boxes[right][1]) == set(boxes[left][1]) | {"h"}
    for name in ("XIN", "XL", "XT", "XTR", "XUT"):
        box = boxes[name][0]
        assert box.x1 + box.x2 == plan.width and "h" not in boxes[name][1]
    assert placements(cell.script)["XQA"][3] == "v" and placements(cell.script)["XQB"][3] == "180"


def test_each_lo_net_is_its_own_mirror_image(mixed):
    _, _, plan, routing = mixed
    for net in ("LOP", "LON"):
        shapes = {(shape.layer, shape.rect) for shape in routing.on(net)}
        assert shapes == {(layer, flipped(rect, plan.width)) for layer, rect in shapes}


def test_each_lo_trunk_runs_between_two_tracks_of_vss(mixed):
    _, _, _, routing = mixed
    vss = [shape.rect for shape in routing.on("VSS") if shape.layer == "metal3"]
    for net in ("LOP", "LON"):
        trunk = next(shape.rect for shape in routing.on(net) if shape.layer == "metal3")
        for step in (-TRUNK_PITCH, TRUNK_PITCH):
            beside = trunk.moved(0, step)
            assert any(rect.y1 == beside.y1 and rect.x1 < beside.x1 and rect.x2 > beside.x2 for rect in vss), (net, step)


def test_no_signal_net_runs_next_to_lop_or_lon(mixed):
    """No wire of INP, INN, OUTA or OUTB on the same metal within a track pitch of an LO wire."""
    _, _, _, routing = mixed
    for net in ("LOP", "LON"):
        for shape in routing.on(net):
            if shape.layer not in ("metal2", "metal3"):
                continue
            near = shape.rect.grown(TRUNK_PITCH)
            for other in ("INP", "INN", "OUTA", "OUTB"):
                for theirs in routing.on(other):
                    touching = not (theirs.rect.x2 <= near.x1 or near.x2 <= theirs.rect.x1 or
                                    theirs.rect.y2 <= near.y1 or near.y2 <= theirs.rect.y1)
                    assert not (theirs.layer == shape.layer and touching), (net, other, shape.rect, theirs.rect)


def test_the_outputs_run_between_tracks_of_vss_and_the_mirror_pairs_share_a_track(mixed):
    _, _, plan, routing = mixed
    trunks = {net: [shape.rect for shape in routing.on(net) if shape.layer == "metal3"] for net in MIRROR}
    for net in ("QA", "INP"):
        mine, theirs = trunks[net][0], trunks[MIRROR[net]][0]
        assert (mine.y1, mine.y2) == (theirs.y1, theirs.y2)
    assert trunks["QA"][0] == flipped(trunks["QB"][0], plan.width)
    # Check that the shields overhang each output's trunk, except where it ends at the cell's edge
    vss = [shape.rect for shape in routing.on("VSS") if shape.layer == "metal3"]
    box = plan.box
    for net in ("OUTA", "OUTB"):
        trunk = trunks[net][0]
        assert (trunk.x1 == box.x1) == (net == "OUTA") and (trunk.x2 == box.x2) == (net == "OUTB"), (net, trunk)
        for step in (-TRUNK_PITCH, TRUNK_PITCH):
            beside = trunk.moved(0, step)
            left = (lambda rect: rect.x1 == box.x1) if beside.x1 == box.x1 else (lambda rect: rect.x1 < beside.x1)
            right = (lambda rect: rect.x2 == box.x2) if beside.x2 == box.x2 else (lambda rect: rect.x2 > beside.x2)
            print(f"{net}: shield at {step:+d} nm over {beside.x1}..{beside.x2}")
            assert any(rect.y1 == beside.y1 and left(rect) and right(rect) for rect in vss), (net, step)


def test_the_faulted_quad_is_drawn_on_the_left_and_its_clean_partner_mirrored(monkeypatch):
    design = load(DESIGN)
    quad = {**design["mixer"]["quad"], "w": [2.5, 5, 5, 5]}
    cell, primitives, plan, _ = drawn({**design, "mixer": {**design["mixer"], "quad": quad}}, monkeypatch)
    placed = placements(cell.script)
    assert placed["XQA"][0] == "pair_pfet_01v8_lvt_w2p5x5_l0p5_f2_abba_d2_rn"
    assert placed["XQB"][0] == "pair_pfet_01v8_lvt_w5_l0p5_f2_abba_d2_rn"
    assert {cell.name for cell in primitives} >= {placed["XQA"][0], placed["XQB"][0]}
