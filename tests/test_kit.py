import pytest

from jacketcells import kit
from jacketcells.kit import KitError


def test_short_and_full_device_names_agree():
    assert kit.device("nfet_01v8").model == "sky130_fd_pr__nfet_01v8"
    assert kit.device("sky130_fd_pr__pfet_01v8_lvt").name == "pfet_01v8_lvt"


def test_unknown_device_is_refused():
    with pytest.raises(KitError, match="^--dev: unknown device nfet_99v9"):
        kit.device("nfet_99v9")


def test_other_kit_is_refused():
    with pytest.raises(KitError, match="^--kit: nokit is not available"):
        kit.check_kit("nokit")


def test_lengths_must_sit_on_the_grid():
    assert kit.nm(0.5, "--l") == 500
    assert kit.nm(0.155, "--l") == 155
    with pytest.raises(KitError, match="^--l: 0.1525 um is off"):
        kit.nm(0.1525, "--l")


def test_kit_minimums():
    assert (kit.device("nfet_01v8").wmin, kit.device("nfet_01v8").lmin) == (0.42, 0.15)
    assert kit.device("pfet_01v8_lvt").lmin == 0.35
