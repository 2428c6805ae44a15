#!/usr/bin/env python3
"""Figures of the settled detector search: where the comparator trips, as a phase at the output buffers.

The deck moves the q phase (node th, in degrees) against each comparator decision. Each decision
brackets the trip: a 1 at th_k puts the trip below th_k, a 0 above it. The trip is taken at the
middle of the tightest bracket (measure.search), and moved to the output buffers by the
difference between the output phase (measure.phases, as the whole-circuit benches read it) and th after the last step.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import deck, phases, raw  # noqa: E402
from measure.search import bracket  # noqa: E402

PERIOD = 125e-12
DECIDED = 4.5e-9     # after the strobe rises, before it falls and the phase moves
SETTLED = 6e-9       # after the last strobe: th has made its last move, 0.5 ns long, from 5.2 ns


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = (folder / "run.sp").read_text()
    first = deck.parameter(text, "t_first")
    step = deck.parameter(text, "t_step")
    count = int(round(deck.parameter(text, "n_step")))
    vddl = deck.parameter(text, "vddl")
    last = first + (count - 1) * step

    trace = raw.read(folder / "detsearch.raw")
    trace.require_end(last + SETTLED + 16 * PERIOD)
    t = trace.time
    th = trace.vector("v(th)")
    cmp = trace.vector("v(cmp)")

    decisions = []
    for k in range(count):
        strobe = first + k * step
        phase = float(np.interp(strobe, t, th))
        above = float(np.interp(strobe + DECIDED, t, cmp)) > vddl / 2
        print(f"step {k}: th {phase:.4f} deg, cmp {int(above)}")
        decisions.append((phase, above))
    trip, half, start = bracket([phase for phase, _ in decisions], [above for _, above in decisions])
    print(f"bracket_from_step = {start}")

    window = t >= last + SETTLED
    error = phases.quadrature_error_deg(t[window], trace.vector("v(i)")[window],
                                        trace.vector("v(ib)")[window], trace.vector("v(q)")[window],
                                        trace.vector("v(qb)")[window], PERIOD)
    source = float(np.mean(th[window]))
    shift = 90.0 + error - source

    print(f"bracket_deg = {half:.4f}")
    print(f"source_deg = {trip:.4f}")
    print(f"buffer_shift_deg = {shift:.4f}")
    print(f"offset_deg = {trip - 90.0 + shift:.4f}")


if __name__ == "__main__":
    main()
