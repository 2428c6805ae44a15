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
