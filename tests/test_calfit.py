import numpy as np
import pytest

from measure.calfit import cubic_fit, dac_currents, line_fit, step_time_constant, trip_deg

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


def test_line_comes_back_either_sign():
    errors = [-12.0, -6.0, 0.5, 6.0, 12.0]
    for gain, zero in ((39.2, -0.23), (-20.5, 6.6)):
        (found_gain, found_zero), worst = line_fit(errors, [gain * (e - zero) for e in errors])
        assert (found_gain, found_zero) == pytest.approx((gain, zero))
        assert worst < 1e-9


def test_line_in_either_order_and_its_residual():
    errors = [-6.0, 0.0, 6.0]
    values = [-200.0, 10.0, 230.0]
    forward = line_fit(errors, values)
    backward = line_fit(errors[::-1], values[::-1])
    assert forward[0] == pytest.approx(backward[0])
    assert forward[1] == pytest.approx(backward[1])
    assert forward[1] == pytest.approx(abs(10.0 - (-200.0 + 10.0 + 230.0) / 3))


def test_line_flat_short_or_garbled_fails():
    with pytest.raises(ValueError):
        line_fit([-6.0, 0.0, 6.0], [5.0, 5.0, 5.0])
    with pytest.raises(ValueError):
        line_fit([-6.0, 6.0], [-1.0, 1.0])
    with pytest.raises(ValueError):
        line_fit([-6.0, 0.0, 6.0], [-1.0, float("nan"), 1.0])


def test_trip_of_balanced_cells_is_their_mean_zero():
    model = {"gain_a": 9.5, "gain_b": 9.5, "skew_a": 7.0, "skew_b": 6.0,
             "vos_a": 0.0, "vos_b": 0.0, "vos_cmp": 0.0}
    # cell a crosses at -7, cell b at +6: the sum at -0.5
    assert trip_deg(model) == pytest.approx(-0.5)


def test_trip_moves_against_the_comparator_offset_and_toward_the_stronger_cell():
    model = {"gain_a": 10.0, "gain_b": 10.0, "skew_a": 0.0, "skew_b": 0.0,
             "vos_a": 0.0, "vos_b": 0.0, "vos_cmp": 4.0}
    assert trip_deg(model) == pytest.approx(-0.2)
    model.update(vos_cmp=0.0, skew_a=7.0, skew_b=7.0, gain_a=12.0, gain_b=8.0)
    assert trip_deg(model) == pytest.approx(-1.4)
    model.update(gain_a=8.0, gain_b=12.0)
    assert trip_deg(model) == pytest.approx(1.4)


def test_trip_of_cancelling_cells_fails():
    with pytest.raises(ValueError):
        trip_deg({"gain_a": 5.0, "gain_b": -5.0, "skew_a": 0.0, "skew_b": 0.0,
                  "vos_a": 0.0, "vos_b": 0.0, "vos_cmp": 0.0})
