import numpy as np
import pytest

from measure.wake import wake_time
from synthetic import PERIOD, time_axis

RELEASE = 5e-9
START = 6e-9
FIRST_RISE = START + PERIOD / 4


def waking(t, amplitude, lag_deg, common=None):
    """Outputs sit at VCC until START, then run with the given amplitude and Q lag (arrays over t)."""
    theta = 2 * np.pi * (t - START) / PERIOD - np.pi / 2
    amplitude = np.where(t < START, 0.0, amplitude)
    lag = np.radians(lag_deg)
    if common is None:
        common = np.where(t < START, 2.5, 2.3 + 0.2 * np.exp(-(t - START) / 0.3e-9))
    i = common + amplitude * np.sin(theta)
    ib = common - amplitude * np.sin(theta)
    q = common + amplitude * np.sin(theta - lag)
    qb = common - amplitude * np.sin(theta - lag)
    return i, ib, q, qb


def record():
    return time_axis(periods=100, per_period=200)


def test_valid_once_the_swing_is_reached():
    t = record()
    valid = FIRST_RISE + 10 * PERIOD
    i, ib, q, qb = waking(t, np.where(t < valid, 0.08, 0.15), 90.0)
    assert wake_time(t, i, ib, q, qb, RELEASE, PERIOD) == pytest.approx(valid - RELEASE, abs=1e-12)
    assert wake_time(t, i, ib, q, qb, RELEASE, PERIOD, min_vppd=0.3) == \
        pytest.approx(FIRST_RISE - RELEASE, abs=1e-12)


def test_valid_once_the_phase_settles():
    t = record()
    step = FIRST_RISE + 10.5 * PERIOD
    i, ib, q, qb = waking(t, 0.15, np.where(t < step, 95.0, 90.0))
    settled = FIRST_RISE + 11 * PERIOD
    assert wake_time(t, i, ib, q, qb, RELEASE, PERIOD) == pytest.approx(settled - RELEASE, abs=1e-12)
    assert wake_time(t, i, ib, q, qb, RELEASE, PERIOD, tol_deg=6.0) == \
        pytest.approx(FIRST_RISE - RELEASE, abs=1e-12)


def test_a_late_disturbance_moves_the_wake_time():
    t = record()
    dip = (t > FIRST_RISE + 40 * PERIOD) & (t < FIRST_RISE + 41 * PERIOD)
    i, ib, q, qb = waking(t, np.where(dip, 0.1, 0.15), 90.0)
    assert wake_time(t, i, ib, q, qb, RELEASE, PERIOD) == \
        pytest.approx(FIRST_RISE + 41 * PERIOD - RELEASE, abs=1e-12)


def test_never_valid_swing():
    t = record()
    i, ib, q, qb = waking(t, 0.08, 90.0)
    with pytest.raises(ValueError):
        wake_time(t, i, ib, q, qb, RELEASE, PERIOD)


def test_swapped_phases_are_never_valid():
    t = record()
    i, ib, q, qb = waking(t, 0.15, 90.0)
    with pytest.raises(ValueError):
        wake_time(t, q, qb, i, ib, RELEASE, PERIOD)


def test_slow_drift_gives_a_late_wake_time():
    t = record()
    i, ib, q, qb = waking(t, 0.15, 90.0 + 10.0 * (t - START) / (t[-1] - START))
    assert wake_time(t, i, ib, q, qb, RELEASE, PERIOD) > t[-1] - 16 * PERIOD - RELEASE


def test_phase_still_moving_at_the_end():
    t = record()
    i, ib, q, qb = waking(t, 0.15, 90.0 + 40.0 * (t - START) / (t[-1] - START))
    with pytest.raises(ValueError):
        wake_time(t, i, ib, q, qb, RELEASE, PERIOD)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_wrong_period_is_refused(factor):
    t = record()
    i, ib, q, qb = waking(t, 0.15, 90.0)
    with pytest.raises(ValueError):
        wake_time(t, i, ib, q, qb, RELEASE, factor * PERIOD)


def test_outputs_that_never_start():
    t = record()
    flat = np.full_like(t, 2.5)
    with pytest.raises(ValueError):
        wake_time(t, flat, flat, flat, flat, RELEASE, PERIOD)


def test_outputs_that_stop_again():
    t = record()
    i, ib, q, qb = waking(t, np.where(t < t[-1] - 20 * PERIOD, 0.15, 0.0), 90.0)
    with pytest.raises(ValueError, match="stops toggling"):
        wake_time(t, i, ib, q, qb, RELEASE, PERIOD)
