import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from jacketcells.blocks.design import load
from jacketcells.blocks.mixer import quad_lines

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
