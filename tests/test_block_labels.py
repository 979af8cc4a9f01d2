"""Block labels on placed pins"""

import pytest

from jacketcells.cell import Cell, Pin
from jacketcells.kit import KitError
from jacketcells.layout.block import block
from jacketcells.layout.floorplan import Floorplan, Instance
from jacketcells.magic import Rect, Script

PORTS = ("IN", "N")
DIRECTIONS = {"IN": "input", "N": "inout"}


def plan():
    """Two cells side by side: N on metal3 to the facing edges, S on metal2 rails, and IN on a metal3
    pin of X1 and a metal2 rail of X2, which this level does not route."""
    west = Cell("west", "test", "", "", [Pin("A", "inout", "met3", Rect(6000, 2500, 12000, 3000)),
                                         Pin("P", "input", "met3", Rect(1000, 4500, 5000, 5000)),
                                         Pin("R", "inout", "met2", Rect(1000, 1000, 11000, 1300))], (12000, 6000))
    east = Cell("east", "test", "", "", [Pin("A", "inout", "met3", Rect(0, 2500, 6000, 3000)),
                                         Pin("P", "input", "met2", Rect(1000, 4500, 11000, 4800)),
                                         Pin("R", "inout", "met2", Rect(1000, 1000, 11000, 1300))], (12000, 6000))
    row = [Instance("X1", west, {"A": "N", "P": "IN", "R": "S"}), Instance("X2", east, {"A": "N", "P": "IN", "R": "S"})]
    return Floorplan([row], [6000], [1000, 8000], 4000)


def drawn(**options):
    settings = {"nets": ["N", "S"], "on_pins": {"IN": ("X1", "P")}, "probes": ("S",), "gds": ("west", "east")}
    settings.update(options)
    return block("top", "test", "test", "", plan(), PORTS, DIRECTIONS, **settings)


def test_a_port_on_a_placed_pin_is_painted_and_labelled_there():
    cell = drawn()
    pin = next(pin for pin in plan().pins() if (pin.instance, pin.port) == ("X1", "P"))
    box = Script._box(pin.rect)
    print(f"IN on pin P of X1 at {pin.rect}")
    assert f"{box}\npaint metal3\n" in cell.script
    assert f"{box}\nlabel IN c metal3\nport IN make 1\n" in cell.script
    made = {pin.name: pin for pin in cell.pins}
    assert made["IN"].layer == "met3"
    assert (made["IN"].rect.x2 - made["IN"].rect.x1, made["IN"].rect.y2 - made["IN"].rect.y1) == (4000, 500)


def test_a_probe_is_labelled_without_being_a_port():
    lines = drawn().script.splitlines()
    print(f"probe lines: {[line for line in lines if ' S ' in line]}")
    assert "label S c metal3" in lines
    assert not any(line.startswith("port S ") for line in lines)


def test_placed_blocks_are_read_from_gds_before_the_cell_is_loaded():
    lines = drawn().script.splitlines()
    reads = [index for index, line in enumerate(lines) if line.startswith("gds read ")]
    print(f"reads: {[lines[index] for index in reads]}")
    assert [lines[index] for index in reads] == ["gds read west.gds", "gds read east.gds"]
    assert lines.index("gds readonly true") < reads[0] and reads[-1] < lines.index("load top")


@pytest.mark.parametrize("options, message", [
    ({"on_pins": {"IN": ("X1", "P"), "Q": ("X1", "P")}}, "Q is labelled on a pin but is not a port"),
    ({"on_pins": {"IN": ("X1", "Z")}}, "port IN is labelled on pin Z of X1, which is no placed pin"),
    ({"on_pins": {"IN": ("X1", "A")}}, "pin A of X1, which is on net N"),
    ({"on_pins": {"IN": ("X2", "P")}}, "pin P of X2, which is on met2, not metal3"),
    ({"on_pins": {"IN": ("X1", "P"), "N": ("X1", "A")}}, "port N is labelled on a pin but is routed too"),
    ({"probes": ("N",)}, "probe N is a port or is on no routed net"),
    ({"probes": ("S",), "nets": ["N"]}, "probe S is a port or is on no routed net"),
])
def test_a_bad_label_is_refused(options, message):
    with pytest.raises(KitError, match=message) as refused:
        drawn(**options)
    print(f"refused: {refused.value}")
