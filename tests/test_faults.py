import shutil
import subprocess
from pathlib import Path

import pytest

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
