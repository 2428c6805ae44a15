import numpy as np

PERIOD = 125e-12


def time_axis(periods=30, per_period=400, seed=1, start=0.0):
    # uneven steps, as a simulator takes them
    rng = np.random.default_rng(seed)
    steps = PERIOD / per_period * rng.uniform(0.5, 1.5, periods * per_period)
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def wave(theta, shape):
    if shape == "sine":
        return np.sin(theta)
    return np.tanh(4 * np.sin(theta)) / np.tanh(4)


def four_phase(t, skew_deg=0.0, amplitude=0.2, common=2.3, shape="sine", period=PERIOD,
               i_offset=0.0):
    theta = 2 * np.pi * t / period
    lag = np.radians(90.0 + skew_deg)
    i = common + amplitude * wave(theta, shape) + i_offset
    ib = common - amplitude * wave(theta, shape)
    q = common + amplitude * wave(theta - lag, shape)
    qb = common - amplitude * wave(theta - lag, shape)
    return i, ib, q, qb
