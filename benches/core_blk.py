#!/usr/bin/env python3
"""Figures of the core bench: bias, trim dac, input buffer and divider with their loads."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import deck, latch, netlist, phases, raw, vce, wake  # noqa: E402

PERIODS = 20
CODES = (0, 15, 16, 17, 31)
DRIVES = {"master": ("xqdmt", "xqdmh"), "slave": ("xqdst", "xqdsh")}


def drive_current(trace, device):
    return np.abs(trace.vector(f"i(@q.xdiv.{device}.qnpn13g2[ie])"))


def mean(trace, name, start, stop):
    return phases.time_average(trace.time, trace.vector(name), start, stop)


def power_down(folder, text, parts, vdd):
    t_off = deck.parameter(text, "t_off")
    t_on = deck.parameter(text, "t_on")
    fin = deck.parameter(text, "fin")
    trace = raw.read(folder / "core_blk_code16.raw")
    t = trace.time
    entry, device_entry = vce.vce_max(trace, parts, t_off, t_on)
    release, device_release = vce.vce_max(trace, parts, t_on, t[-1])
    print(f"entry and hold: largest vce {entry:.3f} V at {device_entry}")
    print(f"release and wake: largest vce {release:.3f} V at {device_release}")
    print(f"vce_wake_v = {max(entry, release):.4f}")
    v = {n: trace.vector(n) for n in ("i", "ib", "q", "qb", "en", "en_div")}
    for name in ("en", "en_div"):
        rises = phases.crossings(t, v[name] - vdd / 2, 0.0, True)
        rises = rises[rises > t_on]
        if len(rises):
            print(f"{name} up {1e9 * (rises[0] - t_on):.2f} ns after the release")
    delay = wake.wake_time(t, v["i"], v["ib"], v["q"], v["qb"], t_on, 2.0 / fin)
    print(f"wake_ns = {1e9 * delay:.2f}")


def one_code(trace, fin, vdd, vddl, parts):
    t = trace.time
    period_in = 1.0 / fin
    period = 2.0 / fin
    stop = t[-1]
    start = stop - PERIODS * period
    keep = (t >= start) & (t <= stop)
    figures = {}

    for name, devices in DRIVES.items():
        total = sum(drive_current(trace, d) for d in devices)[keep]
        average = phases.time_average(t[keep], total, start, stop)
        track = drive_current(trace, devices[0])[keep]
        share = 100.0 * np.mean(track > 0.1 * track.max())
        print(f"{name}: drive sum {1e3 * total.min():.2f} to {1e3 * total.max():.2f} mA, "
              f"mean {1e3 * average:.2f} mA, track device above 10 % of its peak "
              f"{share:.0f} % of the samples")
        print(f"sum_ripple_{name}_pct = {100.0 * np.ptp(total) / average:.1f}")
    ret = trace.vector("xdiv.ret")[keep]
    print(f"ret {ret.mean():.3f} V, {1e3 * np.ptp(ret):.1f} mVpp")

    clock = trace.vector("ck") - trace.vector("ckb")
    print(f"clock_mvppd = {1e3 * np.ptp(clock[keep]):.1f}")
    print(f"base_clock_mvpp = {1e3 * np.ptp(trace.vector('xdiv.btm')[keep]):.1f}")
    il, ilb, ql, qlb = (trace.vector(n) for n in ("il", "ilb", "ql", "qlb"))
    droop = max(latch.hold_droop_pct(t, clock, il - ilb, period_in, PERIODS),
                latch.hold_droop_pct(t, -clock, ql - qlb, period_in, PERIODS))
    print(f"hold_droop_pct = {droop:.2f}")

    v = {n: trace.vector(n) for n in ("i", "ib", "q", "qb")}
    latch_swing = min(phases.swing_vppd(t, p, n, period, PERIODS) for p, n in ((il, ilb), (ql, qlb)))
    single = max(np.ptp(x[keep]) for x in (il, ilb, ql, qlb))
    out_swing = min(phases.swing_vppd(t, v[p], v[n], period, PERIODS) for p, n in (("i", "ib"), ("q", "qb")))
    print(f"latch_swing_mvppd = {1e3 * latch_swing:.1f}")
    print(f"latch_single_mvpp = {1e3 * single:.1f}")
    print(f"swing_mvppd = {1e3 * out_swing:.1f}")
    print(f"good_periods = {phases.good_periods(t, v['i'], v['q'], v['ib'], v['qb'], period, PERIODS)}")

    # two windows of ten output periods, the last one read
    half = PERIODS // 2
    errors = []
    for k in (1, 0):
        w_stop = stop - k * half * period
        w = (t >= w_stop - half * period - period / 2) & (t <= w_stop)
        errors.append(phases.quadrature_error_deg(t[w], v["i"][w], v["ib"][w], v["q"][w], v["qb"][w], period))
    print(f"quadrature windows {errors[0]:+.3f} {errors[1]:+.3f} deg")
    print(f"qerr_settle_deg = {abs(errors[1] - errors[0]):.3f}")
    print(f"qerr_deg = {errors[1]:.4f}")
    figures["qerr"] = errors[1]
    figures["settle"] = abs(errors[1] - errors[0])

    for block in ("xin.", "xdiv."):
        value, device = vce.vce_max(trace, [d for d in parts if d[0].startswith(block)], start, stop)
        print(f"{block[1:-1]}: largest vce over the last {PERIODS} periods {value:.3f} V at {device}")
    worst, device = vce.vce_max(trace, parts, start, stop)
    print(f"vce_max_v = {worst:.4f}")

    ref_m = mean(trace, "i(vrm)", start, stop)
    ref_s = mean(trace, "i(vrs)", start, stop)
    figures["di"] = ref_m - ref_s
    print(f"references {1e6 * ref_m:.2f} and {1e6 * ref_s:.2f} uA, di_ua = {1e6 * figures['di']:.3f}")

    amps = {name: -mean(trace, f"i({feed})", start, stop)
            for name, feed in (("inbuf", "vin_feed"), ("divider", "vdiv_feed"), ("rest", "vcc"), ("vddl", "vddl"))}
    for name, value in amps.items():
        print(f"{name}_ma = {1e3 * value:.3f}")
    power = vdd * (amps["inbuf"] + amps["divider"] + amps["rest"]) + vddl * amps["vddl"]
    print(f"core_power_mw = {1e3 * power:.2f} (bias, dac, inbuf, divider, outbufs, detector)")
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (folder / "run.sp").read_text()
    fin = deck.parameter(text, "fin")
    vdd = deck.parameter(text, "vdd")
    vddl = deck.parameter(text, "vddl")
    found = netlist.hbt_terminals(text, title=True, include_dirs=[folder, ROOT])
    parts = [d for d in found if d[0].startswith(("xin.", "xdiv."))]
    if not parts:
        raise SystemExit("no HBT of the input buffer or divider in run.sp")

    if deck.parameter(text, "t_off") > 0:
        power_down(folder, text, parts, vdd)
        return

    code = int(deck.parameter(text, "code"))
    codes = (code,) if code >= 0 else CODES
    results = {}
    for c in codes:
        print(f"code {c}")
        results[c] = one_code(raw.read(folder / f"core_blk_code{c}.raw"), fin, vdd, vddl, parts)

    if len(results) < 2:
        return
    worst = max(r["settle"] for r in results.values())
    print(f"largest window difference {worst:.3f} deg (0.05 allowed)")
    low, high = min(results), max(results)
    span = results[high]["qerr"] - results[low]["qerr"]
    di = results[high]["di"] - results[low]["di"]
    print(f"deg_per_ua = {span / (1e6 * di):.4f} (codes {low} to {high}, di {1e6 * di:.2f} uA)")
    print(f"deg_per_code = {span / (high - low):.4f}")
    steps = [abs(results[b]["qerr"] - results[a]["qerr"]) / (b - a)
             for a, b in zip(sorted(results), sorted(results)[1:])]
    print(f"largest_step_deg = {max(steps):.4f}")
    if 16 in results:
        for c in (low, high):
            print(f"reach_code{c}_deg = {results[c]['qerr'] - results[16]['qerr']:+.3f}")


if __name__ == "__main__":
    main()
