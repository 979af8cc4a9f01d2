import pytest

import jacketcells
from jacketcells import magic
from jacketcells.magic import MagicError


def test_example_pair_lays_out(tmp_path, magic_tool):
    cell = jacketcells.pair()
    mag, gds = cell.layout(tmp_path)
    assert mag.stat().st_size > 0 and gds.stat().st_size > 0
    assert list(tmp_path.glob("sky130_fd_pr__nfet_01v8_*.mag"))


def test_tcl_error_fails(tmp_path, magic_tool):
    script = tmp_path / "broken.tcl"
    script.write_text("load broken -silent\nno_such_command\ngds write broken.gds\n")
    with pytest.raises(MagicError, match="magic failed on broken"):
        magic.run(script, tmp_path, "broken")


def test_script_that_leaves_no_cell_fails(tmp_path, magic_tool):
    script = tmp_path / "empty.tcl"
    script.write_text("puts nothing\n")
    with pytest.raises(MagicError, match="left no empty.mag, empty.gds"):
        magic.run(script, tmp_path, "empty")


def test_stale_outputs_do_not_count(tmp_path, magic_tool):
    (tmp_path / "stale.mag").write_text("old")
    (tmp_path / "stale.gds").write_text("old")
    script = tmp_path / "stale.tcl"
    script.write_text("puts nothing\n")
    with pytest.raises(MagicError, match="left no"):
        magic.run(script, tmp_path, "stale")
