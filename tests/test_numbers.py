import pytest

from interlockcells.numbers import finite


def test_reads_a_number():
    assert finite(" 1.5e-3 ") == pytest.approx(0.0015)


@pytest.mark.parametrize("text, message", [
    ("0.71O7", "'0.71O7' is not a number"),
    ("", "'' is not a number"),
    ("nan", "'nan' is not a finite number"),
    ("-inf", "'-inf' is not a finite number"),
])
def test_refuses(text, message):
    with pytest.raises(ValueError, match=message):
        finite(text)
