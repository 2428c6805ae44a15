import numpy as np


def bracket(values, decisions, overlap=0.0):
    """Middle and half-width of the tightest bracket of a comparator's trip, and the step it starts at.

    Each decision was taken at its value: a true one puts the trip below the value, a false one
    above it. An early decision that a later one contradicts (taken while the input still lagged)
    is dropped with every step before it. A comparator whose trip moves with its last decision
    can leave the last decisions overlapping by up to `overlap`; the trip is then the middle of the
    overlap, and the half-width negative.
    """
    values = [float(v) for v in values]
    decisions = [bool(d) for d in decisions]
    if len(values) != len(decisions) or not values:
        raise ValueError(f"{len(values)} values against {len(decisions)} decisions")
    if not all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    for start in range(len(values)):
        low = max((v for v, above in zip(values[start:], decisions[start:]) if not above), default=-np.inf)
        high = min((v for v, above in zip(values[start:], decisions[start:]) if above), default=np.inf)
        if low < high + overlap:
            break
    if not np.isfinite(low) or not np.isfinite(high) or low >= high + overlap:
        raise ValueError(f"the decisions from step {start} do not bracket the trip")
    return (low + high) / 2, (high - low) / 2, start
