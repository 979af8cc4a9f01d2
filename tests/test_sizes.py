import subprocess
import sys

import pytest

import jacketcells
from jacketcells import cli, kit
from jacketcells.blocks import lockin
from jacketcells.kit import KitError
from jacketcells.layout.resistor import fit
from jacketcells.magic import Rect
from jacketcells.primitives import ring as rings

from test_lockin import DESIGN

PAIR = "pair --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2 --ring p".split()
MIRROR = "mirror --dev pfet_01v8 --ratio 1:16 --l 4 --ring n".split()


def with_option(command, option, value):
    """The command with one option set to value, added if it is not there."""
    words = list(command)
    if option in words:
        words[words.index(option) + 1] = value
    else:
        words += [option, value]
    return words


def run(arguments, folder):
    try:
        return cli.main(arguments + ["--out", str(folder)])
    except SystemExit as stop:
        return stop.code


# The commands of the report, each with the argument that its one line must name
REFUSED = [
    (PAIR, "--w", "nan", "--w: nan is not a finite length"),
    (PAIR, "--l", "inf", "--l: inf is not a finite length"),
    (PAIR, "--pitch", "nan", "--pitch: nan is not a finite length"),
    (MIRROR, "--l", "nan", "--l: nan is not a finite length"),
    (MIRROR, "--w", "nan", "--w: nan is not a finite length"),
    (MIRROR, "--l", "inf", "--l: inf is not a finite length"),
    (PAIR, "--w", "1e9", "--w: 1e+09 um is over the 100 um that the kit's models reach"),
]


@pytest.mark.parametrize("command, option, value, message", REFUSED)
def test_a_bad_size_is_refused_in_one_line_and_nothing_is_written(tmp_path, capsys, command, option, value,
                                                                     message):
    folder = tmp_path / "out"
    assert run(with_option(command, option, value), folder) == 2
    error = capsys.readouterr().err
    print(f"{option} {value}: {error.strip()}")
    assert error.count("\n") == 1 and message in error
    assert not folder.exists()


@pytest.mark.parametrize("call, arguments, message", [
    (jacketcells.pair, dict(w=float("nan")), "--w: nan is not a finite length"),
    (jacketcells.pair, dict(l=float("inf")), "--l: inf is not a finite length"),
    (jacketcells.pair, dict(pitch=float("nan")), "--pitch: nan is not a finite length"),
    (jacketcells.pair, dict(w=(5, float("-inf"))), "--w: -inf is not a finite length"),
    (jacketcells.mirror, dict(l=float("nan")), "--l: nan is not a finite length"),
    (jacketcells.mirror, dict(w=float("nan")), "--w: nan is not a finite length"),
    (jacketcells.mirror, dict(l=float("inf")), "--l: inf is not a finite length"),
    (jacketcells.pair, dict(w=1e9), r"--w: 1e\+09 um is over the 100 um"),
    (jacketcells.caparray, dict(unit="nanx4"), "--unit: nanx4 is not a unit size"),
])
def test_a_bad_size_in_a_python_call_raises_one_line(call, arguments, message):
    with pytest.raises(KitError, match=message) as raised:
        call(**arguments)
    assert "\n" not in str(raised.value)


def test_a_huge_width_is_refused_at_once(tmp_path):
    command = [sys.executable, "-m", "jacketcells.cli", *with_option(PAIR, "--w", "1e9"), "--out", str(tmp_path / "out")]
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and done.stderr.startswith("jc: --w:")


# Each largest value, and the next value on the grid past it
@pytest.mark.parametrize("call, argument, largest, past", [
    (jacketcells.pair, "w", 100, 100.01),
    (jacketcells.pair, "l", 100, 100.01),
    (jacketcells.mirror, "w", 100, 100.02),
    (jacketcells.mirror, "l", 100, 100.01),
])
def test_a_finger_may_reach_the_kit_s_largest_model_and_no_further(call, argument, largest, past):
    assert call(**{argument: largest}).name
    with pytest.raises(KitError, match=f"--{argument}: {past:g} um is over the 100 um"):
        call(**{argument: past})


def test_a_unit_may_reach_the_generator_s_largest_mim_and_no_further():
    assert jacketcells.caparray(bits=2, unit="30x30").name
    with pytest.raises(KitError, match="--unit: 30.01x30 is over the generator's maximum"):
        jacketcells.caparray(bits=2, unit="30.01x30")


def test_a_resistor_segment_may_reach_the_longest_drawn_and_no_further():
    assert fit("res_generic_nd", 0.5, 100, 1).segment == 100000
    with pytest.raises(KitError, match="l: 100.01 um in 1 segments needs 100.01 um segments, over the longest"):
        fit("res_generic_nd", 0.5, 100.01, 1)
    assert fit("res_generic_nd", 0.5, 1040, 200).segments == 200
    with pytest.raises(KitError, match="segments: 201 is over the 200 that are drawn"):
        fit("res_generic_nd", 0.5, 1040, 201)


def test_a_pitch_may_reach_one_contact_between_the_corners_and_no_further():
    # A 2 um tall keep-out with 0.5 um clearance puts the ring's centre lines 3.41 um apart
    keepout = Rect(0, 0, 10000, 2000)
    assert rings.Ring("p", keepout, 500, 3405).rows == 2
    with pytest.raises(KitError, match="--pitch: 3.41 um leaves a side of the ring without a contact"):
        rings.Ring("p", keepout, 500, 3410)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "4", True])
def test_a_length_that_is_no_finite_number_is_refused(value):
    with pytest.raises(KitError, match="--w: "):
        kit.nm(value, "--w")


def edited(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "lockin.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("w = 30\n", "w = nan\n", r"\[unit\] w = nan is not a finite number"),
    ("w = 30\n", "w = inf\n", r"\[unit\] w = inf is not a finite number"),
    ("current = 0.17", "current = -inf", r"\[bias\] current = -inf is not a finite number"),
    ("w = [5, 5, 5, 5]", "w = [5, 5, 5, nan]", r"\[mixer\] quad w = nan is not a finite number"),
    ("w = 30\n", "w = 1e9\n", r"\[unit\] w: 1e\+09 um is over the 100 um"),
    ("w = 30\n", "w = 100.01\n", r"\[unit\] w: 100.01 um is over the 100 um"),
    ("l = 16, ratio = \"49:1\"", "l = 100.01, ratio = \"49:1\"", r"\[filter\] division l: 100.01 um is over"),
    ("cap = { w = 16.28, l = 16.28", "cap = { w = 30.01, l = 16.28", r"\[filter\] cap w: 30.01 um is over the generator's maximum MiM size of 30 um"),
    ("l = 1040, segments = 40", "l = 1040, segments = 201", r"\[bias\] diffusion segments: 201 is over the 200"),
    ("l = 1040, segments = 40", "l = 1040, segments = 10", r"\[bias\] diffusion l: 1040 um in 10 segments needs "
                                                            r"10\d\.\d+ um segments, over the longest of 100 um"),
    ("l = 665, segments = 28", "l = 19990, segments = 200", r"\[filter\] diffusion l: 19990 um in 200 segments needs "
                                                          r"100.15 um segments, over the longest of 100 um"),
    ("l = 665, segments = 28", "l = 665", r"\[filter\] diffusion: no segments given, which the drawn resistor needs"),
    ("l = 55, segments = 12", "l = 55", r"\[filter\] poly: no segments given"),
])
def test_a_bad_size_in_the_design_file_is_refused_naming_its_key(tmp_path, capsys, old, new, message):
    path = edited(tmp_path, old, new)
    out = tmp_path / "cells"
    assert lockin.main([str(path), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error.strip())
    assert error.count("\n") == 1
    assert not out.exists()
    with pytest.raises(KitError, match=message):
        lockin.cells(path)


@pytest.mark.parametrize("old, new", [
    ("w = 30\n", "w = 100\n"),
    ("cap = { w = 16.28, l = 16.28", "cap = { w = 30, l = 16.28"),
    ("l = 1040, segments = 40", "l = 1040, segments = 11"),
    ("l = 665, segments = 28", "l = 19900, segments = 200"),
])
def test_a_size_at_its_largest_in_the_design_file_is_taken(tmp_path, old, new):
    assert "lockin_bias" in lockin.cells(edited(tmp_path, old, new))


def test_a_row_of_pair_units_may_reach_64_and_no_further():
    assert jacketcells.pair(fingers=60, dummies=2).name
    with pytest.raises(KitError, match="--fingers: 64 fingers in 1 row with 2 dummies at each end need 68 units a row"):
        jacketcells.pair(fingers=64, dummies=2)
    with pytest.raises(KitError, match="need 2000000004 units a row, over the 64"):
        jacketcells.pair(fingers=2000000000, dummies=2)
