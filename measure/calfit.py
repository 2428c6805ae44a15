import math

import numpy as np


def dac_currents(master, slave):
    """Each bit's current, the half cell and the fixed part of the trim DAC in the model's terms,
    dI = I_master - I_slave, from a sweep whose point 0 is code 0, points 1 to 5 set bit 0 to bit 4
    alone, point 6 sets half alone and point 7 is mid code. A bit set moves its current from the
    slave to the master, so it moves dI by twice the current."""
    master = np.asarray(master, dtype=float)
    slave = np.asarray(slave, dtype=float)
    if master.shape != slave.shape or master.ndim != 1 or len(master) < 8:
        raise ValueError(f"a sweep of {master.shape} and {slave.shape} points, not two of 8 or more")
    if not (np.all(np.isfinite(master)) and np.all(np.isfinite(slave))):
        raise ValueError("a current of the sweep is not finite")
    skew = master - slave
    bits = [(skew[k + 1] - skew[0]) / 2 for k in range(5)]
    half = (skew[0] - skew[6]) / 2
    fixed = -skew[0] + half - sum(bits)
    return {"bits": bits, "half": half, "fixed": fixed, "mid": skew[7],
            "mid_from_bits": -fixed + half + bits[4] - sum(bits[:4])}


def _polyfit(x, y, degree, what):
    """Least-squares polynomial of y on x over degree + 2 or more distinct x, highest power first,
    and the largest residual; `what` names x and y for the messages."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError(f"{x.shape} {what[0]} against {y.shape} {what[1]}")
    if len(np.unique(x)) < degree + 2:
        needs = {3: "three", 5: "five"}.get(degree + 2, str(degree + 2))
        raise ValueError(f"{len(np.unique(x))} distinct {what[0]}, the fit needs {needs}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"one of the {what[0]} or {what[1]} is not finite")
    coefficients = np.polyfit(x, y, degree)
    return coefficients, float(np.max(np.abs(y - np.polyval(coefficients, x))))


def cubic_fit(currents, errors):
    """(phi_u, k1, k2, k3) of error = phi_u + k1 dI + k2 dI^2 + k3 dI^3, least squares over five or
    more distinct skews, and the largest residual."""
    (k3, k2, k1, phi_u), worst = _polyfit(currents, errors, 3, ("skews", "errors"))
    return (phi_u, k1, k2, k3), worst


def line_fit(errors, values):
    """(gain, zero) of value = gain (error - zero), least squares over three or more distinct
    errors, and the largest residual."""
    (gain, offset), worst = _polyfit(errors, values, 1, ("errors", "values"))
    if gain == 0:
        raise ValueError("the values do not move with the error")
    return (float(gain), float(-offset / gain)), worst


def trip_deg(model):
    """The quadrature error at which the model's comparator input, gain_a (err + skew_a) + vos_a
    + gain_b (err - skew_b) + vos_b + vos_cmp, crosses zero."""
    total = model["gain_a"] + model["gain_b"]
    if total == 0:
        raise ValueError("the detector's cells cancel")
    return -(model["gain_a"] * model["skew_a"] - model["gain_b"] * model["skew_b"]
             + model["vos_a"] + model["vos_b"] + model["vos_cmp"]) / total


def step_time_constant(t, v, start, before, after):
    """Time from `start` until v has covered 1 - 1/e of its step from `before` to `after`."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or len(t) < 2:
        raise ValueError(f"{t.shape} times against {v.shape} values")
    if after == before:
        raise ValueError("the step has no height")
    level = before + (1 - math.exp(-1)) * (after - before)
    past = np.flatnonzero(((v - level) * np.sign(after - before) >= 0) & (t > start))
    if not len(past) or past[0] == 0:
        raise ValueError("the record never covers 1 - 1/e of the step after its start")
    k = past[0]
    crossing = t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1])
    return crossing - start
