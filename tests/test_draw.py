import pytest

import jacketcells
from jacketcells.studies import draw


def test_same_seed_draws_the_same_cells():
    assert draw.draw(3) == draw.draw(3)
    assert draw.draw(3) != draw.draw(4)


def test_drawn_mirrors_build():
    for kind, arguments in draw.draw():
        if kind == "mirror":
            cell = jacketcells.mirror(**arguments)
            assert f"_s{arguments['series']}_" in cell.name


def _report(**checks):
    return {"checks": {name: {"items": [{"name": cell, "status": status} for cell, status in items.items()]}
                       for name, items in checks.items()}}


def test_score_takes_each_cell_from_both_checks():
    report = _report(drc={"a": "pass", "b": "fail"}, lvs={"a": "pass", "b": "pass"})
    assert draw.score(report) == {"a": {"drc": "pass", "lvs": "pass"}, "b": {"drc": "fail", "lvs": "pass"}}


@pytest.mark.parametrize("report", [_report(drc={"a": "pass"}), _report(lvs={"a": "pass"}), {}])
def test_score_fails_on_a_missing_check(report):
    with pytest.raises(ValueError, match="has no"):
        draw.score(report)


def test_score_fails_on_a_garbled_item():
    with pytest.raises(KeyError):
        draw.score({"checks": {"drc": {"items": [{"cell": "a"}]}, "lvs": {"items": []}}})


def test_drawn_pairs_build_with_two_widths():
    for kind, arguments in draw.draw():
        if kind == "pair":
            cell = jacketcells.pair(**arguments)
            assert "x" in cell.name.split("_w")[1].split("_")[0]


def test_judge_fails_without_signoff(tmp_path, monkeypatch):
    report = tmp_path / "report.json"
    report.write_text('{"checks": {"drc": {"items": []}, "lvs": {"items": []}}}')
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ValueError, match="signoff is not installed"):
        draw.judge(tmp_path / "draw.toml", report)
    assert not report.exists()


def test_judge_fails_on_a_garbled_report(tmp_path, monkeypatch):
    fake = tmp_path / "signoff"
    fake.write_text(f"#!/bin/sh\necho '{{not json' > {tmp_path / 'report.json'}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ValueError, match="no usable report"):
        draw.judge(tmp_path / "draw.toml", tmp_path / "report.json")
