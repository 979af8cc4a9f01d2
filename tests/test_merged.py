"""Merged extraction tests"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import jacketcells
from jacketcells.layout import merged
from jacketcells.layout.devices import Device, Row
from jacketcells.layout.merged import MergeError
from jacketcells.magic import MagicError

CASES = Path(__file__).resolve().parent / "cases" / "merged"
MIRROR_ORDER = ["IN", "OUT", "S", "B"]
HEADER = "merged test"
NETS = ("D", "G", "S", "B")

GOOD = """\
.subckt good IN OUT S B
X0 B B B B sky130_fd_pr__pfet_01v8 w=3 l=4 M=4 mult=4
X1 OUT IN S B sky130_fd_pr__pfet_01v8 w=3 l=4 M=16 mult=16
X2 IN IN S B sky130_fd_pr__pfet_01v8 w=3 l=4
X3 OUT S sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66 M=2 mult=2
X4 IN S B sky130_fd_pr__res_xhigh_po_0p35 l=3.5 M=3 mult=3
C0 S IN 16.6329f
.ends good
"""


def raw(name):
    return (CASES / name).read_text()


def instances(text):
    """Each kit device line of a netlist as (name, nets, model, parameters)."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found.append((words[0], tuple(nodes[:-1]), nodes[-1], parameters))
    return found


def subckt_line(text):
    return next(line for line in text.splitlines() if line.lower().startswith(".subckt"))


def assert_one_line(error):
    message = str(error.value)
    print(f"refused: {message}")
    assert message and "\n" not in message


# Check written netlists

@pytest.mark.parametrize("line, message", [
    ("X9 OUT IN S B sky130_fd_pr__pfet_01v8 w=3 l=4 M=4", "X9 has M=4 and no mult"),
    ("X9 OUT IN S B sky130_fd_pr__pfet_01v8 w=3 l=4 M=4 mult=8", "X9 has M=4 and mult=8"),
    ("X9 OUT S sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66 M=2", "X9 has M=2 and no mult"),
    ("X9 OUT S sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66 M=2 mf=2", "X9 has mf"),
    ("X9 OUT IN S B sky130_fd_pr__pfet_01v8 w=3 l=4 M=1.5 mult=1.5", "X9 has M=1.5, not a whole number"),
], ids=["mos_without_mult", "mos_doubled", "mim_without_mult", "mim_with_mf", "fractional_m"])
def test_check_refuses_a_multiplier_that_differs_from_m(line, message):
    text = GOOD.replace(".ends good", f"{line}\n.ends good")
    with pytest.raises(MergeError, match=re.escape(message)) as error:
        merged.check(text)
    assert_one_line(error)


def test_check_passes_a_mim_group_with_mult_and_counts_devices():
    count = merged.check(GOOD)
    print(f"good netlist: {count} devices")
    assert count == 5


def test_check_refuses_a_netlist_without_kit_devices():
    text = ".subckt empty A B\nX1 A B other_cell\nC0 A B 1f\n.ends empty\n"
    with pytest.raises(MergeError, match="no kit device") as error:
        merged.check(text, "empty")
    assert_one_line(error)


# Multiply Magic's raw netlists

def test_merged_mos_groups_get_mult_and_single_devices_nothing():
    text = merged.multiplied(raw("raw_mirror.spice"), "mirror", MIRROR_ORDER, HEADER)
    print(text)
    found = {name: parameters for name, _, _, parameters in instances(text)}
    assert found["X0"]["M"] == found["X0"]["mult"] == "4"
    assert found["X1"]["M"] == found["X1"]["mult"] == "16"
    assert "M" not in found["X2"] and "mult" not in found["X2"]
    assert not any("mf" in parameters for parameters in found.values())
    assert merged.check(text) == 3


def test_merged_mim_groups_get_mult_and_no_substrate_tie():
    # Use a written MiM group: Magic's conservative merge has left every MiM unit of a drawn array apart
    text = merged.multiplied(raw("raw_mim.spice"), "mimpair", ["IN", "OUTA", "OUTB"], HEADER)
    print(text)
    found = {name: parameters for name, _, _, parameters in instances(text)}
    assert found["X0"]["M"] == found["X0"]["mult"] == "2"
    assert "mf" not in found["X0"]
    assert "M" not in found["X1"] and "mult" not in found["X1"]

    # Expect no tie, since Magic named no substrate node here
    assert "VSUBS" not in text and "Rsubstrate" not in text


def test_subckt_is_renamed_in_the_schematic_port_order():
    order = ["B", "S", "OUT", "IN"]
    text = merged.multiplied(raw("raw_mirror.spice"), "mirror", order, HEADER)
    assert text.startswith(f"* {HEADER}\n")
    assert subckt_line(text).split() == [".subckt", "mirror", "B", "S", "OUT", "IN"]
    assert text.rstrip().endswith(".ends mirror")
    assert "mirror_flat" not in text


def test_vsubs_is_tied_to_ground_once():
    text = merged.multiplied(raw("raw_mirror.spice"), "mirror", MIRROR_ORDER, HEADER)
    ties = [line for line in text.splitlines() if line.startswith("R")]
    assert ties == ["Rsubstrate VSUBS 0 1m"]
    assert text.index("Rsubstrate") < text.index(".ends mirror")


@pytest.mark.parametrize("old, new, message", [
    ("C0 S IN 16.6329f", "C0 S IN 16.6329f\ngarbage here", "line 8: cannot read 'garbage here'"),
    ("C0 S IN 16.6329f", "C0 S IN", "cannot read capacitor 'C0 S IN'"),
    ("C0 S IN 16.6329f", "C0 S IN 16.6329f extra", "cannot read capacitor"),
    ("X2 IN IN S B sky130_fd_pr__pfet_01v8", "X2 IN IN S B other_cell", "X2 is not a kit device"),
    (".subckt mirror_flat IN OUT S B", ".subckt mirror_flat IN OUT S VDD", "ports IN OUT S VDD differ"),
    (".subckt mirror_flat IN OUT S B", ".subckt mirror_flat IN OUT S", "ports IN OUT S differ"),
    (".subckt mirror_flat", ".subckt other_flat", "unexpected '.subckt other_flat"),
    (".ends", "", "no complete .subckt mirror_flat"),
    ("M=16", "M=1.5", "X1 has M=1.5, not a whole number"),
    ("M=16", "M=16 mult=8", "X1 already has mult=8"),
    (".subckt mirror_flat IN OUT S B", ".subckt", "unexpected '.subckt'"),
], ids=["garbage", "short_capacitor", "long_capacitor", "other_cell", "other_port", "missing_port", "other_subckt",
        "no_ends", "fractional_m", "given_mult", "bare_subckt"])
def test_multiplied_refuses_a_bad_raw_netlist(old, new, message):
    text = raw("raw_mirror.spice")
    assert old in text
    with pytest.raises(MergeError, match=re.escape(message)) as error:
        merged.multiplied(text.replace(old, new, 1), "mirror", MIRROR_ORDER, HEADER)
    assert_one_line(error)


def test_a_port_line_that_magic_continued_is_read():
    cell = "caparray_with_a_rather_long_name_for_the_port_line_test"
    order = ["B0", "B1", "B2", "BT", "TOP", "VSS"]
    text = merged.multiplied(raw("raw_wrapped.spice"), cell, order, HEADER)
    assert subckt_line(text).split() == [".subckt", cell] + order
    assert len(instances(text)) == 5


# Keep unequal devices apart

def draw_pair(folder, name, first, second):
    """A Row of two devices whose terminals share all four nets, its GDS and a port-less schematic."""
    devices = [Device("M1", *first, NETS), Device("M2", *second, NETS)]
    cell = Row(name, f"{name}: merged test", "test", devices, "p", "B", NETS).cell()
    cell.layout(folder)

    # Write a schematic without ports: a Row draws no labels, so Magic's subckt has none to match
    schematic = folder / "schematic.spice"
    schematic.write_text(f".subckt {name}\n.ends {name}\n")
    return folder / f"{name}.gds", schematic


def extract_pair(folder, name, first, second):
    gds, schematic = draw_pair(folder, name, first, second)
    out = folder / "merged" / f"{name}.spice"
    count = merged.extract(gds, name, schematic, out)
    text = out.read_text()
    print(text)
    assert merged.check(text) == count
    return instances(text)


UNEQUAL = {
    "width": (("nfet_01v8", 2000, 1000), ("nfet_01v8", 1000, 1000)),
    "length": (("nfet_01v8", 1000, 1000), ("nfet_01v8", 1000, 2000)),
    "model": (("nfet_01v8", 1000, 1000), ("nfet_01v8_lvt", 1000, 1000)),
}


@pytest.mark.parametrize("reverse", [False, True], ids=["ab", "ba"])
@pytest.mark.parametrize("kind", list(UNEQUAL))
def test_unequal_devices_are_not_merged(tmp_path, magic_tool, kind, reverse):
    first, second = UNEQUAL[kind][::-1] if reverse else UNEQUAL[kind]
    found = extract_pair(tmp_path, f"case_{kind}", first, second)
    print(f"{kind} {'ba' if reverse else 'ab'}: {len(found)} instances")
    assert len(found) == 2

    # Confirm both share all four nets, so only the inequality kept them apart
    assert found[0][1] == found[1][1] and len(found[0][1]) == 4
    assert all("M" not in parameters and "mult" not in parameters for *_, parameters in found)
    drawn = sorted((f"sky130_fd_pr__{dev}", w / 1000, l / 1000) for dev, w, l in (first, second))
    extracted = sorted((model, float(parameters["w"]), float(parameters["l"])) for _, _, model, parameters in found)
    assert extracted == drawn


def test_equal_devices_are_merged_with_mult(tmp_path, magic_tool):
    unit = ("nfet_01v8", 1000, 1000)
    found = extract_pair(tmp_path, "case_equal", unit, unit)
    assert len(found) == 1
    _, nets, model, parameters = found[0]
    assert model == "sky130_fd_pr__nfet_01v8" and len(nets) == 4
    assert parameters["M"] == parameters["mult"] == "2"


# Refuse missing inputs

def test_extract_refuses_a_missing_gds(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt absent A\n.ends absent\n")
    with pytest.raises(MergeError, match="no such GDS") as error:
        merged.extract(tmp_path / "absent.gds", "absent", schematic, tmp_path / "out.spice")
    assert_one_line(error)


def test_ports_refuses_a_missing_schematic_or_subckt(tmp_path):
    with pytest.raises(MergeError, match="no such schematic") as error:
        merged.ports(tmp_path / "absent.spice", "mirror")
    assert_one_line(error)

    # Write a schematic of another cell
    schematic = tmp_path / "other.spice"
    schematic.write_text(".subckt other A B\n.ends other\n.subckt mirror_mc IN OUT S B\n.ends mirror_mc\n")
    with pytest.raises(MergeError, match="no .subckt mirror$") as error:
        merged.ports(schematic, "mirror")
    assert_one_line(error)
    assert merged.ports(schematic, "other") == ["A", "B"]


# Wrap the mirror

@pytest.fixture(scope="module")
def mirror_views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    cell = jacketcells.mirror(dev="pfet_01v8", ratio="1:16", l=4, ring="n")
    cell.layout(folder / "layout")
    schematic = folder / f"{cell.name}.spice"
    schematic.write_text(cell.netlist)
    print(f"drew {cell.name}")
    return cell.name, folder / "layout" / f"{cell.name}.gds", schematic


def test_extract_refuses_a_gds_without_the_cell(tmp_path, magic_tool, mirror_views):
    _, gds, _ = mirror_views
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt absent A B\n.ends absent\n")
    with pytest.raises((MergeError, MagicError), match="holds no cell absent") as error:
        merged.extract(gds, "absent", schematic, tmp_path / "absent.spice")
    assert_one_line(error)
    assert not (tmp_path / "absent.spice").exists()


def test_wrapper_extracts_to_the_mirror_merged(tmp_path, magic_tool, mirror_views):
    name, gds, schematic = mirror_views

    # Wrap the mirror
    netlist, layout = merged.wrap(gds, name, schematic, tmp_path / "cells", tmp_path / "layouts")
    print(netlist.read_text())
    lines = netlist.read_text().splitlines()
    own = schematic.read_text().splitlines()
    start = next(index for index, line in enumerate(own) if line.startswith(f".subckt {name} "))
    end = next(index for index, line in enumerate(own) if line.startswith(f".ends {name}"))
    assert lines[1] == f".subckt {name}_mc IN OUT S B" and lines[-1] == f".ends {name}_mc"
    assert lines[2:-1] == own[start + 1:end] and lines[2:-1]

    # Check its one instance and its labels
    wrapper = db.Layout()
    wrapper.read(str(layout))
    outer = wrapper.cell(f"{name}_mc")
    placed = [wrapper.cell(instance.cell_index).name for instance in outer.each_inst()]
    assert placed == [name]
    labels = {shape.text_string for layer in wrapper.layer_indexes() for shape in outer.shapes(layer).each()
              if shape.is_text()}
    assert labels == set(MIRROR_ORDER)

    # Extract the wrapper merged
    out = tmp_path / "merged" / f"{name}_mc.spice"
    count = merged.extract(layout, f"{name}_mc", netlist, out)
    text = out.read_text()
    print(text)
    assert count == 3
    assert subckt_line(text).split() == [".subckt", f"{name}_mc"] + MIRROR_ORDER
    groups = sorted((nets, parameters.get("M"), parameters.get("mult")) for _, nets, _, parameters in instances(text))
    assert groups == [(("B", "B", "B", "B"), "4", "4"), (("IN", "IN", "S", "B"), None, None),
                      (("OUT", "IN", "S", "B"), "16", "16")]
    assert "Rsubstrate VSUBS 0 1m" in text.splitlines()


def test_wrap_refuses_a_gds_without_the_cell(tmp_path, magic_tool, mirror_views):
    _, gds, _ = mirror_views
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt absent A B\n.ends absent\n")
    with pytest.raises(MergeError, match="holds no cell absent") as error:
        merged.wrap(gds, "absent", schematic, tmp_path / "cells", tmp_path / "layouts")
    assert_one_line(error)
    assert not (tmp_path / "cells").exists() and not (tmp_path / "layouts").exists()


@pytest.mark.parametrize("text, message", [(".subckt mirror A B\nX1 A B r\n", "has no .ends"),
                                           (".subckt other A B\n.ends other\n", "no .subckt mirror")])
def test_wrap_refuses_a_schematic_without_the_cell_s_body(tmp_path, mirror_views, text, message):
    _, gds, _ = mirror_views
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(text)
    with pytest.raises(MergeError, match=message) as error:
        merged.wrap(gds, "mirror", schematic, tmp_path / "cells", tmp_path / "layouts")
    assert_one_line(error)
    assert not (tmp_path / "cells").exists()


# Run the command line

def test_command_line_fails_on_a_missing_gds(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt absent A\n.ends absent\n")
    command = [sys.executable, "-m", "jacketcells.layout.merged", "extract", str(tmp_path / "absent.gds"),
               "--schematic", str(schematic), "--out", str(tmp_path / "out" / "absent.spice")]
    done = subprocess.run(command, capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1])
    lines = (done.stdout + done.stderr).splitlines()
    print(lines)
    assert done.returncode == 2
    assert len(lines) == 1 and lines[0].startswith("merged:") and "no such GDS" in lines[0]
