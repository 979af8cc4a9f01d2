"""Merged netlist study tests"""

import math

import pytest

from jacketcells.kit import KitError
from jacketcells.studies import merged as study

CELLS = """\
* bench cells
.subckt inner A B
R1 A B 1k
.ends inner
.subckt lockin_mixer INP INN OUT
X1 INP OUT inner
.ends lockin_mixer
.subckt other A
.ends other
"""

MERGED = """\
* merged
.subckt lockin_mixer INP INN OUT
X0 OUT INP INN 0 sky130_fd_pr__nfet_01v8 w=1 l=1 M=2 mult=2
.ends lockin_mixer
"""


# Hold each tolerance just inside and just past, in both signs

@pytest.mark.parametrize("rc, merged, within", [
    (0.50, 0.5199, True), (0.50, 0.5201, False), (0.50, 0.4801, True), (0.50, 0.4799, False),
])
def test_offsets_agree_within_their_limit(rc, merged, within):
    difference, limit, verdict = study.agree("offset", rc, merged)
    print(f"offset {rc} against {merged}: {difference:+.4f} mV")
    assert limit == study.OFFSET_MV == 0.02
    assert math.isclose(difference, merged - rc) and verdict is within


@pytest.mark.parametrize("rc, merged, within", [
    (1000.0, 1009.9, True), (1000.0, 1010.1, False), (1000.0, 990.1, True), (1000.0, 989.9, False),
])
def test_relative_figures_agree_within_one_percent(rc, merged, within):
    difference, limit, verdict = study.agree("relative", rc, merged)
    assert limit == study.RELATIVE == 0.01
    assert math.isclose(difference, merged / rc - 1) and verdict is within


def test_relative_figure_of_zero_and_unknown_kind_are_refused():
    with pytest.raises(KitError, match="zero"):
        study.agree("relative", 0.0, 1.0)
    with pytest.raises(KitError, match="unknown kind"):
        study.agree("cutoff", 1.0, 1.0)


def scaled(values, factor):
    mean = sum(values) / len(values)
    return [mean + (value - mean) * factor for value in values]


@pytest.mark.parametrize("factor, within", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_sigmas_agree_within_thirty_percent(factor, within):
    base = [0.1 * index for index in range(10)]
    rc = dict(enumerate(base, 1))
    merged = dict(enumerate(scaled(base, factor), 1))
    first, second, difference, verdict = study.spread(rc, merged)
    print(f"sigma {first:.4f} against {second:.4f}: {difference:+.4f}")
    assert math.isclose(difference, factor - 1) and verdict is within

    # Swap the netlists: the difference is taken against the RC sigma either way
    _, _, swapped, _ = study.spread(merged, rc)
    assert math.isclose(swapped, 1 / factor - 1)


def test_sigmas_use_only_seeds_read_on_both():
    rc = {1: 0.0, 2: 1.0, 3: 2.0, 4: 100.0}
    merged = {1: 0.0, 2: 1.0, 3: 2.0}
    first, second, difference, verdict = study.spread(rc, merged)
    assert first == second == 1.0 and difference == 0 and verdict


def test_sigma_of_fewer_than_two_common_seeds_is_refused():
    with pytest.raises(KitError, match="1 seeds read on both"):
        study.spread({1: 0.0, 2: 1.0}, {2: 1.0, 3: 4.0})


# Refer the mirror's ratio error to its input

def test_mirror_error_is_referred_through_gm_over_i():
    # Hand figure: a 1% ratio error at a gm/I of 10 per volt is a gate step of 1 mV
    figure = study.Figure("mirror", "mirror_offset_mv", "offset")
    assert math.isclose(figure.value({"error_pct": 1.0, "gm_over_i": 10.0}, "hand"), 1.0)
    assert math.isclose(figure.value({"error_pct": -0.479, "gm_over_i": 11.88}, "hand"), -0.4032, rel_tol=1e-3)


@pytest.mark.parametrize("figures, message", [
    ({"gm_over_i": 10.0}, "no error_pct"),
    ({"error_pct": 1.0}, "no gm_over_i"),
    ({"error_pct": float("nan"), "gm_over_i": 10.0}, "not finite"),
])
def test_missing_or_bad_figure_is_refused(figures, message):
    with pytest.raises(KitError, match=message):
        study.Figure("mirror", "mirror_offset_mv", "offset").value(figures, "run.log")


def test_figures_are_read_from_log_lines():
    text = "Doing analysis at TEMP = 27.0\nerror_pct = -4.79e-01\nf3db_hz             =  1.0312e+03 at=  1e3\n"
    found = study.figures(text)
    assert found["error_pct"] == -0.479 and found["f3db_hz"] == 1031.2


# Splice a cell's netlist into a bench's cells

def test_splice_replaces_only_the_named_cell():
    text = study.spliced(CELLS, "lockin_mixer", MERGED, "case")
    print(text)
    assert "X0 OUT INP INN 0 sky130_fd_pr__nfet_01v8" in text and "X1 INP OUT inner" not in text
    assert ".subckt inner A B" in text and ".subckt other A" in text
    assert text.count(".subckt lockin_mixer") == 1


@pytest.mark.parametrize("cells, netlist, message", [
    (CELLS.replace("lockin_mixer", "lockin_other"), MERGED, "0 definitions of .subckt lockin_mixer"),
    (CELLS + ".subckt lockin_mixer A\n.ends\n", MERGED, "2 definitions"),
    (CELLS.replace(".ends lockin_mixer\n", ""), MERGED, "has no .ends"),
    (CELLS, MERGED.replace(".ends lockin_mixer\n", ""), "has no .ends"),
    (CELLS, "* empty\n", "netlist: 0 definitions"),
])
def test_splice_refuses_a_missing_or_garbled_definition(cells, netlist, message):
    with pytest.raises(KitError, match=message):
        study.spliced(cells, "lockin_mixer", netlist, "case")


def test_every_case_names_its_cells_and_figures():
    for name, case in study.CASES.items():
        assert case.cells and case.nominal and case.spread.bench, name
        assert all(figure.kind in ("offset", "relative") for figure in case.nominal), name


def test_an_alias_is_the_cell_renamed_and_only_placed_cells_are_spliced(tmp_path):
    netlist = ".subckt lockin A B\nR1 A B 1k\n.ends lockin\n"
    alias = study.renamed(netlist, "lockin", "lockin_mc", "case")
    print(alias)
    assert alias == ".subckt lockin_mc A B\nR1 A B 1k\n.ends lockin_mc\n"
    assert study.defined(CELLS + alias) >= {"lockin_mc", "lockin_mixer"}
    with pytest.raises(KitError, match="0 definitions of .subckt absent"):
        study.renamed(netlist, "absent", "absent_mc", "case")


def test_a_bench_that_places_no_compared_cell_is_refused(tmp_path):
    base = tmp_path / "spec" / "offset" / "tt_temp_27"
    base.mkdir(parents=True)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("")
    (base / "run.sp").write_text("* deck\n.end\n")
    (base / "cells.spice").write_text(CELLS)
    with pytest.raises(KitError, match="places none of lockin, lockin_mc"):
        study.simulate(tmp_path, base, tmp_path / "out", {"lockin": "", "lockin_mc": ""}, "")
