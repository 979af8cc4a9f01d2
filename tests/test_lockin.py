from pathlib import Path

import pytest

from jacketcells.blocks import lockin, mixer
from jacketcells.blocks.design import load
from jacketcells.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs/lockin.toml"


@pytest.fixture(scope="module")
def cells():
    return lockin.cells(DESIGN)


def test_top_cell_has_the_block_pins(cells):
    assert ".subckt lockin INP INN LOP LON OUTP OUTN VDD VSS" in cells["lockin"]
    for name in ("lockin_bias", "lockin_mixer", "lockin_filter"):
        assert f".subckt {name} " in cells[name]


def test_every_subcircuit_used_is_a_cell(cells):
    used = set()
    for text in cells.values():
        for line in text.splitlines():
            words = line.split()
            if words and words[0].startswith("X") and not words[-1].startswith(("sky130", "w=", "l=", "m=")):
                used.add(words[-1])
    assert used <= set(cells)


def test_filter_uses_split_sources_with_wells_on_vdd(cells):
    text = cells["lockin_filter"]
    assert "XIN DA DB IN OUT SA SB VDD pair_pfet_01v8_lvt_w5_l5_f12_abba_rows2_split_d2_rn" in text
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 16


def test_every_bias_unit_has_the_filter_input_device_size(cells):
    # Two 30/5 fingers a unit against twelve 5/5 fingers a filter input device
    design = load(DESIGN)
    unit, device = design["unit"], design["filter"]["input_pair"]
    assert unit["w"] * unit["fingers"] == device["w"] * device["fingers"] and unit["l"] == device["l"]
    groups = [line.split()[0] + line.split("sky130_fd_pr__pfet_01v8_lvt")[1] for text in cells.values()
              for line in text.splitlines() if "sky130_fd_pr__pfet_01v8_lvt w=30 " in line]
    assert groups == ["XM1 w=30 l=5 mult=2 m=2", "XM2 w=30 l=5 mult=8 m=8", "XUT w=30 l=5 mult=2 m=2",
                      "XUA w=30 l=5 mult=2 m=2", "XUB w=30 l=5 mult=2 m=2",
                      "XUA w=30 l=5 mult=2 m=2", "XUB w=30 l=5 mult=2 m=2"]


def test_division_mirrors_are_series_parallel(cells):
    text = cells["lockin_filter"]
    assert "XDA DA OUT VSS VSS mirror_nfet_01v8_r49x1_s7_w4_l16_d2_rp" in text
    assert "XDB DB OB VSS VSS mirror_nfet_01v8_r49x1_s7_w4_l16_d2_rp" in text


def test_mixer_capacitor_is_anti_parallel_pairs(cells):
    lines = [line.split()[1:3] for line in cells["lockin_mixer"].splitlines() if line.startswith("XCX")]
    assert len(lines) % 2 == 0 and len(lines) >= 2
    assert lines.count(["OUTA", "OUTB"]) == lines.count(["OUTB", "OUTA"]) == len(lines) // 2


@pytest.mark.parametrize("units", [5, 1, 0, 7.0])
def test_mixer_capacitor_of_no_even_count_fails(tmp_path, units):
    design = tmp_path / "lockin.toml"
    text = DESIGN.read_text()
    assert "cap = { w = 15.66, l = 15.66, units = 6 }" in text
    design.write_text(text.replace("units = 6 }", f"units = {units} }}"))
    with pytest.raises(KitError, match=f"capacitor CX: {units} units given, an even number of at least 2 needed"):
        lockin.cells(design)


def test_design_without_a_section_fails(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text(DESIGN.read_text().replace("[mixer]", "[mixers]"))
    with pytest.raises(KitError, match=r"no \[mixer\] section"):
        lockin.cells(broken)


def test_unreadable_design_fails(tmp_path):
    path = tmp_path / "lockin.toml"
    path.write_text("[unit\n")
    with pytest.raises(KitError, match="lockin.toml"):
        lockin.cells(path)
    assert lockin.main([str(tmp_path / "absent.toml"), "--out", str(tmp_path / "out")]) == 2


def test_each_quad_width_reaches_its_own_device():
    """The design file's four widths are QA to OUTA, QA to OUTB, QB to OUTA and QB to OUTB; XQB is
    written from QB with OUTB first, so its A device takes the fourth width."""
    design = load(DESIGN)
    quad = {**design["mixer"]["quad"], "w": [2, 3, 4, 5]}
    text, _ = mixer.cell({**design, "mixer": {**design["mixer"], "quad": quad}}, "mixer")
    assert "XQA OUTA OUTB LOP LON QA VDD pair_pfet_01v8_lvt_w2x3_l0p5_f2_abba_d2_rn" in text
    assert "XQB OUTB OUTA LOP LON QB VDD pair_pfet_01v8_lvt_w5x4_l0p5_f2_abba_d2_rn" in text


def test_a_half_width_quad_device_is_still_a_pair_cell():
    design = load(DESIGN)
    quad = {**design["mixer"]["quad"], "w": [2.5, 5, 5, 5]}
    text, primitives = mixer.cell({**design, "mixer": {**design["mixer"], "quad": quad}}, "mixer")
    faulted, clean = "pair_pfet_01v8_lvt_w2p5x5_l0p5_f2_abba_d2_rn", "pair_pfet_01v8_lvt_w5_l0p5_f2_abba_d2_rn"
    assert f"XQA OUTA OUTB LOP LON QA VDD {faulted}" in text
    assert f"XQB OUTB OUTA LOP LON QB VDD {clean}" in text
    assert "sky130_fd_pr__pfet_01v8_lvt w=2.5" not in text
    cells = {cell.name: cell for cell in primitives}
    assert "XA1 D1 G1 S B sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 mult=2 m=2" in cells[faulted].netlist
    assert "XB1 D2 G2 S B sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 mult=2 m=2" in cells[faulted].netlist
    assert [pin.name for pin in cells[faulted].pins] == ["D1", "D2", "G1", "G2", "S", "B"]


def test_quad_needs_four_widths(tmp_path):
    design = tmp_path / "lockin.toml"
    design.write_text(DESIGN.read_text().replace("w = [5, 5, 5, 5]", "w = [5, 5, 5]"))
    with pytest.raises(KitError, match="3 widths given"):
        lockin.cells(design)
