#!/usr/bin/env python3
"""Figures of the detector wake bench: settling of outp - outn after pd falls, and the largest VCE.

Settled: the 8 GHz period average of outp - outn stays within 3 % of its final value (the mean of
the last 2 ns), which at the bench's 3 deg step is 0.09 deg.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import deck, netlist, raw, vce  # noqa: E402

PERIOD = 125e-12
FINAL_WINDOW = 2e-9
FRACTION = 0.03


def period_average(t, v):
    """Mean over the 8 GHz period ending at each sample, on a uniform grid."""
    grid = np.arange(t[0], t[-1], PERIOD / 64)
    values = np.interp(grid, t, v)
    window = np.ones(64) / 64
    return grid[63:], np.convolve(values, window, mode="valid")


def settling(grid, mean, start, fraction):
    """Time after start of the last excursion beyond fraction of the final value, and that value."""
    final = float(np.mean(mean[grid >= grid[-1] - FINAL_WINDOW]))
    outside = np.nonzero((grid >= start) & (np.abs(mean - final) > fraction * abs(final)))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if grid[last] > grid[-1] - 2 * FINAL_WINDOW:
        raise SystemExit("the detector does not settle before the run ends")
    return grid[last] - start, final


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = (folder / "run.sp").read_text()
    clock = deck.parameter(text, "t_clock")
    entry = deck.parameter(text, "t_pd")
    release = deck.parameter(text, "t_back")
    stop = deck.parameter(text, "t_stop")

    trace = raw.read(folder / "detwake.raw")
    trace.require_end(stop)
    grid, mean = period_average(trace.time, trace.vector("v(outp)") - trace.vector("v(outn)"))
    before = grid < entry
    first, first_final = settling(grid[before], mean[before], clock, FRACTION)
    wake, final = settling(grid, mean, release, FRACTION)
    print(f"before power-down: {1e3 * first_final:.2f} mV, within 3 % {1e9 * first:.2f} ns after the phases start")
    print(f"after the wake: {1e3 * final:.2f} mV, within 3 % {1e9 * wake:.2f} ns after pd falls")

    found = netlist.hbt_terminals(text, title=True, include_dirs=[folder, ROOT])
    parts = [device for device in found if device[0].split(".")[0] in ("xc", "xa", "xb", "xf", "xmf", "xoi", "xoq")]
    if not parts:
        raise SystemExit("no HBT of the detector or output buffers found in run.sp")
    worst = [vce.vce_max(trace, parts, entry, release) + ("entry and hold",),
             vce.vce_max(trace, parts, release, stop) + ("release and wake",)]
    for value, device, phase in worst:
        print(f"{phase}: largest vce {value:.3f} V at {device}")

    print(f"wake_out_mv = {1e3 * final:.3f}")
    print(f"settle_ns = {1e9 * wake:.3f}")
    print(f"vce_max_v = {max(value for value, _, _ in worst):.4f}")


if __name__ == "__main__":
    main()
