import pytest

from jacketcells.kit import KitError
from jacketcells.patterns import row


def test_abba_repeats_over_the_fingers():
    assert row("ABBA", 8) == "ABBA" * 4
    assert row("abab", 2) == "ABAB"
    assert row("AB", 3) == "ABABAB"


@pytest.mark.parametrize("fingers", [2, 4, 8])
def test_every_row_is_balanced(fingers):
    text = row("ABBA", fingers)
    assert text.count("A") == text.count("B") == fingers


def test_pattern_must_divide_the_fingers():
    with pytest.raises(KitError, match="^--pattern: ABBA needs a finger count that is a multiple of 2, not 3"):
        row("ABBA", 3)


@pytest.mark.parametrize("pattern", ["ABC", "AAB", "", "A-B"])
def test_unknown_or_unbalanced_patterns_are_refused(pattern):
    with pytest.raises(KitError, match="^--pattern"):
        row(pattern, 4)


def test_zero_fingers_is_refused():
    with pytest.raises(KitError, match="^--fingers"):
        row("ABBA", 0)
