import math
import shutil

import pytest

from jacketcells.measure import dac, sar

UNIT = 36.0
VSS = 250.0


def readings(substrate=0.006, bits=None, skew=0.0):
    """What ngspice would print for an array of the given bit weights, in fF."""
    bits = bits or [2 ** bit * UNIT for bit in range(dac.BITS)]
    total = (sum(bits) + UNIT + VSS) / (1 - substrate)
    values = {f"share_b{bit}": weight / total for bit, weight in enumerate(bits)}
    values.update(share_bt=UNIT / total, share_vss=VSS / total)
    values["impedance"] = 1 / (2 * math.pi * dac.FREQUENCY * total * 1e-15)
    for name, _ in dac.runs():
        if name.startswith("level_"):
            code = int(name.split("_")[1])
            values[name] = sum(weight for bit, weight in enumerate(bits) if code >> bit & 1) / total
    values["level_128"] *= 1 + skew
    return values


def test_ideal_readings_give_the_weights_and_zero_dnl(tmp_path):
    path = tmp_path / "weights.txt"
    total, substrate = dac.write_weights(readings(), dac.runs(), path)
    weights = sar.read(path)
    assert weights.bits == pytest.approx([2 ** bit * UNIT for bit in range(dac.BITS)], rel=1e-8)
    assert weights.bt == pytest.approx(UNIT) and substrate == pytest.approx(0.006)
    result = sar.linearity(weights)
    assert abs(result.worst_dnl[0]) < 1e-6
    lines = dac.check(readings(), weights, result)
    assert lines[0].startswith("level_check_lsb = ")


def test_a_missing_reading_fails(tmp_path):
    values = readings()
    del values["share_b3"]
    with pytest.raises(sar.MeasureError, match="ngspice printed no share_b3"):
        dac.write_weights(values, dac.runs(), tmp_path / "weights.txt")


def test_a_garbled_number_fails():
    with pytest.raises(sar.MeasureError, match="not a number"):
        dac.parse("share_b0 = 1.2.3\n")


@pytest.mark.parametrize("substrate, passes", [(0.0499, True), (0.0501, False), (-0.00009, True), (-0.00011, False)])
def test_substrate_share_limits(tmp_path, substrate, passes):
    values = readings(substrate=substrate)
    if passes:
        dac.write_weights(values, dac.runs(), tmp_path / "weights.txt")
    else:
        with pytest.raises(sar.MeasureError, match="for the substrate"):
            dac.write_weights(values, dac.runs(), tmp_path / "weights.txt")


def test_a_dead_top_plate_fails(tmp_path):
    values = readings()
    values["impedance"] = 0
    with pytest.raises(sar.MeasureError, match="impedance"):
        dac.write_weights(values, dac.runs(), tmp_path / "weights.txt")


@pytest.mark.parametrize("lsb, passes", [(0.009, True), (0.011, False)])
def test_direct_levels_must_agree_with_the_weights(tmp_path, lsb, passes):
    path = tmp_path / "weights.txt"
    dac.write_weights(readings(), dac.runs(), path)
    weights = sar.read(path)
    result = sar.linearity(weights)

    # Move the directly read level of code 128 by the given part of an LSB
    values = readings(skew=lsb / 128)
    if passes:
        dac.check(values, weights, result)
    else:
        with pytest.raises(sar.MeasureError, match="differ by"):
            dac.check(values, weights, result)


def test_a_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert dac.run() == 1
    assert capsys.readouterr().err.startswith("dnl: ")
