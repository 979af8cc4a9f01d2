import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from jacketcells.blocks.design import load
from jacketcells.blocks import mixer
from jacketcells.blocks.mixer import quad_lines
from jacketcells.layout import merged

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    names = {path.name for path in PATCHES}
    assert {"ring_segment_deleted.patch", "msb_unit_missing.patch"} <= names


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_patch_says_what_it_is_and_applies(path):
    assert path.read_text().startswith("Deliberate test bug:")
    assert shutil.which("patch"), "patch is not on PATH"
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_quad_fault_lists_every_cell_that_its_design_makes(tmp_path):
    for path in ("designs/lockin.toml", "signoff/lockin.toml"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    done = subprocess.run(["patch", "-p1", "--force", "-i", str(ROOT / "tests/faults/quad_half_width.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # Every quad pair cell of the faulted design must be in the faulted library
    design = load(tmp_path / "designs/lockin.toml")
    _, cells = quad_lines(design["mixer"]["quad"])
    listed = tomllib.loads((tmp_path / "signoff/lockin.toml").read_text())["library"]["cells"]
    assert len(cells) == 2 and all(cell.name in listed for cell in cells)


def test_design_faults_rebuild_with_the_build_that_ci_runs():
    faults = tomllib.loads((ROOT / "signoff/lockin.toml").read_text())["fault"]
    on_design = [fault for fault in faults if "designs/" in (ROOT / fault["patch"]).read_text()]
    assert on_design and all(fault["build"] == "make views" for fault in on_design)

    # The views target must run the build, which writes the merged netlists
    makefile = (ROOT / "Makefile").read_text()
    assert "\nviews: build\n" in makefile and "$(MERGE) extract" in makefile


def test_quad_fault_merged_netlist_holds_the_narrow_device(tmp_path, magic_tool):
    (tmp_path / "designs").mkdir()
    shutil.copy(ROOT / "designs/lockin.toml", tmp_path / "designs/lockin.toml")
    done = subprocess.run(["patch", "-p1", "--force", "-i", str(ROOT / "tests/faults/quad_half_width.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert "designs/lockin.toml" in done.stdout

    # Draw the faulted mixer with the primitives that it places
    design = load(tmp_path / "designs/lockin.toml")
    drawn, primitives = mixer.layout(design, "faulted", "test")
    for cell in [*primitives, drawn]:
        print(f"drawing {cell.name}")
        cell.layout(tmp_path / "layout")
    schematic = tmp_path / "lockin_mixer.spice"
    schematic.write_text(mixer.cell(design, "faulted")[0])
    out = tmp_path / "lockin_mixer.merged.spice"
    merged.extract(tmp_path / "layout/lockin_mixer.gds", "lockin_mixer", schematic, out)

    # Expect the two narrow fingers as one instance of their own, beside the full-width quad devices
    quad = [line.split() for line in out.read_text().splitlines()
            if "sky130_fd_pr__pfet_01v8_lvt" in line and " l=0.5 " in line and " LO" in line]
    narrow = [words for words in quad if "w=2.5" in words]
    assert len(narrow) == 1 and "M=2" in narrow[0] and "mult=2" in narrow[0] and "OUTA" in narrow[0][1:4]
    assert len(quad) == 4 and all("w=5" in words for words in quad if words is not narrow[0])
