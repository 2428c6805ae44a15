import numpy as np

from .netlist import GROUND


def vce_max(raw, terminals, t_start=None, t_stop=None):
    terminals = list(terminals)
    if not terminals:
        raise ValueError("no HBT terminals given")
    if raw.is_complex:
        raise ValueError(f"{raw.path}: VCE needs a transient, not plot {raw.plotname!r}")

    t = raw.time
    window = np.ones(len(t), dtype=bool)
    if t_start is not None:
        window &= t >= t_start
    if t_stop is not None:
        window &= t <= t_stop
    if not window.any():
        raise ValueError(f"no sample between {t_start} and {t_stop}")

    def voltage(node):
        if str(node).lower() in GROUND:
            return np.zeros(np.count_nonzero(window))
        return raw.vector(node)[window]

    worst = None
    for name, collector, emitter, *_ in terminals:
        value = float(np.max(voltage(collector) - voltage(emitter)))
        if worst is None or value > worst[0]:
            worst = (value, name)
    return worst
