"""Whole lock-in layout"""

import pytest

from jacketcells import kit
from jacketcells.blocks import bias, lockin, mixer
from jacketcells.blocks import filter as follower
from jacketcells.layout.route import TRUNK, TRUNK_PITCH

from test_filter_layout import placements
from test_lockin import DESIGN


@pytest.fixture(scope="module")
def whole():
    """The whole block's cell and the floorplan that lockin.whole builds for it."""
    plans = []
    original = lockin.Floorplan

    def spy(*arguments, **options):
        plans.append(original(*arguments, **options))
        return plans[-1]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(lockin, "Floorplan", spy)
        cells = lockin.layouts(DESIGN)
    assert len(plans) == 1
    return cells, plans[0]


def test_the_whole_block_comes_last_with_its_ports_on_metal3(whole):
    cells, _ = whole
    cell = cells[-1]
    print(f"{cell.name}: {[(pin.name, pin.layer) for pin in cell.pins]}")
    assert cell.name == lockin.NAME
    assert [(pin.name, pin.layer) for pin in cell.pins] == [(port, "met3") for port in lockin.PORTS]

    # Check that each supply's trunk takes its tracks
    for pin in cell.pins:
        if pin.name in lockin.WIDE:
            assert pin.rect.y2 - pin.rect.y1 == (lockin.WIDE[pin.name] - 1) * TRUNK_PITCH + TRUNK


def test_the_followers_are_mirror_images_about_the_mixer(whole):
    cells, plan = whole
    placed = {item.instance.name: item for item in plan.placed}
    mix, left, right = placed["XM"].box, placed["XFP"].box, placed["XFN"].box
    print(f"block {plan.width} nm wide, mixer {mix}, followers {left} and {right}")
    assert placed["XFN"].instance.flip == "h" and placed["XFP"].instance.flip == ""
    assert placed["XFN"].instance.cell is placed["XFP"].instance.cell
    assert placements(cells[-1].script)["XFN"][::3] == (follower.NAME, "h")
    assert abs(mix.x1 + mix.x2 - plan.width) <= 2 * kit.GRID
    assert (left.x1 + right.x2, left.x2 + right.x1) == (plan.width, plan.width)
    assert (left.y1, left.y2) == (right.y1, right.y2)


def test_the_mixer_outputs_are_labelled_but_are_not_ports(whole):
    cells, _ = whole
    lines = cells[-1].script.splitlines()
    for net in ("OUTA", "OUTB"):
        print(f"{net}: {[line for line in lines if f' {net} ' in line]}")
        assert f"label {net} c metal3" in lines
        assert not any(line.startswith(f"port {net} ") for line in lines)
        assert net not in [pin.name for pin in cells[-1].pins]


def test_the_sub_blocks_are_read_from_gds(whole):
    cells, _ = whole
    lines = cells[-1].script.splitlines()
    reads = [line for line in lines if line.startswith("gds read ")]
    print(f"reads: {reads}")
    assert sorted(reads) == sorted(f"gds read {part.NAME}.gds" for part in (bias, follower, mixer))
    assert lines.index("gds readonly true") < lines.index(reads[0])
    assert lines.index(reads[-1]) < lines.index(f"load {lockin.NAME}")
