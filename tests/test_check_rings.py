import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import rings as cases
from jacketcells.checks import rings
from jacketcells.primitives import ring
from jacketcells.primitives.mirror import mirror
from jacketcells.primitives.pair import pair

ROOT = Path(__file__).resolve().parents[1]


def test_closed_ring_passes(tmp_path):
    path = cases.closed(tmp_path)
    assert rings.check(path) == []

    # The tie must really add a hole, or the case would not cover the dummy ties
    layout, cell = rings.read(path)
    metal = rings.shapes(layout, cell, "met1").merged()
    assert [polygon.holes() for polygon in metal.each()] == [2]


def test_removed_side_fails_at_its_place(tmp_path):
    problems = rings.check(cases.side_removed(tmp_path))
    assert "side_removed: tap ring open at (9.600, 0.400)-(10.000, 5.600) um" in problems
    assert "side_removed: metal1 ring open at (9.600, 0.400)-(10.000, 5.600) um" in problems


def test_one_dbu_gap_fails(tmp_path):
    problems = rings.check(cases.one_dbu_gap(tmp_path))
    assert "one_dbu_gap: tap ring open at (9.600, 2.000)-(10.000, 2.001) um" in problems


def test_one_dbu_overlap_passes(tmp_path):
    assert rings.check(cases.one_dbu_overlap(tmp_path)) == []


@pytest.mark.parametrize("open_first", [True, False])
def test_open_file_among_two_is_reported(tmp_path, capsys, open_first):
    paths = [str(cases.side_removed(tmp_path)), str(cases.closed(tmp_path))]
    assert rings.main(paths if open_first else paths[::-1]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("check-rings: side_removed: tap ring open") for line in lines)
    assert "check-rings: closed: tap and metal1 rings closed" in lines
    assert not [line for line in lines if line.startswith("check-rings: closed:") and "open" in line]


def test_missing_file_fails(tmp_path):
    assert rings.main([str(tmp_path / "absent.gds")]) == 1
    assert rings.check(tmp_path / "absent.gds") == [f"{tmp_path / 'absent.gds'}: no such file"]


def test_truncated_gds_fails(tmp_path):
    path = cases.closed(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    problems = rings.check(path)
    assert len(problems) == 1 and "unreadable GDS" in problems[0]
    assert rings.main([str(path)]) == 1


@pytest.mark.parametrize("names, problem", [([], "no top cell"), (["second", "first"], "2 top cells (first, second)")])
def test_top_cell_count_fails(tmp_path, names, problem):
    layout = db.Layout()
    for name in names:
        layout.create_cell(name)
    layout.write(str(tmp_path / "cells.gds"))
    assert rings.check(tmp_path / "cells.gds") == [f"{tmp_path / 'cells.gds'}: {problem}"]


def test_no_files_fails():
    done = subprocess.run([sys.executable, "-m", "jacketcells.checks.rings"], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout.splitlines() == ["check-rings: no GDS files given (python -m jacketcells.checks.rings FILE.gds ...)"]


def test_no_ring_fails(tmp_path):
    assert rings.check(cases.no_ring(tmp_path)) == [
        "no_ring: no cell draws a ring",
        "no_ring: 1 device in no closed ring, the first at (4.900, 2.500)-(5.100, 3.500) um in no_ring"]


def test_ring_without_metal1_fails(tmp_path):
    problems = rings.check(cases.ringed(tmp_path, "tap_only", cases.sides(), [], tied=False))
    assert problems[0] == "tap_only: no ring on metal1"
    assert problems[-1].startswith("tap_only: 1 device in no closed ring")


def test_device_outside_fails(tmp_path):
    problems = rings.check(cases.device_outside(tmp_path))
    assert problems == ["device_outside: devices outside the tap ring", "device_outside: devices outside the metal1 ring",
                        "device_outside: ring encloses no device",
                        "device_outside: 1 device in no closed ring, the first at (12.900, 2.500)-(13.100, 3.500) um "
                        "in device_outside"]


def test_open_metal1_is_named(tmp_path):
    problems = rings.check(cases.metal1_open(tmp_path))
    assert problems[:-1] and all("metal1 ring open" in problem for problem in problems[:-1])
    assert problems[-1].startswith("metal1_open: 1 device in no closed ring")


@pytest.mark.parametrize("make", [pair, mirror])
def test_generated_cell_passes(tmp_path, magic_tool, make):
    cell = make()
    cell.layout(tmp_path)
    assert rings.check(tmp_path / f"{cell.name}.gds") == []


@pytest.mark.parametrize("make", [pair, mirror])
def test_generated_cell_without_right_side_fails(tmp_path, magic_tool, monkeypatch, make):
    sides = ring.Ring.sides
    monkeypatch.setattr(ring.Ring, "sides", lambda self, width: [side for index, side in enumerate(sides(self, width))
                                                                  if index != 1])
    cell = make()
    cell.layout(tmp_path)
    problems = rings.check(tmp_path / f"{cell.name}.gds")
    assert any(f"{cell.name}: tap ring open at" in problem for problem in problems)


# Blocks of several ring cells

@pytest.mark.parametrize("open_first", [True, False])
def test_block_names_its_open_ring_in_either_order(tmp_path, open_first):
    print(f"check-rings test: one closed and one open ring, the open one {'first' if open_first else 'second'}")
    name, checked, problems = rings.inspect(cases.closed_and_open(tmp_path, open_first))
    assert name == "closed_and_open"
    assert checked == [("closed_group", []), ("open_group", ["tap ring open at (9.600, 2.000)-(10.000, 2.001) um",
                                                            "metal1 ring open at (9.600, 2.000)-(10.000, 2.001) um"])]
    assert problems == ["open_group: tap ring open at (9.600, 2.000)-(10.000, 2.001) um",
                        "open_group: metal1 ring open at (9.600, 2.000)-(10.000, 2.001) um",
                        "open_group: 1 device in no closed ring, the first at (4.900, 2.500)-(5.100, 3.500) um "
                        "in closed_and_open"
                        if open_first else
                        "open_group: 1 device in no closed ring, the first at (24.900, 2.500)-(25.100, 3.500) um "
                        "in closed_and_open"]


@pytest.mark.parametrize("kind", ["poly", "diff"])
def test_closed_ring_around_a_resistor_alone_passes(tmp_path, kind):
    print(f"check-rings test: a closed ring around a {kind} resistor body")
    name, checked, problems = rings.inspect(cases.resistor_ring(tmp_path, kind))
    assert checked == [(f"{kind}_group", [])] and problems == []


@pytest.mark.parametrize("kind", ["poly", "diff"])
def test_resistor_body_counts_as_a_device(tmp_path, kind):
    # Shift the body 8 um right, so that it crosses the ring's right side
    layers = cases.resistor(kind)
    layers = {layer: [box.moved(8000, 0) for box in boxes] for layer, boxes in layers.items()}
    ringed = cases.ring_layers(cases.sides(), cases.sides(), layers)
    problems = rings.check(cases.block(tmp_path, f"{kind}_outside", [("group", ringed)]))
    assert "group: devices outside the tap ring" in problems
    assert "group: ring encloses no device" in problems


def test_ring_around_nothing_fails(tmp_path):
    print("check-rings test: a closed ring around nothing beside one around a device")
    name, checked, problems = rings.inspect(cases.empty_ring(tmp_path))
    assert checked == [("device_group", []), ("empty_group", ["ring encloses no device"])]
    assert problems == ["empty_group: ring encloses no device"]


@pytest.mark.parametrize("resistor_left, first", [(False, "(14.900, 2.500)-(15.100, 3.500)"),
                                                   (True, "(14.500, 4.500)-(17.500, 5.500)")])
def test_devices_drawn_without_a_ring_are_named_from_the_leftmost(tmp_path, resistor_left, first):
    print("check-rings test: a gate and a resistor body beyond every ring, "
          f"the {'resistor' if resistor_left else 'gate'} on the left")
    problems = rings.check(cases.unringed(tmp_path, resistor_left))
    assert problems == [f"unringed: 2 devices in no closed ring, the first at {first} um in unringed"]


@pytest.mark.parametrize("wrapper_first", [True, False])
def test_loose_device_is_named_by_its_smallest_cell(tmp_path, wrapper_first):
    print(f"check-rings test: an open ring in a wrapper, the wrapper made {'first' if wrapper_first else 'last'}")
    problems = rings.check(cases.nested(tmp_path, wrapper_first))
    assert problems[-1] == ("open_group: 1 device in no closed ring, the first at (5.900, 3.500)-(6.100, 4.500) um "
                            "in nested")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    problems = rings.check(path)
    assert len(problems) == 1 and problems[0].startswith(f"{path}: unreadable GDS")
    assert rings.main([str(path)]) == 1


# The list of files against what is built

def test_built_file_left_out_fails(tmp_path, capsys):
    checked, left = cases.closed(tmp_path), cases.side_removed(tmp_path)
    assert rings.main(["--every", str(tmp_path / "*.gds"), str(checked)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert f"check-rings: {left} is built but not among the files checked" in lines
    assert lines[-1] == "check-rings: 0 of 1 files failed, 1 built files not checked"


def test_every_built_file_listed_passes(tmp_path, capsys):
    path = cases.closed(tmp_path)
    assert rings.main(["--every", str(tmp_path / "*.gds"), str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "check-rings: 0 of 1 files failed, 0 built files not checked"


def test_every_without_a_pattern_fails(tmp_path, capsys):
    assert rings.main([str(cases.closed(tmp_path)), "--every"]) == 1
    assert capsys.readouterr().out.splitlines() == ["check-rings: --every needs a file pattern"]


# The ring segment fault in a drawn block

def test_deleted_segment_is_caught_in_the_bias_cell(tmp_path, magic_tool):
    assert shutil.which("patch"), "patch is not on PATH"
    for folder in ("jacketcells", "designs"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    print("check-rings test: applying the ring segment fault to a copy")
    done = subprocess.run(["patch", "-p1", "--force", "-i", str(ROOT / "tests/faults/ring_segment_deleted.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    print("check-rings test: building the bias cell from the faulted copy")
    environment = {**os.environ, "PYTHONPATH": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "jacketcells.blocks.lockin", "designs/lockin.toml", "--out", "cells",
                           "--layout", "layout"], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    done = subprocess.run([sys.executable, "-m", "jacketcells.checks.rings", "layout/lockin_bias.gds"], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    for cell in ("lockin_bias_core", "lockin_bias_poly", "lockin_bias_diffusion", "lockin_bias_startup_n",
                 "lockin_bias_startup_p", "mirror_nfet_01v8_r1x1_w4_l8_d2_rp"):
        assert any(line.startswith(f"check-rings: {cell}: tap ring open at") for line in lines), cell
    assert "check-rings: layout/lockin_bias.gds: 6 ring cells checked, 6 failed" in lines


def test_clean_bias_cell_passes(tmp_path, magic_tool):
    print("check-rings test: building the clean bias cell")
    done = subprocess.run([sys.executable, "-m", "jacketcells.blocks.lockin", str(ROOT / "designs/lockin.toml"),
                           "--out", str(tmp_path / "cells"), "--layout", str(tmp_path / "layout")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    name, checked, problems = rings.inspect(tmp_path / "layout/lockin_bias.gds")
    assert problems == []
    assert [cell for cell, _ in checked] == ["lockin_bias_core", "lockin_bias_diffusion", "lockin_bias_poly",
                                             "lockin_bias_startup_n", "lockin_bias_startup_p",
                                             "mirror_nfet_01v8_r1x1_w4_l8_d2_rp"]
