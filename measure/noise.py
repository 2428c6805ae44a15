import numpy as np


def rms_from_density(frequency, density):
    """rms value of a one-sided noise density (V/sqrt(Hz)) over its frequency grid."""
    frequency = np.real(np.asarray(frequency))
    density = np.abs(np.asarray(density))
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("frequency and density must be 1-D arrays of one length, two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    if not np.all(np.isfinite(density)):
        raise ValueError("density holds a non-finite value")
    power = density ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2))


def jitter_s(noise_rms, slope):
    """Timing jitter of a crossing: voltage noise over the crossing slope (V/s)."""
    if slope == 0 or not np.isfinite(slope):
        raise ValueError(f"crossing slope {slope} V/s")
    return noise_rms / abs(slope)


def phase_noise_floor_dbc(jitter, f_out):
    """Floor of L(f) for white jitter sampled at both edges of an output at f_out.

    The jitter variance spreads over 0 to f_out (two samples a period), so
    S_phi = (2 pi f_out)^2 jitter^2 / f_out and L = S_phi / 2.
    """
    if jitter <= 0 or f_out <= 0:
        raise ValueError("jitter and frequency must be positive")
    return float(10 * np.log10(2 * np.pi ** 2 * f_out * jitter ** 2))


def crossing_slope(t, v, periods, period):
    """Median magnitude of dv/dt where v crosses zero, over the last `periods` periods of v.

    Both rising and falling crossings count, each from the two samples that straddle it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise ValueError("t and v must be 1-D arrays of one length, three points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the record holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    start = t[-1] - periods * period
    if start < t[0]:
        raise ValueError(f"record shorter than {periods} periods")
    keep = t >= start
    t, v = t[keep], v[keep]
    straddle = np.flatnonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))
    if len(straddle) < 2 * periods - 1:
        raise ValueError(f"{len(straddle)} zero crossings in {periods} periods, {2 * periods} expected")
    slopes = (v[straddle + 1] - v[straddle]) / (t[straddle + 1] - t[straddle])
    return float(np.median(np.abs(slopes)))
