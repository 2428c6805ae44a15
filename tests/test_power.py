from pathlib import Path

import numpy as np
import pytest

from measure.power import mean_power
from measure.raw import read
from synthetic import time_axis


def test_constant_supply():
    t = time_axis(periods=4)
    current = np.full_like(t, -10e-3)
    assert mean_power(t, [(2.5, current)], t[0], t[-1]) == pytest.approx(25e-3)
    assert mean_power(t, [(np.full_like(t, 2.5), current)], t[0], t[-1]) == pytest.approx(25e-3)


def test_two_rails_add():
    t = time_axis(periods=4)
    supplies = [(2.5, np.full_like(t, -32e-3)), (1.2, np.full_like(t, -0.4e-3))]
    assert mean_power(t, supplies, t[0], t[-1]) == pytest.approx(80.48e-3)


def test_a_rail_that_takes_power_counts_negative():
    t = time_axis(periods=4)
    assert mean_power(t, [(1.0, np.full_like(t, 2e-3))], t[0], t[-1]) == pytest.approx(-2e-3)


def test_ripple_over_whole_periods_averages_out():
    t = time_axis(periods=40)
    period = 125e-12
    current = -10e-3 * (1 + 0.5 * np.sin(2 * np.pi * t / period))
    assert mean_power(t, [(2.5, current)], 10 * period, 30 * period) == \
        pytest.approx(25e-3, rel=1e-4)


def test_window_edges_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 0.0, -2.0, -2.0])
    # the integrand rises from 0 to 2 W between 1 s and 2 s
    assert mean_power(t, [(1.0, current)], 1.5, 2.5) == pytest.approx((0.5 * 1.5 + 0.5 * 2.0) / 1.0)
    assert mean_power(t, [(1.0, current)], 0.0, 1.0) == pytest.approx(0.0)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 4.0), (2.0, 1.0), (1.0, 1.0)])
def test_bad_windows(start, stop):
    t = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        mean_power(t, [(1.0, np.ones(4))], start, stop)


def test_mismatched_current():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        mean_power(t, [(1.0, np.ones(3))], 0.0, 3.0)


def test_source_current_from_an_ngspice_run():
    # 1 V across 1 kohm: ngspice reports the source current as -1 mA
    raw = read(Path(__file__).parent / "cases" / "rc_tran.raw")
    assert mean_power(raw.time, [(1.0, raw.vector("i(vcc)"))], 0.0, 2e-9) == pytest.approx(1e-3)
