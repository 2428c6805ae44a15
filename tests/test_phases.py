from pathlib import Path

import numpy as np
import pytest

from measure.phases import (NotSettled, crossings, good_periods, least_swing, quadrature_error_deg,
                            settled_quadrature_deg, swing_vppd)
from measure.raw import read
from synthetic import PERIOD, four_phase, time_axis


def test_crossings_interpolate_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, 3.0, 1.0, -1.0])
    assert crossings(t, v) == pytest.approx([0.5])
    assert crossings(t, v, rising=False) == pytest.approx([3.5])
    assert crossings(t, v, level=2.0) == pytest.approx([1.5])
    assert crossings(t, v, level=2.0, rising=False) == pytest.approx([2.5])


def test_crossings_alternate_when_a_sample_sits_on_the_level():
    t = np.arange(6.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0, 0.0])
    assert crossings(t, v) == pytest.approx([1.0, 5.0])
    assert crossings(t, v, rising=False) == pytest.approx([3.0])


def test_crossings_reject_mismatched_lengths():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0])


@pytest.mark.parametrize("shape", ["sine", "limited"])
@pytest.mark.parametrize("skew", [3.0, -3.0, 0.0, 0.4, -7.5])
def test_known_skew(shape, skew):
    t = time_axis()
    error = quadrature_error_deg(t, *four_phase(t, skew, shape=shape), PERIOD)
    assert error == pytest.approx(skew, abs=0.05)


def test_duty_cycle_error_cancels():
    t = time_axis()
    i, ib, q, qb = four_phase(t, 3.0, i_offset=0.06)
    assert quadrature_error_deg(t, i, ib, q, qb, PERIOD) == pytest.approx(3.0, abs=0.05)


def test_swapped_i_and_q_flip_the_sign():
    t = time_axis()
    i, ib, q, qb = four_phase(t, 3.0)
    straight = quadrature_error_deg(t, i, ib, q, qb, PERIOD)
    swapped = quadrature_error_deg(t, q, qb, i, ib, PERIOD)
    assert straight + 90 == pytest.approx(93.0, abs=0.05)
    assert swapped + 90 == pytest.approx(-93.0, abs=0.05)
    assert good_periods(t, i, q, ib, qb, PERIOD) == 20
    assert good_periods(t, q, i, qb, ib, PERIOD) == 0


def test_twice_the_skew_is_told_apart():
    t = time_axis()
    error = quadrature_error_deg(t, *four_phase(t, 6.0), PERIOD)
    assert error == pytest.approx(6.0, abs=0.05)
    assert abs(error - 3.0) > 1.0


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_wrong_period_is_refused(factor):
    t = time_axis()
    with pytest.raises(ValueError):
        quadrature_error_deg(t, *four_phase(t, 3.0), factor * PERIOD)


def test_too_few_crossings():
    t = time_axis(periods=2)
    with pytest.raises(ValueError):
        quadrature_error_deg(t, *four_phase(t, 3.0), PERIOD)


def test_flat_q_is_refused():
    t = time_axis()
    i, ib, q, qb = four_phase(t, 3.0)
    with pytest.raises(ValueError):
        quadrature_error_deg(t, i, ib, np.full_like(t, 2.3), np.full_like(t, 2.3), PERIOD)


@pytest.mark.parametrize("skew", [3.0, -3.0])
def test_good_periods_in_order(skew):
    t = time_axis()
    i, ib, q, qb = four_phase(t, skew, shape="limited")
    assert good_periods(t, i, q, ib, qb, PERIOD) == 20
    assert good_periods(t, i, q, ib, qb, PERIOD, count=5) == 5


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_good_periods_with_a_wrong_period(factor):
    t = time_axis()
    i, ib, q, qb = four_phase(t)
    assert good_periods(t, i, q, ib, qb, factor * PERIOD, count=10) == 0


def test_good_periods_with_q_and_qb_exchanged():
    t = time_axis()
    i, ib, q, qb = four_phase(t)
    assert good_periods(t, i, qb, ib, q, PERIOD) == 0


@pytest.mark.parametrize("ripple", [0.0, 1e-6])
def test_good_periods_with_one_output_stuck(ripple):
    t = time_axis()
    i, ib, q, qb = four_phase(t)
    stuck = 2.3 + ripple * np.sin(2 * np.pi * t / (0.37 * PERIOD))
    assert good_periods(t, i, q, ib, stuck, PERIOD) == 0


def test_good_periods_with_one_output_at_twice_the_rate():
    t = time_axis()
    i, ib, q, qb = four_phase(t)
    fast = 2.3 + 0.2 * np.sin(4 * np.pi * t / PERIOD)
    assert good_periods(t, i, q, fast, qb, PERIOD) == 0


def test_good_periods_with_one_output_at_half_the_rate():
    t = time_axis()
    i, ib, q, qb = four_phase(t)
    slow = 2.3 + 0.2 * np.sin(np.pi * t / PERIOD - 0.75 * np.pi)
    assert good_periods(t, i, q, ib, slow, PERIOD) == 10


def test_good_periods_when_every_output_stops_early():
    t = time_axis()
    i, ib, q, qb = four_phase(t)
    stop = t > 27.1 * PERIOD
    i, ib, q, qb = (np.where(stop, v[np.argmax(stop)], v) for v in (i, ib, q, qb))
    assert good_periods(t, i, q, ib, qb, PERIOD) == 0


def test_good_periods_with_a_glitch():
    t = time_axis()
    i, ib, q, qb = four_phase(t, shape="limited")
    glitch = (t > 26.8 * PERIOD) & (t < 26.85 * PERIOD)
    q = np.where(glitch, 2.5, q)
    assert good_periods(t, i, q, ib, qb, PERIOD) == 19


def test_good_periods_with_a_short_record():
    t = time_axis(periods=10)
    with pytest.raises(ValueError):
        good_periods(t, *np.array(four_phase(t))[[0, 2, 1, 3]], PERIOD)


def test_swing_of_a_known_amplitude():
    t = time_axis()
    i, ib, q, qb = four_phase(t, amplitude=0.3)
    assert swing_vppd(t, i, ib, PERIOD) == pytest.approx(1.2, rel=1e-3)
    i, ib, q, qb = four_phase(t, amplitude=0.3, shape="limited")
    assert swing_vppd(t, i, ib, PERIOD) == pytest.approx(1.2, rel=1e-6)


def test_swing_takes_the_smallest_period():
    t = time_axis()
    i, ib, q, qb = four_phase(t, amplitude=0.3)
    dip = (t > 20 * PERIOD) & (t < 21 * PERIOD)
    gain = np.where(dip, 0.8, 1.0)
    assert swing_vppd(t, 2.3 + gain * (i - 2.3), 2.3 + gain * (ib - 2.3), PERIOD) == \
        pytest.approx(0.96, rel=1e-3)
    early = (t > 5 * PERIOD) & (t < 6 * PERIOD)
    gain = np.where(early, 0.8, 1.0)
    assert swing_vppd(t, 2.3 + gain * (i - 2.3), 2.3 + gain * (ib - 2.3), PERIOD) == \
        pytest.approx(1.2, rel=1e-3)


def test_swing_with_a_short_record():
    t = time_axis(periods=10)
    i, ib, q, qb = four_phase(t)
    with pytest.raises(ValueError):
        swing_vppd(t, i, ib, PERIOD)


@pytest.mark.parametrize("weak", ["i", "q"])
def test_least_swing_names_the_weaker_pair(weak):
    t = time_axis()
    strong = four_phase(t, amplitude=0.3)
    faint = four_phase(t, amplitude=0.2)
    i, ib = (faint if weak == "i" else strong)[:2]
    q, qb = (faint if weak == "q" else strong)[2:]
    value, name = least_swing(t, {"i": (i, ib), "q": (q, qb)}, PERIOD)
    assert name == weak
    assert value == pytest.approx(0.8, rel=1e-3)
    value, name = least_swing(t, [("q", q, qb), ("i", i, ib)], PERIOD)
    assert name == weak


def test_phases_from_an_ngspice_run():
    raw = read(Path(__file__).parent / "cases" / "quad.raw")
    t = raw.time
    i, ib, q, qb = (raw.vector(name) for name in ("i", "ib", "q", "qb"))
    assert quadrature_error_deg(t, i, ib, q, qb, PERIOD) == pytest.approx(3.0, abs=0.05)
    assert quadrature_error_deg(t, q, qb, i, ib, PERIOD) == pytest.approx(-183.0, abs=0.05)
    assert good_periods(t, i, q, ib, qb, PERIOD, count=8) == 8
    assert good_periods(t, q, i, qb, ib, PERIOD, count=8) == 0
    assert swing_vppd(t, i, ib, PERIOD, count=8) == pytest.approx(0.8, rel=5e-3)


def drifting(t, start_deg, final_deg, tau):
    # quadrature that settles exponentially, as after a power-up or a code step
    skew = final_deg + (start_deg - final_deg) * np.exp(-t / tau)
    theta = 2 * np.pi * t / PERIOD
    lag = np.radians(90.0 + skew)
    return np.sin(theta), -np.sin(theta), np.sin(theta - lag), -np.sin(theta - lag)


@pytest.mark.parametrize("final", [2.5, -2.5])
def test_settled_record_gives_its_skew(final):
    t = time_axis(periods=40)
    error, change = settled_quadrature_deg(t, *drifting(t, -8.0, final, 0.3e-9), PERIOD)
    assert error == pytest.approx(final, abs=0.02)
    assert abs(change) < 0.05


@pytest.mark.parametrize("start", [-8.0, 8.0])
def test_record_still_moving_fails(start):
    t = time_axis(periods=40)
    with pytest.raises(NotSettled):
        settled_quadrature_deg(t, *drifting(t, start, 0.0, 1.5e-9), PERIOD)


def test_settle_check_tells_a_slow_drift_of_twice_the_tolerance():
    t = time_axis(periods=40)
    # a linear drift of 0.1 deg over 8 periods
    slope = 0.1 / (8 * PERIOD)
    theta = 2 * np.pi * t / PERIOD
    lag = np.radians(90.0 + slope * t)
    signals = np.sin(theta), -np.sin(theta), np.sin(theta - lag), -np.sin(theta - lag)
    with pytest.raises(NotSettled):
        settled_quadrature_deg(t, *signals, PERIOD)
    error, change = settled_quadrature_deg(t, *signals, PERIOD, tol_deg=0.2)
    assert change == pytest.approx(0.1, abs=0.01)


def test_settle_window_ends_where_asked():
    t = time_axis(periods=60)
    half = t[-1] / 2
    skew = np.where(t < half, 4.0, -4.0)
    theta = 2 * np.pi * t / PERIOD
    lag = np.radians(90.0 + skew)
    signals = np.sin(theta), -np.sin(theta), np.sin(theta - lag), -np.sin(theta - lag)
    first, _ = settled_quadrature_deg(t, *signals, PERIOD, end=half - PERIOD)
    last, _ = settled_quadrature_deg(t, *signals, PERIOD)
    assert first == pytest.approx(4.0, abs=0.05)
    assert last == pytest.approx(-4.0, abs=0.05)


def test_settle_check_needs_two_windows():
    t = time_axis(periods=12)
    with pytest.raises(ValueError):
        settled_quadrature_deg(t, *four_phase(t, 1.0), PERIOD)
