import math

import pytest

from jacketcells.studies import terms
from jacketcells.kit import KitError

LINES = """* cell
XA1 D1 G1 S B sky130_fd_pr__pfet_01v8_lvt w=5 l=5 mult=12 m=12
XO1 OUT IN S B sky130_fd_pr__nfet_01v8 w=4 l=8
XRP VDD RM VSS sky130_fd_pr__res_xhigh_po w=1.41 l=85
XRN RM SR VSS sky130_fd_pr__res_generic_nd w=0.5 l=1040
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XIN QA QB INP INN TAIL VDD pair_pfet_01v8_lvt_w5_l2_f8_abba_rows2_d2_rn
"""


def test_devices_outside_the_term_lose_their_mismatch():
    text = terms.quiet(LINES, ["XO1"]).splitlines()
    assert text[1].endswith(f"w=5 l=5 mult={12 * terms.QUIET} m=12")
    assert text[2].endswith("w=4 l=8")
    assert text[3].endswith(f"l=85 mult={terms.QUIET}")
    assert text[4:] == LINES.splitlines()[4:]


def test_a_whole_file_keeps_its_mismatch():
    assert terms.quiet(LINES, None) == LINES


ROOT = terms.Path(__file__).resolve().parents[1]
DESIGN = terms.load(ROOT / "designs/lockin.toml")


def test_every_term_names_files_that_exist(tmp_path):
    for term in terms.terms(DESIGN):
        folder = terms.scratch(ROOT, tmp_path / term.replace(" ", "_"), term, DESIGN)
        assert (folder / "cells/lockin.spice").is_file()


def test_an_unequal_quad_is_found_in_its_two_pair_cells():
    quad = {**DESIGN["mixer"]["quad"], "w": [2.5, 5, 5, 5]}
    table = terms.terms({**DESIGN, "mixer": {**DESIGN["mixer"], "quad": quad}})
    assert table["mixer quad"] == [("cells/pair_pfet_01v8_lvt_w2p5x5_l0p5_f2_abba_d2_rn.spice", []),
                                   ("cells/pair_pfet_01v8_lvt_w5_l0p5_f2_abba_d2_rn.spice", [])]


def test_an_unknown_term_fails(tmp_path):
    with pytest.raises(KitError, match="^--term: no term 'quad'"):
        terms.scratch(tmp_path, tmp_path / "x", "quad", DESIGN)


def write_samples(folder, values):
    for index, value in enumerate(values, 1):
        sample = folder / "spec/offset" / f"tt_temp_-40.0_sample_{index}"
        sample.mkdir(parents=True)
        if value is not None:
            (sample / "post.log").write_text(f"conv_gain = 2.0\noffset_mv = {value}\n")


def test_offsets_and_their_sigma(tmp_path):
    write_samples(tmp_path, [1.0, -1.0, 3.0])
    mean, sigma = terms.summary(terms.offsets(tmp_path))
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(2.0)


@pytest.mark.parametrize("values, message", [
    ([1.0, None], "post.log: no such file"),
    ([1.0, "1.2.3"], "is not a number"),
    ([1.0, "nan"], "is not finite"),
    ([], "no offset samples"),
])
def test_a_missing_or_garbled_sample_fails(tmp_path, values, message):
    write_samples(tmp_path, values)
    with pytest.raises(KitError, match=message):
        terms.offsets(tmp_path)


def test_one_sample_gives_no_sigma():
    with pytest.raises(KitError, match="1 samples give no sigma"):
        terms.summary([1.0])
    assert math.isclose(terms.summary([1.0, 2.0])[1], math.sqrt(0.5))
