import subprocess
import sys

import klayout.db as db
import pytest

from cases import rings as cases
from jacketcells.checks import rings
from jacketcells.primitives import ring
from jacketcells.primitives.mirror import mirror
from jacketcells.primitives.pair import pair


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
    assert rings.check(cases.no_ring(tmp_path)) == ["no_ring: no ring on tap", "no_ring: no ring on metal1"]


def test_device_outside_fails(tmp_path):
    problems = rings.check(cases.device_outside(tmp_path))
    assert problems == ["device_outside: devices outside the tap ring", "device_outside: devices outside the metal1 ring"]


def test_open_metal1_is_named(tmp_path):
    problems = rings.check(cases.metal1_open(tmp_path))
    assert problems and all("metal1 ring open" in problem for problem in problems)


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
