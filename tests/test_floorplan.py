import pytest

from jacketcells.cell import Cell, Pin
from jacketcells.kit import KitError
from jacketcells.layout.floorplan import Floorplan, Instance
from jacketcells.magic import Rect


def box(name, width, height):
    pin = Pin("A", "inout", "met2", Rect(100, 200, width - 100, 500))
    return Cell(name, "test", "", "", [pin], (width, height))


def test_rows_stack_over_their_channels_and_centre_on_the_axis():
    wide, narrow = box("wide", 10000, 4000), box("narrow", 3000, 6000)
    plan = Floorplan([[Instance("X1", wide, {"A": "N"})], [Instance("X2", narrow, {"A": "N"}),
                                                           Instance("X3", narrow, {"A": "N"})]],
                     [0, 2000], [1000, 5000, 1000], 4000)
    assert plan.channel_bands == [(0, 1000), (5000, 10000), (16000, 17000)]
    assert (plan.width, plan.height) == (18000, 17000)
    assert [placed.box for placed in plan.placed] == [Rect(4000, 1000, 14000, 5000), Rect(5000, 10000, 8000, 16000),
                                                      Rect(10000, 10000, 13000, 16000)]


@pytest.mark.parametrize("flip, pin", [("", Rect(1100, 1200, 10900, 1500)), ("h", Rect(1100, 1200, 10900, 1500)),
                                       ("v", Rect(1100, 4500, 10900, 4800))])
def test_a_flipped_instance_moves_its_pins(flip, pin):
    plan = Floorplan([[Instance("X1", box("wide", 10000, 4000), {"A": "N"}, flip)]], [0], [1000, 1000], 1000)
    assert plan.pins()[0].rect == pin


@pytest.mark.parametrize("flip, pin", [("h", Rect(7000, 1200, 9900, 1500)), ("v", Rect(100, 4500, 3000, 4800)),
                                       ("hv", Rect(7000, 4500, 9900, 4800))])
def test_each_flip_moves_an_offset_pin_its_own_way(flip, pin):
    cell = Cell("offset", "test", "", "", [Pin("A", "inout", "met2", Rect(100, 200, 3000, 500))], (10000, 4000))
    plan = Floorplan([[Instance("X1", cell, {"A": "N"}, flip)]], [0], [1000, 1000], 0)
    print(f"flip {flip}: pin at {plan.pins()[0].rect}")
    assert plan.pins()[0].rect == pin


@pytest.mark.parametrize("gaps, channels, message", [
    ([0, 0], [1000, 1000], "2 gaps given for 1 rows"),
    ([0], [1000], "1 channels given for 1 rows, which need 2"),
])
def test_a_floorplan_with_the_wrong_counts_is_refused(gaps, channels, message):
    with pytest.raises(KitError, match=message):
        Floorplan([[Instance("X1", box("wide", 10000, 4000), {"A": "N"})]], gaps, channels, 0)


def test_an_instance_placed_twice_is_refused():
    instance = Instance("X1", box("wide", 10000, 4000), {"A": "N"})
    with pytest.raises(KitError, match="instance X1 is placed twice"):
        Floorplan([[instance, instance]], [0], [1000, 1000], 0)


def test_an_empty_row_is_refused():
    with pytest.raises(KitError, match="every row needs at least one instance"):
        Floorplan([[]], [0], [1000, 1000], 0)


@pytest.mark.parametrize("nets, flip, message", [
    ({}, "", "no net given for pin A"),
    ({"A": "N", "Z": "N"}, "", "has no pin Z"),
    ({"A": "N"}, "x", "flip x is not h, v or hv"),
    ({"A": "N"}, "vh", "flip vh is not h, v or hv"),
])
def test_an_instance_with_bad_nets_or_flip_is_refused(nets, flip, message):
    with pytest.raises(KitError, match=message):
        Instance("X1", box("wide", 10000, 4000), nets, flip)


def test_a_cell_without_a_size_is_refused():
    with pytest.raises(KitError, match="gives no size"):
        Instance("X1", Cell("bare", "test", "", "", [], None), {})


def test_a_pitch_rounds_the_width_to_an_even_count_and_centres_every_row_exactly():
    plan = Floorplan([[Instance("X1", box("wide", 10010, 4000), {"A": "N"})],
                      [Instance("X2", box("narrow", 3000, 6000), {"A": "N"})]], [0, 0], [1000, 1000, 1000], 4000,
                     pitch=800)
    assert plan.width == 19200
    for placed in plan.placed:
        assert 2 * placed.x + placed.instance.cell.size[0] == plan.width


@pytest.mark.parametrize("pitch, message", [(0, "pitch 0 is not"), (-800, "pitch -800 is not"),
                                            (True, "pitch True is not")])
def test_a_bad_pitch_is_refused(pitch, message):
    with pytest.raises(KitError, match=message):
        Floorplan([[Instance("X1", box("wide", 10000, 4000), {"A": "N"})]], [0], [1000, 1000], 1000, pitch=pitch)


def test_a_row_that_cannot_be_centred_on_the_grid_is_refused():
    with pytest.raises(KitError, match="row 1 is 3005 nm wide"):
        Floorplan([[Instance("X1", box("wide", 10000, 4000), {"A": "N"})],
                   [Instance("X2", box("odd", 3005, 4000), {"A": "N"})]], [0, 0], [1000, 1000, 1000], 1000, pitch=800)
