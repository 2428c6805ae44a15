import numpy as np
import pytest

from measure.calfit import cubic_fit, dac_currents, step_time_constant

BITS = [3.9, 7.8, 15.6, 31.2, 62.4]
HALF = 1.95
FIXED = 2.5
COMMON = 200.0


def sweep(bits=BITS, half=HALF, fixed=FIXED):
    """Master and slave currents of the DAC's sweep points, from known elements."""
    def point(code, with_half):
        skew = -fixed + (-half if with_half else half)
        skew += sum(b if code >> k & 1 else -b for k, b in enumerate(bits))
        return COMMON + skew / 2, COMMON - skew / 2
    codes = [(0, False)] + [(1 << k, False) for k in range(5)] + [(0, True), (16, False)]
    master, slave = zip(*(point(c, h) for c, h in codes))
    return list(master), list(slave)


def test_dac_elements_come_back():
    found = dac_currents(*sweep())
    assert found["bits"] == pytest.approx(BITS)
    assert found["half"] == pytest.approx(HALF)
    assert found["fixed"] == pytest.approx(FIXED)
    assert found["mid"] == pytest.approx(found["mid_from_bits"])
    assert found["mid"] == pytest.approx(-FIXED + HALF + BITS[4] - sum(BITS[:4]))


def test_dac_one_bit_at_twice_its_weight():
    bits = list(BITS)
    bits[3] *= 2
    found = dac_currents(*sweep(bits=bits))
    assert found["bits"][3] == pytest.approx(62.4)
    assert found["bits"][4] == pytest.approx(62.4)


def test_dac_swapped_references_flip_every_sign():
    master, slave = sweep()
    found = dac_currents(slave, master)
    assert found["bits"] == pytest.approx([-b for b in BITS])
    assert found["half"] == pytest.approx(-HALF)


def test_dac_short_or_garbled_sweep_fails():
    master, slave = sweep()
    with pytest.raises(ValueError):
        dac_currents(master[:7], slave[:7])
    with pytest.raises(ValueError):
        dac_currents(master[:-1] + [float("nan")], slave)


def test_cubic_comes_back():
    skews = [-120.0, -60.0, 0.0, 60.0, 120.0]
    errors = [1.1 + 0.1 * x - 2e-6 * x * x + 1.5e-7 * x ** 3 for x in skews]
    (phi_u, k1, k2, k3), worst = cubic_fit(skews, errors)
    assert (phi_u, k1, k2, k3) == pytest.approx((1.1, 0.1, -2e-6, 1.5e-7), rel=1e-6, abs=1e-9)
    assert worst < 1e-9


def test_cubic_order_of_skews_does_not_matter():
    skews = [0.0, -60.0, -120.0, 60.0, 120.0]
    errors = [0.5 - 0.08 * x for x in skews]
    forward, _ = cubic_fit(skews, errors)
    backward, _ = cubic_fit(skews[::-1], errors[::-1])
    assert forward == pytest.approx(backward, abs=1e-12)
    assert forward[1] == pytest.approx(-0.08)


def test_cubic_needs_five_skews():
    with pytest.raises(ValueError, match="five"):
        cubic_fit([-1.0, 0.0, 1.0, 2.0], [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="five"):
        cubic_fit([-1.0, 0.0, 1.0, 2.0, 2.0], [0.0, 1.0, 2.0, 3.0, 3.0])


def test_time_constant_of_a_step():
    t = np.linspace(0, 60e-9, 6001)
    for tau in (5e-9, 10e-9):
        v = np.where(t > 10e-9, 3.0 * (1 - np.exp(-(t - 10e-9) / tau)), 0.0)
        assert step_time_constant(t, v, 10e-9, 0.0, 3.0) == pytest.approx(tau, rel=1e-3)


def test_time_constant_of_a_falling_step():
    t = np.linspace(0, 60e-9, 6001)
    v = np.where(t > 10e-9, -2.0 * (1 - np.exp(-(t - 10e-9) / 4e-9)), 0.0) + 1.0
    assert step_time_constant(t, v, 10e-9, 1.0, -1.0) == pytest.approx(4e-9, rel=1e-3)


def test_time_constant_without_a_step_fails():
    t = np.linspace(0, 60e-9, 601)
    with pytest.raises(ValueError):
        step_time_constant(t, np.zeros_like(t), 10e-9, 0.0, 1.0)
    with pytest.raises(ValueError):
        step_time_constant(t, np.zeros_like(t), 10e-9, 1.0, 1.0)
