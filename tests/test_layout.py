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


def test_a_drawing_starts_from_an_empty_cell_and_leaves_out_the_writes():
    cell = jacketcells.pair()
    text = magic.drawing(cell.name, cell.script)
    assert text.splitlines()[0] == f"file delete -force {cell.name}.mag"
    assert "writeall" not in text and "gds write" not in text


def test_a_script_that_writes_another_cell_is_not_drawn():
    cell = jacketcells.pair()
    with pytest.raises(MagicError, match="the script of other does not end by writing other"):
        magic.drawing("other", cell.script)


def test_a_stale_drawn_cell_is_not_drawn_over(tmp_path, magic_tool):
    from jacketcells.blocks import lockin
    from test_lockin import DESIGN
    cells = lockin.layouts(DESIGN)
    for cell in cells:
        cell.layout(tmp_path)
    first = (tmp_path / "lockin_bias_core.mag").read_text()
    cells[-1].layout(tmp_path)
    assert (tmp_path / "lockin_bias_core.mag").read_text().count("use ") == first.count("use ")
