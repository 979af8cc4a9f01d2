import math
from pathlib import Path

import pytest

from jacketcells.blocks import sizing
from jacketcells.blocks.design import load
from jacketcells.kit import KitError

CASES = Path(__file__).parent / "cases" / "models"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def table():
    return sizing.coefficients()


def test_kit_coefficients_are_read_in_mv_um(table):
    assert table["pfet_01v8_lvt"] == pytest.approx(10.89)
    assert table["nfet_01v8"] == pytest.approx(3.356)


def test_pair_budget_against_hand(table):
    # Two 40/2 lvt devices: sqrt(2) x 10.89 mV um / sqrt(80 um2) = 1.722 mV
    spec = {"dev": "pfet_01v8_lvt", "w": 5, "l": 2, "fingers": 8}
    assert sizing.pair_sigma(table, spec) == pytest.approx(1.722, abs=0.001)


def test_missing_coefficient_fails():
    table = sizing.coefficients(CASES / "missing_lvt.spice")
    with pytest.raises(KitError, match="no Vth mismatch coefficient for pfet_01v8_lvt"):
        sizing.pair_sigma(table, {"dev": "pfet_01v8_lvt", "w": 5, "l": 2, "fingers": 8})


def test_garbled_model_line_fails():
    with pytest.raises(KitError, match="line 4: '1.o89e-02' is not a number"):
        sizing.coefficients(CASES / "garbled.spice")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(KitError, match="no such file"):
        sizing.coefficients(tmp_path / "absent.spice")


def test_sheets_from_the_kit_and_a_file_that_lacks_one():
    assert sizing.sheets() == {"poly": 2000.0, "diffusion": 120.0}
    with pytest.raises(KitError, match="no typical value of sw_rdn"):
        sizing.sheets(CASES / "no_sheets.spice")


def test_gm_and_division_of_one_design_point():
    # 2 pi x 975 Hz x 8 pF = 49.01 nS, and a 2.45 uS degenerated pair divides by 50
    assert sizing.filter_gm(975, 8.0) == pytest.approx(2 * math.pi * 975 * 8e-12 * 1e9)
    assert sizing.filter_gm(975, 8.0) == pytest.approx(49.01, abs=0.01)
    assert sizing.division(2.45, 49.0) == pytest.approx(50.0)


def test_committed_design_matches_its_hand_plan(table):
    result = sizing.plan(load(ROOT / "designs/lockin.toml"), table, sizing.sheets())
    # Sixteen MiM units of 16.28 um square with the kit's 0.15 um dw, at 2 fF/um2
    assert result["capacitance_pf"] == pytest.approx(16 * 2e-3 * 16.43 ** 2, rel=1e-6)
    assert result["gm_ns"] == pytest.approx(2 * math.pi * 975 * 8.638e-3, rel=1e-3)

    # The hand asks 49 of the 49:1 series mirror, which gives 41 to 43 at the follower's current
    assert result["division"] == pytest.approx(49.0, abs=0.1)

    # A 75% bleed gives (2/pi) / 0.25
    assert result["gain"] == pytest.approx(2 / math.pi / (1 - result["bleed_share"]))


def test_capacitor_across_the_mixer_meets_the_swing_rule(table):
    design = load(ROOT / "designs/lockin.toml")
    result = sizing.plan(design, table, sizing.sheets())

    # The committed design holds at least the units that the swing rule asks for
    assert result["attenuation"] >= 1
    assert design["mixer"]["cap"]["units"] >= result["across_units"]


def test_bleed_share_for_a_gain_of_five(table):
    # (2/pi) / (1 - share) = 5 gives a share of 1 - 2 / (5 pi) = 0.873
    result = sizing.plan(load(ROOT / "designs/lockin.toml"), table, sizing.sheets())
    assert result["bleed_share_needed"] == pytest.approx(0.8727, abs=1e-4)


def test_bleed_term_against_hand(table):
    # Two groups of 18 nfet 8/16 units: sqrt(2) x 3.356 / sqrt(2304) mV, times a 0.75 share and pi/2
    result = sizing.plan(load(ROOT / "designs/lockin.toml"), table, sizing.sheets())
    hand = math.sqrt(2) * 3.356 / math.sqrt(8 * 16 * 18) * 0.75 * math.pi / 2
    assert result["terms"]["mixer bleed sinks"] == pytest.approx(hand, rel=1e-3)
    assert hand == pytest.approx(0.1165, abs=0.0005)


def test_a_simulated_gain_scales_every_term_but_the_bleed(table):
    design = load(ROOT / "designs/lockin.toml")
    hand = sizing.plan(design, table, sizing.sheets())
    simulated = sizing.plan(design, table, sizing.sheets(), referred=2 * hand["gain"])
    assert simulated["referred_gain"] == pytest.approx(2 * hand["gain"])
    for name, value in hand["terms"].items():
        expected = value if name == "mixer bleed sinks" else value / 2
        assert simulated["terms"][name] == pytest.approx(expected)


@pytest.mark.parametrize("gain, status", [("0", 2), ("-1", 2), ("nan", 2), ("1e-9", 0), ("5.06", 0)])
def test_the_gain_option_takes_only_a_positive_gain(gain, status, capsys):
    assert sizing.main(["--gain", gain, str(ROOT / "designs/lockin.toml")]) == status
    if status:
        assert capsys.readouterr().err.startswith("sizing: --gain:")


@pytest.mark.parametrize("division, sides", [({"ratio": "49:1", "series": 7}, (7, 7)),
                                             ({"ratio": "50:1"}, (50, 1))])
def test_division_term_against_hand(table, division, sides):
    # Two mirrors of 4/16 nfet units a follower, two followers, referred through a gain of 5. Seven
    # units in series against seven in parallel have seven units of area a side, where a plain 50:1
    # has one unit on its output.
    design = load(ROOT / "designs/lockin.toml")
    design["filter"]["division"] = {"dev": "nfet_01v8", "w": 4, "l": 16, **division}
    result = sizing.plan(design, table, sizing.sheets(), referred=5.0)
    unit = 3.356 / math.sqrt(4 * 16)
    slope = 1.57 * 25.85 * 233.15 / 300.15
    per_volt = 0.17 / result["gm_effective_us"] * 1e3
    hand = math.sqrt(2 * (1 / sides[0] + 1 / sides[1])) * unit / slope * per_volt * math.sqrt(2) / 5.0
    assert result["terms"]["filter division mirrors"] == pytest.approx(hand, rel=2e-3)
    assert 0.3 < hand < 0.4 if sides[1] == 1 else 0.15 < hand < 0.2


def _cells(**bodies):
    return {name: f"* {name}\n.subckt {name} A B\n{body}\n.ends {name}\n" for name, body in bodies.items()}


def test_device_count_flattens_the_hierarchy():
    # Three devices of m=2 and one dummy in the leaf, placed twice with m=3 beside two MiM units
    cells = _cells(top="XL A B leaf m=3\nXC1 A B sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"
                       "XC2 B A sky130_fd_pr__cap_mim_m3_1 w=5 l=5\nXK A B leaf",
                   leaf="XA A B A B sky130_fd_pr__nfet_01v8 w=4 l=8 mult=2 m=2\n* dummy\n"
                        "XD B B B B sky130_fd_pr__nfet_01v8 w=4 l=8")
    assert sizing.devices(cells, "leaf") == 3
    assert sizing.devices(cells, "top") == 4 * 3 + 2


def test_device_count_of_the_committed_design():
    from jacketcells.blocks import lockin
    assert sizing.devices(lockin.cells(ROOT / "designs/lockin.toml"), "lockin") == 364


@pytest.mark.parametrize("body, message", [
    ("XA A B absent", "cell top: no cell absent"),
    ("XA A B sky130_fd_pr__nfet_01v8 w=4 l=8 m=two", "cell top: m=two is not a whole number"),
    ("XA A B sky130_fd_pr__nfet_01v8 w=4 l=8 m=0", "cell top: m=0 is under 1"),
    ("+ w=4", "cell top: unparsed line '\\+ w=4'"),
    ("XA A B top", "cell top places itself through top"),
])
def test_device_count_refuses_a_garbled_netlist(body, message):
    with pytest.raises(KitError, match=message):
        sizing.devices(_cells(top=body), "top")


def test_device_count_refuses_an_absent_top_cell():
    with pytest.raises(KitError, match="^no cell absent$"):
        sizing.devices(_cells(top="XA A B sky130_fd_pr__nfet_01v8 w=4 l=8"), "absent")


def test_device_count_refuses_a_cell_without_its_subckt():
    with pytest.raises(KitError, match="cell top: no .subckt top"):
        sizing.devices({"top": "* top\nXA A B sky130_fd_pr__nfet_01v8 w=4 l=8\n"}, "top")


def test_sizing_prints_the_device_count(capsys):
    assert sizing.main([str(ROOT / "designs/lockin.toml")]) == 0
    assert "devices = 364, every finger, dummy, resistor and MiM unit flattened" in capsys.readouterr().out
