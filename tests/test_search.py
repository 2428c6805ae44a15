import pytest

from measure.search import bracket


def decide(values, trip):
    return [v > trip for v in values]


def test_bracket_of_a_clean_search():
    values = [0.0, 32.0, 12.8, 1.28, -5.6, -1.5, 0.96, -0.53]
    middle, half, start = bracket(values, decide(values, 0.31))
    assert start == 0
    assert (middle - half, middle + half) == pytest.approx((0.0, 0.96))
    assert middle == pytest.approx(0.48)


def test_bracket_follows_the_sign_of_the_trip():
    values = [0.0, -32.0, -12.8, -1.28, 5.6, 1.5, -0.96, 0.53]
    middle, _, _ = bracket(values, decide(values, -0.31))
    assert middle == pytest.approx(-0.48)


def test_unequal_values_in_both_orders():
    first = bracket([1.0, 3.0], [False, True])
    second = bracket([3.0, 1.0], [True, False])
    assert first == second == (2.0, 1.0, 0)


def test_an_early_contradiction_is_dropped():
    # step 0 decided above at 0.2 while the input lagged; the later steps put the trip at 0.4 to 0.5
    values = [0.2, 1.0, 0.4, 0.5]
    middle, half, start = bracket(values, [True, True, False, True])
    assert start == 1
    assert (middle, half) == pytest.approx((0.45, 0.05))


def test_no_bracket_fails():
    with pytest.raises(ValueError, match="do not bracket"):
        bracket([1.0, 2.0, 3.0], [True, True, True])


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        bracket([1.0, float("nan")], [True, False])
    with pytest.raises(ValueError):
        bracket([1.0, 2.0], [True])
    with pytest.raises(ValueError):
        bracket([], [])


def test_an_overlap_within_the_allowance_takes_its_middle():
    values = [0.0, 2.0, 0.8, 0.08, 0.5, 0.25, 0.097, 0.19, 0.134, 0.1, 0.081, 0.069]
    decisions = [False, True, True, False, True, True, False, True, True, True, True, True]
    with pytest.raises(ValueError):
        bracket(values, decisions)
    middle, half, start = bracket(values, decisions, overlap=0.05)
    assert start == 0
    assert middle == pytest.approx((0.097 + 0.069) / 2)
    assert half == pytest.approx((0.069 - 0.097) / 2)


def test_an_overlap_beyond_the_allowance_fails():
    with pytest.raises(ValueError, match="do not bracket"):
        bracket([0.2, 0.1], [False, True], overlap=0.05)
