from pathlib import Path

import pytest

from jacketcells.studies import settled
from jacketcells.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
RUN = """* run at ss, 1.8 V, -40 C
.option seed=35
.include cells.spice
Lock-in output offset
.param periods=16 average=8
.control
echo reading
.endc
.param vdd=1.8
.end
"""


def test_the_settled_lines_go_before_the_last_end():
    text = settled.deck(RUN, (ROOT / settled.BENCH).read_text())
    lines = text.splitlines()
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert lines[:9] == RUN.splitlines()[:9]
    assert ".param settle=2000" in lines
    assert "tran 2n $duration" in lines
    assert not any("lockin_reading.inc" in line or "lockin_stimulus.inc" in line for line in lines)


def test_a_deck_without_end_fails():
    with pytest.raises(KitError, match="no .end"):
        settled.deck(RUN.replace(".end\n", ""), (ROOT / settled.BENCH).read_text())


def test_a_bench_without_its_length_fails():
    bench = (ROOT / settled.BENCH).read_text().replace(".param settle=2000\n", "")
    with pytest.raises(KitError, match="no .param settle line"):
        settled.deck(RUN, bench)


def test_a_missing_sample_fails(tmp_path, capsys):
    assert settled.main([str(tmp_path / "spec/offset/ss_temp_-40.0_sample_35"), "--out", str(tmp_path / "out")]) == 1
    assert "no such file" in capsys.readouterr().err
