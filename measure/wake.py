import numpy as np

from .phases import _crossings, as_trace

SETTLED_PERIODS = 8


def period_phases(t, i, ib, q, qb, t_release, period, min_vppd=0.4):
    """Start, validity (order, rate and swing) and I-to-Q phase in degrees of every
    whole output period after t_release."""
    t, (i, ib, q, qb) = as_trace(t, i, ib, q, qb)
    in_phase = i - ib
    quadrature = q - qb

    i_rise = _crossings(t, in_phase, True)
    i_rise = i_rise[i_rise >= t_release]
    i_fall = _crossings(t, in_phase, False)
    q_rise = _crossings(t, quadrature, True)
    q_fall = _crossings(t, quadrature, False)

    if len(i_rise) and t[-1] - i_rise[-1] > 1.5 * period:
        raise ValueError(f"I stops toggling at {i_rise[-1]:.6g} s, before the record ends")

    starts = i_rise[:-1]
    running = np.zeros(len(starts), dtype=bool)
    phase = np.full(len(starts), np.nan)
    for k, (start, stop) in enumerate(zip(i_rise[:-1], i_rise[1:])):
        # a period too far from nominal means a wrong division ratio
        if abs(stop - start - period) > 0.1 * period:
            continue
        edges = []
        for crossing in (q_rise, i_fall, q_fall):
            found = crossing[(crossing >= start) & (crossing < stop)]
            if len(found) != 1:
                break
            edges.append(found[0])
        else:
            if not edges[0] < edges[1] < edges[2]:
                continue
            inside = (t >= start) & (t <= stop)
            if np.ptp(in_phase[inside]) < min_vppd or np.ptp(quadrature[inside]) < min_vppd:
                continue
            running[k] = True
            delay = ((edges[0] - start) + (edges[2] - edges[1])) / 2
            phase[k] = 360.0 * delay / period
    return starts, running, phase


def wake_time(t, i, ib, q, qb, t_release, period, min_vppd=0.4, tol_deg=1.0):
    starts, running, phase = period_phases(t, i, ib, q, qb, t_release, period, min_vppd)
    if len(starts) < SETTLED_PERIODS:
        raise ValueError(f"only {len(starts)} whole output periods after the release")
    if not running[-SETTLED_PERIODS:].all():
        raise ValueError(f"phases not valid in every one of the last {SETTLED_PERIODS} periods")

    settled = phase[-SETTLED_PERIODS:].mean()
    valid = running & (np.abs(np.nan_to_num(phase, nan=np.inf) - settled) <= tol_deg)
    if not valid[-SETTLED_PERIODS:].all():
        raise ValueError(f"the I-to-Q phase still moves by more than {tol_deg} deg "
                         f"in the last {SETTLED_PERIODS} periods")

    invalid = np.flatnonzero(~valid)
    first = invalid[-1] + 1 if len(invalid) else 0
    return starts[first] - t_release
