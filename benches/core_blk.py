#!/usr/bin/env python3
"""Figures of the core bench: input buffer and divider with their loads."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import deck, latch, netlist, phases, raw, vce  # noqa: E402

PERIODS = 20
DRIVES = {"master": ("xqdmt", "xqdmh"), "slave": ("xqdst", "xqdsh")}


def drive_current(trace, device):
    return np.abs(trace.vector(f"i(@q.xdiv.{device}.qnpn13g2[ie])"))


def window(trace, start, stop):
    keep = (trace.time >= start) & (trace.time <= stop)
    return keep


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (folder / "run.sp").read_text()
    fin = deck.parameter(text, "fin")
    vdd = deck.parameter(text, "vdd")
    t_off = deck.parameter(text, "t_off")
    trace = raw.read(folder / "core_blk.raw")
    t = trace.time
    found = netlist.hbt_terminals(text, title=True, include_dirs=[folder, ROOT])
    parts = [d for d in found if d[0].startswith(("xin.", "xdiv."))]
    if not parts:
        raise SystemExit("no HBT of the input buffer or divider in run.sp")

    if t_off > 0:
        t_on = deck.parameter(text, "t_on")
        entry, device_entry = vce.vce_max(trace, parts, t_off, t_on)
        wake, device_wake = vce.vce_max(trace, parts, t_on, t[-1])
        print(f"entry and hold: largest vce {entry:.3f} V at {device_entry}")
        print(f"release and wake: largest vce {wake:.3f} V at {device_wake}")
        print(f"vce_wake_v = {max(entry, wake):.4f}")
        return

    period_in = 1.0 / fin
    period = 2.0 / fin
    stop = t[-1]
    start = stop - PERIODS * period
    keep = window(trace, start, stop)

    for name, devices in DRIVES.items():
        total = sum(drive_current(trace, d) for d in devices)[keep]
        mean = phases.time_average(t[keep], total, start, stop)
        ripple = 100.0 * np.ptp(total) / mean
        track = drive_current(trace, devices[0])[keep]
        peak = track.max()
        share = 100.0 * np.mean(track > 0.1 * peak)
        print(f"{name}: drive sum {1e3 * total.min():.2f} to {1e3 * total.max():.2f} mA, "
              f"mean {1e3 * mean:.2f} mA, track device above 10 % of its peak "
              f"{share:.0f} % of the samples")
        print(f"sum_ripple_{name}_pct = {ripple:.1f}")

    clock = trace.vector("ck") - trace.vector("ckb")
    print(f"clock_mvppd = {1e3 * np.ptp(clock[keep]):.1f}")
    base = trace.vector("xdiv.btm")
    print(f"base_clock_mvpp = {1e3 * np.ptp(base[keep]):.1f}")
    print(f"hold_droop_pct = {latch.hold_droop_pct(t, clock, trace.vector('il') - trace.vector('ilb'), period_in, PERIODS):.2f}")

    names = ("il", "ilb", "ql", "qlb", "i", "ib", "q", "qb")
    v = {n: trace.vector(n) for n in names}
    tail = t >= start - 3 * period
    latch_swing = min(phases.swing_vppd(t[tail], v[p][tail], v[n][tail], period, PERIODS)
                      for p, n in (("il", "ilb"), ("ql", "qlb")))
    out_swing = min(phases.swing_vppd(t[tail], v[p][tail], v[n][tail], period, PERIODS)
                    for p, n in (("i", "ib"), ("q", "qb")))
    print(f"latch_swing_mvppd = {1e3 * latch_swing:.1f}")
    print(f"latch_high_v = {max(v['il'][keep].max(), v['ql'][keep].max()):.3f}")
    print(f"swing_mvppd = {1e3 * out_swing:.1f}")
    print(f"good_periods = {phases.good_periods(t[tail], v['i'][tail], v['q'][tail], v['ib'][tail], v['qb'][tail], period, PERIODS)}")

    # two windows of ten output periods each, the last one read
    half = PERIODS // 2
    errors = []
    for k in (1, 0):
        w_stop = stop - k * half * period
        w = (t >= w_stop - half * period - period / 2) & (t <= w_stop)
        errors.append(phases.quadrature_error_deg(t[w], v["i"][w], v["ib"][w], v["q"][w], v["qb"][w], period))
    print(f"quadrature windows {errors[0]:+.3f} {errors[1]:+.3f} deg")
    print(f"qerr_settle_deg = {abs(errors[1] - errors[0]):.3f}")
    print(f"qerr_deg = {errors[1]:.4f}")

    worst, device = vce.vce_max(trace, parts, start, stop)
    print(f"largest vce {worst:.3f} V at {device}")
    print(f"vce_max_v = {worst:.4f}")
    for feed, block in (("i(vin_feed)", "inbuf"), ("i(vdiv_feed)", "divider")):
        amps = -phases.time_average(t[keep], trace.vector(feed)[keep], start, stop)
        print(f"{block}_ma = {1e3 * amps:.3f}")
    amps = -phases.time_average(t[keep], trace.vector("i(vcc)")[keep], start, stop)
    print(f"loads_ma = {1e3 * amps:.3f}")
    print(f"unit current {-1e6 * trace.vector('i(vsense)')[-1]:.1f} uA (100 uA at tt)")


if __name__ == "__main__":
    main()
