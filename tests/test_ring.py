import pytest

from jacketcells.kit import KitError
from jacketcells.magic import Rect
from jacketcells.primitives import ring


def test_minimum_pitch_matches_the_kit_rules():
    # licon 0.17 + 0.17 space = 0.34 um; mcon 0.17 + 0.19 space = 0.36 um; both stacks repeat together
    assert ring.minimum_pitch() == 360
    assert ring.pitch() == 360


def test_pitch_just_under_the_minimum_is_refused():
    with pytest.raises(KitError, match="^--pitch: 0.355 um is under the kit's minimum"):
        ring.pitch(0.355)


def test_pitch_at_and_above_the_minimum_is_accepted():
    assert ring.pitch(0.36) == 360
    assert ring.pitch(0.365) == 365


def test_pitch_off_the_grid_is_refused():
    with pytest.raises(KitError, match="^--pitch"):
        ring.pitch(0.3625)


def test_unknown_ring_type_is_refused():
    with pytest.raises(KitError, match="^--ring: unknown ring type x"):
        ring.check_kind("x")


def _ring(pitch=360):
    return ring.Ring("p", Rect(0, 0, 20000, 6000), 500, pitch)


def test_contacts_sit_at_the_pitch_on_every_side():
    guard = _ring()
    centre = guard.centre
    assert (centre.x2 - centre.x1) % 360 == 0 and (centre.y2 - centre.y1) % 360 == 0
    points = guard.contacts()
    assert len(points) == len(set(points))
    for side in (lambda x, y: y == centre.y1, lambda x, y: y == centre.y2,
                 lambda x, y: x == centre.x1, lambda x, y: x == centre.x2):
        on_side = sorted(point for point in points if side(*point))
        assert len(on_side) >= 3
        gaps = {abs((b[0] - a[0]) + (b[1] - a[1])) for a, b in zip(on_side, on_side[1:])}
        assert gaps == {360}


def test_corners_carry_contacts():
    guard = _ring()
    c = guard.centre
    assert {(c.x1, c.y1), (c.x2, c.y1), (c.x1, c.y2), (c.x2, c.y2)} <= set(guard.contacts())


def test_ring_clears_the_keepout():
    guard = _ring()
    inner = guard.centre.grown(-ring.TAP_WIDTH // 2)
    assert inner.x1 <= -500 and inner.y1 <= -500 and inner.x2 >= 20500 and inner.y2 >= 6500


def test_sides_overlap_at_every_corner():
    sides = _ring().sides(ring.TAP_WIDTH)
    for first, second in zip(sides, sides[1:] + sides[:1]):
        assert min(first.x2, second.x2) > max(first.x1, second.x1)
        assert min(first.y2, second.y2) > max(first.y1, second.y1)


def test_pitch_that_leaves_a_side_bare_is_refused():
    with pytest.raises(KitError, match="^--pitch: .* leaves a side of the ring without a contact"):
        ring.Ring("p", Rect(0, 0, 2000, 600), 500, 3000)
