import statistics

import pytest

from jacketcells.kit import KitError
from jacketcells.studies import spread


def write(folder, values, bench="offset", figure="offset_mv"):
    """Sample folders of a run, one post.log each, from {point: [values]}."""
    for point, numbers in values.items():
        for seed, value in enumerate(numbers, start=1):
            sample = folder / "spec" / bench / f"{point}_sample_{seed}"
            sample.mkdir(parents=True)
            (sample / "post.log").write_text(f"{figure} = {value}\n")
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_each_point_gets_its_own_mean_and_sigma_in_either_order(tmp_path, order):
    cold, hot = [0.1, -0.3, 0.5][::order], [1.0, 2.0, 4.0, 8.0][::order]
    found = spread.points(write(tmp_path, {"tt_temp_-40": cold, "ff_temp_85": hot}))
    print(f"points: {found}")
    assert list(found) == ["ff_temp_85", "tt_temp_-40"]
    assert found["tt_temp_-40"] == pytest.approx((3, statistics.fmean(cold), statistics.stdev(cold)))
    assert found["ff_temp_85"] == pytest.approx((4, 3.75, statistics.stdev(hot)))


def test_a_sample_without_its_figure_is_refused(tmp_path):
    folder = write(tmp_path, {"tt_temp_-40": [0.1, 0.2, 0.3]})
    (folder / "spec/offset/tt_temp_-40_sample_2/post.log").unlink()
    with pytest.raises(KitError, match="sample_2/post.log: no such file"):
        spread.points(folder)


@pytest.mark.parametrize("text, message", [("offset_mv = nan\n", "not finite"), ("offset_mv = 0.1x\n", "not a number"),
                                           ("gain = 1\n", "no offset_mv line")])
def test_a_garbled_figure_is_refused(tmp_path, text, message):
    folder = write(tmp_path, {"ss_temp_85": [0.1, 0.2]})
    (folder / "spec/offset/ss_temp_85_sample_1/post.log").write_text(text)
    with pytest.raises(KitError, match=message):
        spread.points(folder)


def test_a_run_without_samples_or_with_one_sample_a_point_is_refused(tmp_path):
    with pytest.raises(KitError, match="no offset samples"):
        spread.points(tmp_path)
    with pytest.raises(KitError, match="1 samples give no sigma"):
        spread.points(write(tmp_path, {"tt_temp_85": [0.4]}))


def test_the_command_fails_on_a_missing_run(tmp_path, capsys):
    assert spread.main([str(tmp_path / "missing")]) == 1
    assert "no offset samples" in capsys.readouterr().err
