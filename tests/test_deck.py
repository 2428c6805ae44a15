import pytest

from measure.deck import parameter, spice_number


@pytest.mark.parametrize("text, value", [("5n", 5e-9), ("25meg", 25e6), ("16e9", 16e9), ("1.5e-9", 1.5e-9),
                                         ("2.625", 2.625), ("10k", 1e4), ("3m", 3e-3), ("100fF", 1e-13)])
def test_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n5", "1..2", "{fin}"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_last_definition_wins():
    deck = "title\n.param fin=16e9 code=16\n.param vdd=2.5\nr1 a 0 1k\n.param fin=2e9\n"
    assert parameter(deck, "fin") == 2e9
    assert parameter(deck, "vdd") == 2.5
    assert parameter(deck, "code") == 16


def test_names_do_not_run_together():
    deck = "title\n.param vddl=1.2 t_pd=1u\n.param vdd=2.5\n"
    assert parameter(deck, "vdd") == 2.5
    assert parameter(deck, "vddl") == 1.2
    assert parameter(deck, "t_pd") == 1e-6


def test_missing_parameter_fails():
    with pytest.raises(ValueError):
        parameter("title\n.param vdd=2.5\n", "fin")
