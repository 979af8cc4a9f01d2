import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jacketcells.blocks import filter as follower
from jacketcells.blocks import lockin
from jacketcells.blocks.design import load, unit_cell
from jacketcells.kit import KitError
from jacketcells.layout.capacitor import bank

from test_lockin import DESIGN

FAULT = Path(__file__).resolve().parent / "faults/filter_cap_half.patch"
PLACED = re.compile(r"^box values (-?\d+) (-?\d+) \S+ \S+\ngetcell (\S+)(?: (\S+))?\nidentify (\S+)$", re.M)


@pytest.fixture(scope="module")
def drawn():
    return {cell.name: cell for cell in lockin.layouts(DESIGN)}


def placements(script):
    """Instance name -> (cell, x, y, orientation) in nm, from the block's own placing lines."""
    return {instance: (cell, int(x) * 5, int(y) * 5, orientation or "")
            for x, y, cell, orientation, instance in PLACED.findall(script)}


def test_the_halves_are_placed_as_mirror_images(drawn):
    cells = {cell.name: cell for cell in drawn.values()}
    placed = placements(drawn["lockin_filter"].script)
    print({name: placed[name] for name in ("XUA", "XUB", "XIN", "XDA", "XDB")})

    # Tails about the pair's centre, one turned half round so that both face the same channel
    pair = cells["pair_pfet_01v8_lvt_w5_l5_f12_abba_rows2_split_d2_rn"]
    axis = 2 * placed["XIN"][1] + pair.size[0]
    tail = unit_cell("lockin_filter_tail", load(DESIGN), "test", "test")
    assert placed["XUA"][1] + placed["XUB"][1] + tail.size[0] == axis
    assert placed["XUA"][2] == placed["XUB"][2]
    assert (placed["XUA"][3], placed["XUB"][3]) == ("v", "180")

    # Division mirrors on the same axis, the lower one upside down
    division = cells[placed["XDA"][0]]
    assert placed["XDA"][0] == placed["XDB"][0]
    assert placed["XDA"][1] == placed["XDB"][1] and 2 * placed["XDA"][1] + division.size[0] == axis
    assert (placed["XDA"][3], placed["XDB"][3]) == ("v", "")


def test_half_the_capacitor_units_are_drawn_under_the_fault(tmp_path):
    # Apply the fault's own patch to a copy of the design file
    copy = tmp_path / "designs/lockin.toml"
    copy.parent.mkdir()
    shutil.copy(DESIGN, copy)
    done = subprocess.run(["patch", "-p1", "--force", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    design = load(copy)
    cell, _ = follower.layout(design, "lockin_filter: test", "test")
    netlist, _ = follower.cell(design, "lockin_filter: test")
    drawn_units = len(re.findall(r"^identify XC\d+$", cell.script, re.M))
    print(f"8 units in the design: {drawn_units} drawn, {netlist.count('cap_mim_m3_1')} in the netlist")
    assert drawn_units == 8 and netlist.count("cap_mim_m3_1") == 8
    assert cell.netlist == netlist


def test_the_capacitor_bank_reaches_its_plates_from_rails_over_and_under_it():
    cell = bank("probe", 16.8, 16.8, 4, "probe: test", "test")
    pins = {pin.name: pin for pin in cell.pins}
    width, height = cell.size
    print(f"probe bank: {width / 1000:g} x {height / 1000:g} um, pins {pins}")
    assert width == 4 * (16800 + 1860)
    assert pins["BOTTOM"].rect.y1 == 0 and pins["TOP"].rect.y2 == height
    assert all(pin.rect.x1 == 0 and pin.rect.x2 == width and pin.layer == "met2" for pin in pins.values())
    assert cell.netlist.count("XC") == 4 and "XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8" in cell.netlist


@pytest.mark.parametrize("units, w, message", [
    (0, 16.8, "0 units given"),
    (True, 16.8, "True units given"),
    (2.5, 16.8, "2.5 units given"),
    (4, 1.99, "under the kit's minimum MiM size"),
    (4, 30.01, "over the generator's maximum MiM size"),
])
def test_a_bank_with_a_bad_count_or_size_is_refused(units, w, message):
    with pytest.raises(KitError, match=message):
        bank("probe", w, 16.8, units, "probe: test", "test")


def test_magic_places_the_turned_tail_where_the_plan_does(tmp_path, magic_tool):
    import klayout.db

    print("lockin_filter: running Magic on the follower and its primitives", flush=True)
    assert lockin.main([str(DESIGN), "--out", str(tmp_path / "cells"), "--layout", str(tmp_path / "layout")]) == 0
    layout = klayout.db.Layout()
    layout.read(str(tmp_path / "layout/lockin_filter.gds"))
    tails = {}
    for instance in layout.cell("lockin_filter").each_inst():
        if instance.cell.name == "lockin_filter_tail":
            box = instance.bbox()
            tails[(round(box.left * layout.dbu * 1000), round(box.bottom * layout.dbu * 1000))] = instance.trans.rot
    print(f"tails in the GDS, lower left corner in nm -> KLayout's orientation code: {tails}")

    # Magic writes the cell from the lower left of what is drawn, so compare the tails with each other
    placed = placements(follower.layout(load(DESIGN), "test", "test")[0].script)
    (left, left_orientation), (right, right_orientation) = sorted(tails.items())
    assert right[0] - left[0] == placed["XUB"][1] - placed["XUA"][1] and left[1] == right[1]
    assert left_orientation == klayout.db.Trans.M0.rot and right_orientation == klayout.db.Trans.R180.rot
