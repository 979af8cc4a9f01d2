import subprocess
import sys
from pathlib import Path

import pytest

from jacketcells.measure import sar
from jacketcells.measure.sar import Weights

CASES = Path(__file__).parent / "cases" / "weights"
UNIT = 34.4


def array(units, bt=1):
    """Weights in fF from weights in units."""
    return Weights(tuple(UNIT * value for value in units), UNIT * bt)


def binary(count, **changes):
    """Binary weights in units, with some bits (b6=66) replaced."""
    units = [2 ** k for k in range(count)]
    for name, value in changes.items():
        units[int(name[1:])] = value
    return units


@pytest.mark.parametrize("count", [2, 8, 10])
def test_ideal_array_is_linear(count):
    result = sar.linearity(array(binary(count)))
    assert len(result.dnl) == 2 ** count - 2 and len(result.inl) == 2 ** count - 1
    assert max(map(abs, result.dnl.values())) < 1e-12
    assert max(map(abs, result.inl.values())) < 1e-12
    assert result.lsb == pytest.approx(UNIT)


def test_gain_error_alone_is_linear():
    result = sar.linearity(Weights(tuple(1.1 * UNIT * 2 ** k for k in range(8)), UNIT))
    assert abs(result.worst_dnl[0]) < 1e-12 and abs(result.worst_inl[0]) < 1e-12


def test_msb_one_unit_low_misses_mid_scale():
    result = sar.linearity(array(binary(8, b7=127)))
    assert result.dnl[127] == pytest.approx(-1, abs=0.01)
    assert result.worst_dnl == (result.dnl[127], 127)
    assert result.worst_dnl[0] < 0


def test_msb_one_unit_high_widens_mid_scale():
    result = sar.linearity(array(binary(8, b7=129)))
    assert result.worst_dnl[1] == 127
    assert result.worst_dnl[0] == pytest.approx(1, abs=0.01)
    assert result.worst_dnl[0] > 0


def constant_added(ratio):
    """Binary weights with ratio units added to every bit."""
    return array([2 ** k + ratio for k in range(8)])


def test_constant_per_bit_narrows_mid_scale():
    ratio = 0.05
    value, code = sar.linearity(constant_added(ratio)).worst_dnl
    assert code == 127
    assert value == pytest.approx(-6 * ratio, rel=0.05)


@pytest.mark.parametrize("target, passes", [(-0.51, False), (-0.49, True)])
def test_constant_per_bit_either_side_of_half_lsb(target, passes):
    # Solve (1 - 6 r) / ((255 + 8 r) / 255) - 1 = target for the added ratio r
    ratio = -255 * target / (1530 + 8 * (1 + target))
    value, code = sar.linearity(constant_added(ratio)).worst_dnl
    print(f"added {ratio:.5f} units: worst DNL {value:+.4f} LSB at code {code}")
    assert code == 127
    assert value == pytest.approx(target, abs=1e-9)
    assert (abs(value) <= 0.5) is passes


def test_combine_ignores_input_order():
    low_msb = sar.linearity(array(binary(8, b7=127)))
    high_b6 = sar.linearity(array(binary(8, b6=66)))
    assert low_msb.worst_dnl[1] != high_b6.worst_dnl[1]

    forward = sar.combine({"low_msb": low_msb, "high_b6": high_b6})
    backward = sar.combine({"high_b6": high_b6, "low_msb": low_msb})
    assert forward == backward
    assert forward[0] == high_b6.worst_dnl + ("high_b6",)
    assert forward[0][1] == 63


def test_tie_of_opposite_signs_is_deterministic():
    # Both arrays step exactly half an LSB off at code 1, one wide and one narrow
    wide = sar.linearity(Weights((5, 15), 5))
    narrow = sar.linearity(Weights((5, 7), 5))
    assert wide.worst_dnl == (0.5, 1) and narrow.worst_dnl == (-0.5, 1)

    forward = sar.combine({"wide": wide, "narrow": narrow})
    backward = sar.combine({"narrow": narrow, "wide": wide})
    assert forward == backward == ((-0.5, 1, "narrow"), (-0.5, 2, "narrow"))


def test_worst_tie_goes_to_lower_code():
    assert sar.worst({5: 0.25, 2: -0.25}) == sar.worst({2: -0.25, 5: 0.25}) == (-0.25, 2)


def test_three_bits_by_hand():
    # Levels by code 0..7 are 0, 1, 2, 3, 3.5, 4.5, 5.5, 6.5 units.
    # Codes 1, 2, 4, 5, 6 are each 1 unit wide and code 3 only 0.5 (3 to 3.5).
    # LSB = 6.5 / 7 = 13/14 unit, so DNL is 14/13 - 1 = 1/13 for the full codes
    # and 7/13 - 1 = -6/13 for code 3. INL is the running sum of DNL below the code.
    weights = sar.read(CASES / "hand_3bit.txt")
    assert weights == Weights((1, 2, 3.5), 1)

    result = sar.linearity(weights)
    assert result.lsb == pytest.approx(13 / 14, abs=1e-15)
    assert result.dnl == pytest.approx({1: 1 / 13, 2: 1 / 13, 3: -6 / 13, 4: 1 / 13, 5: 1 / 13, 6: 1 / 13}, abs=1e-15)
    assert result.inl == pytest.approx(
        {1: 0, 2: 1 / 13, 3: 2 / 13, 4: -4 / 13, 5: -3 / 13, 6: -2 / 13, 7: -1 / 13}, abs=1e-15)
    assert result.worst_dnl == (result.dnl[3], 3)
    assert result.worst_inl == (result.inl[4], 4)


def test_excess_against_the_total():
    # 255 + 3 + 1 = 259 units over 256 codes
    excess = sar.excess(array(binary(8, b1=5)))
    unit = UNIT * 259 / 256
    assert excess["b1"] == pytest.approx(5 * UNIT - 2 * unit)
    assert excess["bt"] == pytest.approx(UNIT - unit)
    assert sum(excess.values()) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("name, problem", [
    ("missing_bit", "no b2"),
    ("not_a_number", "value 'two' is not a number"),
    ("not_finite", "b1 = nan is not a finite number"),
    ("zero_total", "zero total weight"),
    ("missing_bt", "no bt"),
    ("repeated", "line 3: b1 given twice"),
    ("unparsed", "line 2 does not parse"),
    ("unknown_name", "unknown name 'ctop'"),
    ("negative", "b1 = -2.0 is negative"),
    ("one_bit", "at least 2 bits needed, found 1"),
])
def test_bad_file_fails(name, problem):
    with pytest.raises(sar.MeasureError) as error:
        sar.read(CASES / f"{name}.txt")
    message = str(error.value)
    print(message)
    assert "\n" not in message
    assert message.startswith(str(CASES / f"{name}.txt"))
    assert problem in message


def test_command_line_fails_on_a_bad_file(capsys):
    assert sar.main([str(CASES / "missing_bt.txt")]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("sar: ") and captured.err.count("\n") == 1


def test_command_line_on_a_good_file():
    run = subprocess.run([sys.executable, "-m", "jacketcells.measure.sar", str(CASES / "ideal_8bit.txt")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0] == "dnl_lsb = 0"
    assert lines[1:5] == ["dnl_code = 1", "inl_lsb = 0", "inl_code = 1", "lsb_ff = 34.4"]
    assert lines[5:] == [f"excess_b{k}_ff = 0" for k in range(8)] + ["excess_bt_ff = 0"]
