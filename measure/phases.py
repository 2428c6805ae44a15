import numpy as np


def as_trace(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise ValueError("time must be a 1-D array of at least two points")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not run backward")
    arrays = []
    for signal in signals:
        array = np.asarray(signal, dtype=float)
        if array.shape != t.shape:
            raise ValueError(f"signal of shape {array.shape} against time of shape {t.shape}")
        if not np.all(np.isfinite(array)):
            raise ValueError("signal holds a non-finite value")
        arrays.append(array)
    return t, arrays


def crossings(t, v, level=0.0, rising=True):
    t, (v,) = as_trace(t, v)
    return _crossings(t, v - level, rising)


def _crossings(t, s, rising):
    # a sample exactly at the level counts as high, so rising and falling crossings alternate
    high = s >= 0
    if rising:
        k = np.flatnonzero(~high[:-1] & high[1:])
    else:
        k = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = s[k] / (s[k] - s[k + 1])
    return t[k] + fraction * (t[k + 1] - t[k])


def quadrature_error_deg(t, i, ib, q, qb, period, min_periods=2):
    t, (i, ib, q, qb) = as_trace(t, i, ib, q, qb)
    in_phase = i - ib
    quadrature = q - qb

    # keep half a period clear at both ends so every i crossing has its q partner in the record
    first = t[0] + period / 2
    last = t[-1] - period / 2
    i_rise = _crossings(t, in_phase, True)
    i_rise = i_rise[(i_rise >= first) & (i_rise <= last)]
    if len(i_rise) < min_periods + 1:
        raise ValueError(f"{len(i_rise)} rising crossings of I in the window, "
                         f"{min_periods + 1} needed for {min_periods} whole periods")
    start, stop = i_rise[0], i_rise[-1]
    whole = len(i_rise) - 1
    measured = (stop - start) / whole
    if abs(measured - period) > 0.01 * period:
        raise ValueError(f"I repeats every {measured:.6g} s, not every {period:.6g} s")

    i_fall = _crossings(t, in_phase, False)
    i_fall = i_fall[(i_fall >= start) & (i_fall < stop)]
    if len(i_fall) != whole:
        raise ValueError(f"I falls {len(i_fall)} times in {whole} periods")

    rise_delay = _partner_delays(i_rise[:-1], _crossings(t, quadrature, True), measured)
    fall_delay = _partner_delays(i_fall, _crossings(t, quadrature, False), measured)
    delay = (rise_delay.mean() + fall_delay.mean()) / 2
    return _wrap_deg(360.0 * delay / measured) - 90.0


def _partner_delays(edges, partners, period):
    # each edge of I takes the one Q edge of the same sense within half a period of it
    delays = np.empty(len(edges))
    for k, edge in enumerate(edges):
        near = partners[(partners >= edge - period / 2) & (partners < edge + period / 2)]
        if len(near) != 1:
            raise ValueError(f"Q has {len(near)} edges within half a period of the I edge "
                             f"at {edge:.6g} s, 1 expected")
        delays[k] = near[0] - edge
    return delays


def _wrap_deg(angle):
    return -((180.0 - angle) % 360.0 - 180.0)


def time_average(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return trapezoid(values, times) / (stop - start)


def trapezoid(values, times):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def good_periods(t, i, q, ib, qb, period, count=20, min_swing=0.02):
    t, outputs = as_trace(t, i, q, ib, qb)
    guard = period / 8

    # mid levels from the record's tail, then again over the exact window
    tail_start = t[-1] - count * period
    if tail_start < t[0]:
        raise ValueError(f"record of {t[-1] - t[0]:.6g} s is shorter than {count} periods")
    levels = [time_average(t, v, tail_start, t[-1]) for v in outputs]
    rises = _crossings(t, outputs[0] - levels[0], True)
    # an I that has stopped would otherwise date the window back to when it ran
    if len(rises) == 0 or t[-1] - rises[-1] > 1.5 * period:
        return 0
    window_start = rises[-1] - count * period - guard
    window_stop = rises[-1] - guard
    if window_start < t[0]:
        raise ValueError(f"record holds fewer than {count} periods before the last rise of I")

    inside = (t >= window_start) & (t <= window_stop)
    edges = []
    for v in outputs:
        if np.ptp(v[inside]) < min_swing:
            return 0
        level = time_average(t, v, window_start, window_stop)
        edges.append(_crossings(t, v - level, True))

    good = 0
    for k in range(count):
        start = window_start + k * period
        stop = start + period
        times = []
        for rise in edges:
            found = rise[(rise >= start) & (rise < stop)]
            if len(found) != 1:
                break
            times.append(found[0])
        else:
            order = list(np.argsort(times, kind="stable"))
            first = order.index(0)
            if order[first:] + order[:first] == [0, 1, 2, 3]:
                good += 1
    return good


def _windows(t, period, count):
    start = t[-1] - count * period
    if start < t[0] - 1e-9 * period:
        raise ValueError(f"record of {t[-1] - t[0]:.6g} s is shorter than {count} periods")
    return [(t[-1] - (k + 1) * period, t[-1] - k * period) for k in range(count)]


def _span(t, v, start, stop):
    inside = (t > start) & (t < stop)
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"fewer than 4 samples in the period from {start:.6g} s")
    return values.max() - values.min()


def swing_vppd(t, p, n, period, count=20):
    t, (p, n) = as_trace(t, p, n)
    differential = p - n
    return min(_span(t, differential, start, stop) for start, stop in _windows(t, period, count))


def least_swing(t, pairs, period, count=20):
    items = list(pairs.items()) if hasattr(pairs, "items") else [(name, (p, n)) for name, p, n in pairs]
    if not items:
        raise ValueError("no pair given")
    least = None
    for name, (p, n) in items:
        value = swing_vppd(t, p, n, period, count)
        if least is None or value < least[0]:
            least = (value, name)
    return least


class NotSettled(ValueError):
    pass


def settled_quadrature_deg(t, i, ib, q, qb, period, end=None, periods=8, tol_deg=0.05):
    """Quadrature error over the last `periods` output periods before `end`, once settled.

    The window before it is measured too, and a difference above tol_deg raises NotSettled.
    Returns (error in the last window, change from the window before).
    """
    t, (i, ib, q, qb) = as_trace(t, i, ib, q, qb)
    end = t[-1] if end is None else end
    if end > t[-1] + 1e-9 * period or end <= t[0]:
        raise ValueError(f"window end {end:.6g} s outside the record")
    values = []
    for k in (1, 0):
        stop = end - k * periods * period
        start = stop - (periods + 1) * period
        if start < t[0]:
            raise ValueError(f"record from {t[0]:.6g} s holds fewer than {2 * periods} periods before {end:.6g} s")
        keep = (t >= start) & (t <= stop)
        values.append(quadrature_error_deg(t[keep], i[keep], ib[keep], q[keep], qb[keep], period,
                                           min_periods=periods - 1))
    change = values[1] - values[0]
    if abs(change) > tol_deg:
        raise NotSettled(f"quadrature error moved {change:+.3f} deg between the last two windows "
                         f"of {periods} periods before {end:.6g} s (at most {tol_deg} allowed)")
    return values[1], change
