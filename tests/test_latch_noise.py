import numpy as np
import pytest

from measure.latch import hold_droop_pct
from measure.noise import jitter_s, phase_noise_floor_dbc, rms_from_density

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
