import pytest

from amprect.pattern import PatternError, parse

BAD = {
    "empty": ("", 0, "empty pattern"),
    "empty_row": ("AB//BA", 0, "empty row"),
    "unknown_letter": ("ABXA", 0, "knows only AB"),
    "unequal_rows": ("ABBA/BA", 0, "unequal length"),
    "negative_dummies": ("ABBA", -1, "negative"),
    "fractional_dummies": ("ABBA", 1.5, "whole number"),
    "boolean_dummies": ("ABBA", True, "whole number"),
}


@pytest.mark.parametrize("text, dummies, words", BAD.values(), ids=BAD)
def test_bad_pattern(text, dummies, words):
    with pytest.raises(PatternError, match=words):
        parse(text, "AB", dummies)


def test_two_row_pattern():
    layout = parse("ABBA/BAAB", "AB", 1)

    assert layout.rows == ("ABBA", "BAAB")
    assert layout.letters == ["A", "B"]
    assert layout.count("A") == 4
    assert layout.count("B") == 4
    assert layout.dummies == 1
    assert str(layout) == "ABBA/BAAB"
