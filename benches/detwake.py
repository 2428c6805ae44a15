#!/usr/bin/env python3
"""Figures of the detector wake bench: settling of detp - detn after pd falls, and the largest VCE."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import deck, netlist, raw, vce  # noqa: E402

PERIOD = 125e-12
FINAL_WINDOW = 2e-9
TOLERANCE_DEG = 0.1


def period_average(t, v):
    """Mean over the 8 GHz period ending at each sample, on a uniform grid."""
    grid = np.arange(t[0], t[-1], PERIOD / 64)
    values = np.interp(grid, t, v)
    window = np.ones(64) / 64
    return grid[63:], np.convolve(values, window, mode="valid")


def settling(t, difference, release, tolerance):
    """Time after release of the last excursion beyond tolerance, the settled value and a tail tau."""
    grid, mean = period_average(t, difference)
    final = float(np.mean(mean[grid >= grid[-1] - FINAL_WINDOW]))
    error = np.abs(mean - final)
    after = grid >= release
    outside = np.nonzero(after & (error > tolerance))[0]
    if len(outside) == 0:
        return 0.0, final, float("nan")
    last = outside[-1]
    if last >= len(grid) - 1 or grid[last] > grid[-1] - 2 * FINAL_WINDOW:
        raise SystemExit("the detector does not settle before the run ends")
    # tail tau from the error between 30 % and 3 % of its size at release
    start = float(np.max(error[after][: max(1, int(2e-9 / (PERIOD / 64)))]))
    band = after & (error < 0.3 * start) & (error > 0.03 * start)
    tau = float("nan")
    if np.count_nonzero(band) > 10:
        slope = np.polyfit(grid[band], np.log(error[band]), 1)[0]
        tau = -1.0 / slope
    return grid[last] - release, final, tau


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = (folder / "run.sp").read_text()
    entry = deck.parameter(text, "t_pd")
    release = deck.parameter(text, "t_back")
    stop = deck.parameter(text, "t_stop")

    finals, times, taus = {}, {}, {}
    traces = {}
    for theta in ("up", "down"):
        trace = raw.read(folder / f"detwake_{theta}.raw")
        trace.require_end(stop)
        traces[theta] = trace
    phase_step = deck.parameter(text, "step")
    for theta, trace in traces.items():
        grid, mean = period_average(trace.time, trace.vector("v(detp)") - trace.vector("v(detn)"))
        finals[theta] = float(np.mean(mean[grid >= grid[-1] - FINAL_WINDOW]))
    gain = (finals["up"] - finals["down"]) / (2 * phase_step)
    if gain <= 0:
        raise SystemExit(f"detector gain {gain:.4g} V/deg is not positive")
    tolerance = TOLERANCE_DEG * gain
    for theta, trace in traces.items():
        difference = trace.vector("v(detp)") - trace.vector("v(detn)")
        times[theta], _, taus[theta] = settling(trace.time, difference, release, tolerance)
        print(f"theta 90 {'+' if theta == 'up' else '-'} {phase_step:g} deg: settled difference "
              f"{1e3 * finals[theta]:.2f} mV, within {1e3 * tolerance:.2f} mV "
              f"{1e9 * times[theta]:.2f} ns after pd falls, tail tau {1e9 * taus[theta]:.2f} ns")

    found = netlist.hbt_terminals(text, title=True, include_dirs=[folder, ROOT])
    parts = [device for device in found if device[0].split(".")[0] in ("xdut", "xoi", "xoq")]
    if not parts:
        raise SystemExit("no HBT of the detector or output buffers found in run.sp")
    worst = []
    for theta, trace in traces.items():
        worst.append(vce.vce_max(trace, parts, entry, release) + ("entry and hold",))
        worst.append(vce.vce_max(trace, parts, release, stop) + ("release and wake",))
    for value, device, phase in worst:
        print(f"{phase}: largest vce {value:.3f} V at {device}")

    print(f"gain_mv_deg = {1e3 * gain:.3f}")
    print(f"settle_ns = {1e9 * max(times.values()):.3f}")
    print(f"tau_ns = {1e9 * np.nanmax(list(taus.values())):.3f}")
    print(f"vce_max_v = {max(value for value, _, _ in worst):.4f}")


if __name__ == "__main__":
    main()
