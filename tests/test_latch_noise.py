import numpy as np
import pytest

from measure.latch import hold_droop_pct
from measure.noise import crossing_slope, jitter_s, phase_noise_floor_dbc, rms_from_density

PERIOD_IN = 62.5e-12


def latch_trace(droop, periods=24, points=256):
    t = np.linspace(0, periods * PERIOD_IN, periods * points + 1)
    clock = np.sin(2 * np.pi * t / PERIOD_IN)
    # full swing while tracking, sagging linearly by droop over each hold half-cycle
    phase = (t / PERIOD_IN) % 1.0
    sag = np.where(phase < 0.5, 0.0, droop * (phase - 0.5) / 0.5)
    sign = np.where(((t / PERIOD_IN) // 2) % 2 == 0, 1.0, -1.0)
    return t, clock, 0.66 * sign * (1.0 - sag)


@pytest.mark.parametrize("droop", [0.0, 0.05, 0.2])
def test_hold_droop_known(droop):
    t, clock, latch = latch_trace(droop)
    # read 1/16 of a period before the edge, so 7/8 of the hold has passed
    assert hold_droop_pct(t, clock, latch, PERIOD_IN) == pytest.approx(100 * droop * 7 / 8, abs=0.2)


def test_hold_droop_swapped_clock_reads_a_gain():
    t, clock, latch = latch_trace(0.2)
    assert hold_droop_pct(t, -clock, latch, PERIOD_IN) < 0


def test_hold_droop_short_record():
    t, clock, latch = latch_trace(0.1, periods=8)
    with pytest.raises(ValueError):
        hold_droop_pct(t, clock, latch, PERIOD_IN)


def test_rms_of_white_density():
    frequency = np.linspace(0, 1e9, 1001)
    density = np.full_like(frequency, 10e-9)
    assert rms_from_density(frequency, density) == pytest.approx(10e-9 * np.sqrt(1e9))
    assert rms_from_density(frequency, 2 * density) == pytest.approx(2 * 10e-9 * np.sqrt(1e9))


@pytest.mark.parametrize("bad", ["falling", "nan", "short"])
def test_rms_refuses_bad_input(bad):
    frequency = np.linspace(1, 1e9, 11)
    density = np.ones(11)
    if bad == "falling":
        frequency = frequency[::-1]
    elif bad == "nan":
        density[3] = np.nan
    else:
        frequency, density = frequency[:1], density[:1]
    with pytest.raises(ValueError):
        rms_from_density(frequency, density)


def test_jitter_and_floor_known_answer():
    jitter = jitter_s(100e-6, 10e9)
    assert jitter == pytest.approx(10e-15)
    assert jitter_s(100e-6, -10e9) == pytest.approx(10e-15)
    # 2 pi^2 8e9 (10 fs)^2 = 1.579e-17
    assert phase_noise_floor_dbc(jitter, 8e9) == pytest.approx(-168.02, abs=0.01)
    assert phase_noise_floor_dbc(2 * jitter, 8e9) == pytest.approx(-168.02 + 6.02, abs=0.01)
    with pytest.raises(ValueError):
        jitter_s(1e-6, 0.0)


def test_crossing_slope_of_a_sine():
    period = 125e-12
    t = np.linspace(0, 20 * period, 20 * 400 + 1)
    v = 0.3 * np.sin(2 * np.pi * t / period + 0.1)
    expected = 0.3 * 2 * np.pi / period
    assert crossing_slope(t, v, 10, period) == pytest.approx(expected, rel=1e-3)
    assert crossing_slope(t, 2 * v, 10, period) == pytest.approx(2 * expected, rel=1e-3)
    assert crossing_slope(t, -v, 10, period) == pytest.approx(expected, rel=1e-3)


def test_crossing_slope_takes_both_edges():
    period = 100e-12
    t = np.linspace(0, 10 * period, 10 * 1000 + 1)
    phase = (t / period) % 1.0
    # rises at 4 V/period over the first quarter, falls at 4/3 V/period after
    v = np.where(phase < 0.25, 4 * phase - 0.5, 0.5 - (4 / 3) * (phase - 0.25))
    # eight crossings of each slope, so the median falls midway between them
    assert crossing_slope(t, v, 8, period) == pytest.approx((4 + 4 / 3) / 2 / period, rel=1e-3)


@pytest.mark.parametrize("bad", ["short", "flat", "nan"])
def test_crossing_slope_refuses_bad_input(bad):
    period = 125e-12
    t = np.linspace(0, 10 * period, 4001)
    v = np.sin(2 * np.pi * t / period)
    if bad == "short":
        t, v = t[:400], v[:400]
    elif bad == "flat":
        v = np.full_like(t, 0.2)
    else:
        v[100] = np.nan
    with pytest.raises(ValueError):
        crossing_slope(t, v, 8, period)
