import numpy as np

from .phases import trapezoid


def mean_power(t, pairs, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    if not t_start < t_stop:
        raise ValueError(f"empty window from {t_start} to {t_stop}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s lies outside the record "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no supply given")

    product = np.zeros(len(t))
    for voltage, current in pairs:
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
        current = np.asarray(current, dtype=float)
        if current.shape != t.shape:
            raise ValueError(f"current of shape {current.shape} against time of shape {t.shape}")
        product += voltage * current

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, product)], product[inside],
                             [np.interp(t_stop, t, product)]))
    # a source that delivers power carries negative current in ngspice
    return -trapezoid(values, times) / (t_stop - t_start)
