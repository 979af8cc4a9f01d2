
import pytest

from jacketcells.blocks import bias, lockin
from jacketcells.blocks.design import load
from jacketcells.kit import KitError

from test_lockin import DESIGN


@pytest.fixture(scope="module")
def drawn():
    return {cell.name: cell for cell in lockin.layouts(DESIGN)}


def test_the_bias_is_drawn_after_the_mirror_it_places(drawn):
    names = list(drawn)
    assert names[:2] == ["mirror_nfet_01v8_r1x1_w4_l8_d2_rp", "lockin_bias"]
    assert "getcell mirror_nfet_01v8_r1x1_w4_l8_d2_rp v" in drawn["lockin_bias"].script


def test_the_schematic_names_the_model_that_magic_extracts(drawn):
    assert "XRP VDD RM VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=85" in drawn["lockin_bias"].netlist


def test_the_core_spreads_m1_among_m2(drawn):
    script = drawn["lockin_bias"].script
    order = [line.split()[1][2] for line in script.splitlines() if line.startswith("identify XM")]
    assert "".join(order) == "2212222122"


@pytest.mark.parametrize("part, key, value, text", [
    ("startup_kick", "w", 0.84, "w 0.84 l 2"),
    ("diffusion", "segments", 30, "nx 30"),
])
def test_one_change_of_the_design_changes_both_views(tmp_path, drawn, part, key, value, text):
    design = load(DESIGN)
    design["bias"][part] = {**design["bias"][part], key: value}
    header = "lockin_bias: test"
    cell, _ = bias.layout(design, header, "test")
    netlist, _ = bias.cell(design, header)
    assert cell.netlist == netlist
    assert text in cell.script and text not in drawn["lockin_bias"].script


def test_a_poly_width_without_a_model_of_its_own_is_refused():
    design = load(DESIGN)
    design["bias"]["poly"] = {**design["bias"]["poly"], "w": 1.0}
    with pytest.raises(KitError, match="res_xhigh_po w = 1 um is none of the kit's widths"):
        bias.cell(design, "test")
