#!/usr/bin/env python3
"""Figures of the transistor benches, read from the raw files that each deck writes."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import latch as latch_metrics  # noqa: E402
from measure import deck, netlist, phases, power, raw, vce, wake  # noqa: E402

SETTLE_PERIODS = 20


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def deck_parameter(folder, name):
    return deck.parameter((folder / "run.sp").read_text(), name)


def outputs(trace):
    return [trace.vector(name) for name in ("v(i)", "v(ib)", "v(q)", "v(qb)")]


def supply_power(trace, folder, start, stop):
    pairs = [(deck_parameter(folder, "vdd"), trace.vector("i(vcc)")),
             (deck_parameter(folder, "vddl"), trace.vector("i(vddl)"))]
    return power.mean_power(trace.time, pairs, start, stop)


def terminals(folder):
    # the part's own devices; the sampler loads belong to the bench
    found = netlist.hbt_terminals((folder / "run.sp").read_text(), title=True, include_dirs=[folder, ROOT])
    inside = [device for device in found if device[0].startswith("xdut.")]
    if not inside:
        raise SystemExit("no HBT of the part found in run.sp")
    return inside


def hold_droop(trace, period_in, stop):
    keep = segment(trace, stop)
    clock = trace.vector("xdut.ck")[keep] - trace.vector("xdut.ckb")[keep]
    latch = trace.vector("xdut.il")[keep] - trace.vector("xdut.ilb")[keep]
    return latch_metrics.hold_droop_pct(trace.time[keep], clock, latch, period_in, SETTLE_PERIODS)


def segment(trace, stop):
    """The record up to `stop`, so a window can end where a code step begins."""
    keep = trace.time <= stop + 1e-15
    if np.count_nonzero(keep) < 2 or trace.time[-1] < stop - 1e-12:
        raise SystemExit(f"{trace.path}: record ends at {trace.time[-1]:.6g} s, before {stop:.6g} s")
    return keep


def func():
    folder = run_folder()
    fin = deck_parameter(folder, "fin")
    period = 2.0 / fin
    first = deck_parameter(folder, "t_first")
    step = deck_parameter(folder, "t_step")
    trace = raw.read(folder / "func.raw")
    if fin > 10e9:
        codes = {0: first, 16: first + step, 31: first + 2 * step}
    else:
        codes = {16: first + 40.0 / fin}
    trace.require_end(max(codes.values()))
    good, swings, vce_worst = [], [], []
    for code, stop in codes.items():
        keep = segment(trace, stop)
        t = trace.time[keep]
        i, ib, q, qb = [v[keep] for v in outputs(trace)]
        window = t >= stop - (SETTLE_PERIODS + 1) * period - period / 4
        t, i, ib, q, qb = t[window], i[window], ib[window], q[window], qb[window]
        good.append(phases.good_periods(t, i, q, ib, qb, period, SETTLE_PERIODS))
        swings.append(phases.least_swing(t, {"i": (i, ib), "q": (q, qb)}, period, SETTLE_PERIODS)[0])
        print(f"code {code}: good_periods {good[-1]}, least swing {1e3 * swings[-1]:.1f} mVppd")
        if code == 16:
            # the record may end a rounding step short of its stop time
            end = min(stop, trace.time[-1])
            watts = supply_power(trace, folder, end - SETTLE_PERIODS * period, end)
        if fin > 10e9:
            value, device = vce.vce_max(trace, terminals(folder), stop - SETTLE_PERIODS * period, stop)
            vce_worst.append(value)
            print(f"code {code}: largest vce {value:.3f} V at {device}")
            if code == 16:
                print(f"hold_droop_pct = {hold_droop(trace, 1.0 / fin, stop):.2f}")
    print(f"good_periods = {min(good)}")
    print(f"swing_mvppd = {1e3 * min(swings):.1f}")
    print(f"power_mw = {1e3 * watts:.2f}")
    if vce_worst:
        print(f"vce_max_v = {max(vce_worst):.4f}")


def settled(trace, fin, stop, label):
    keep = segment(trace, stop)
    try:
        error, change = phases.settled_quadrature_deg(
            trace.time[keep], *[v[keep] for v in outputs(trace)], 2.0 / fin)
    except phases.NotSettled as failure:
        raise SystemExit(f"{label}: {failure}")
    print(f"{label}: quadrature error {error:+.3f} deg, {change:+.3f} deg from the window before")
    return error


def core():
    """Good periods of the drawn core over the last 20 output periods of the run."""
    folder = run_folder()
    fin = deck_parameter(folder, "fin")
    period = 2.0 / fin
    stop = deck_parameter(folder, "t_stop")
    trace = raw.read(folder / "core.raw")
    trace.require_end(stop)
    keep = trace.time >= stop - (SETTLE_PERIODS + 1) * period - period / 4
    t = trace.time[keep]
    i, ib, q, qb = [v[keep] for v in outputs(trace)]
    swing = phases.least_swing(t, {"i": (i, ib), "q": (q, qb)}, period, SETTLE_PERIODS)[0]
    print(f"least swing {1e3 * swing:.1f} mVppd")
    print(f"good_periods = {phases.good_periods(t, i, q, ib, qb, period, SETTLE_PERIODS)}")


def untrim():
    folder = run_folder()
    fin = deck_parameter(folder, "fin")
    stop = deck_parameter(folder, "t_stop")
    trace = raw.read(folder / "untrim.raw")
    trace.require_end(stop)
    print(f"qerr_deg = {settled(trace, fin, stop, 'code 16'):.4f}")
    # the detector's summing node over the same last nanosecond, in the part's own drive
    vsum = 1e3 * (trace.vector("v(xdut.xdet.sp)") - trace.vector("v(xdut.xdet.sn)"))
    print(f"det_sum_mv = {phases.time_average(trace.time, vsum, stop - 1e-9, stop):.4f}")


def trim():
    """Quadrature error at each code of the deck's sequence (c1 to c<n_codes>); window k ends at
    t<k+1>, the last at t_stop. Reach from mid code; the steps of adjacent codes where the deck
    has them (trimsteps)."""
    folder = run_folder()
    fin = deck_parameter(folder, "fin")
    count = int(deck_parameter(folder, "n_codes"))
    codes = [int(deck_parameter(folder, f"c{k}")) for k in range(1, count + 1)]
    ends = [deck_parameter(folder, f"t{k}") for k in range(2, count + 1)] + [deck_parameter(folder, "t_stop")]
    trace = raw.read(folder / "trim.raw")
    trace.require_end(ends[-1])
    error = {code: settled(trace, fin, end, f"code {code}") for code, end in zip(codes, ends)}
    for needed in (0, 16, 31):
        if needed not in error:
            raise SystemExit(f"the deck's codes {codes} leave out code {needed}")
    print(f"down_deg = {error[16] - error[0]:.3f}")
    print(f"up_deg = {error[31] - error[16]:.3f}")
    print(f"lsb_deg = {(error[31] - error[0]) / 31:.4f}")
    steps = {(a, b): error[b] - error[a] for a, b in zip(codes, codes[1:]) if b == a + 1}
    if steps:
        lsb = (error[31] - error[0]) / 31
        worst = max(steps, key=lambda pair: abs(steps[pair] - lsb))
        for (a, b), value in steps.items():
            print(f"step {a} to {b}: {value:+.3f} deg")
        print(f"largest_step_deg = {max(abs(value) for value in steps.values()):.4f}")
        print(f"step_error_lsb = {abs(steps[worst] - lsb) / abs(lsb):.3f}")


def rise_time(trace, node, level, after):
    """First time after `after` at which a node rises through `level`."""
    t = trace.time
    crossings = phases.crossings(t, trace.vector(node), level, True)
    crossings = crossings[crossings > after]
    if not len(crossings):
        raise SystemExit(f"{node} never rises through {level:.3g} V after {after:.6g} s")
    return crossings[0]


# 0.1 deg at the 20 mV/deg the detector is sized for
DETECTOR_TOLERANCE = 2e-3


def detector_settling(trace, release, stop):
    """Time from release until the comparator inputs stay within 2 mV of their final difference,
    read on 1 ns averages so the 16 GHz ripple does not count."""
    t = trace.time
    difference = trace.vector("xdut.detp") - trace.vector("xdut.detn")
    edges = np.arange(release, stop - 1e-9 + 1e-15, 1e-9)
    means = np.array([phases.time_average(t, difference, a, a + 1e-9) for a in edges])
    final = means[-3:].mean()
    if np.ptp(means[-3:]) > DETECTOR_TOLERANCE:
        raise SystemExit(f"the comparator inputs still move {1e3 * np.ptp(means[-3:]):.2f} mV "
                         f"over the last 3 ns of the record")
    outside = np.flatnonzero(np.abs(means - final) > DETECTOR_TOLERANCE)
    settled_at = edges[outside[-1] + 1] if len(outside) else release
    return settled_at - release, final


def wake_bench(settled=False, held=False):
    folder = run_folder()
    fin = deck_parameter(folder, "fin")
    # the settled deck holds pd high from time zero and releases it at t_pd; the held deck records
    # only from 1 ns before its release at t_back
    entry = None if settled or held else deck_parameter(folder, "t_pd")
    release = deck_parameter(folder, "t_pd" if settled else "t_back")
    stop = release + deck_parameter(folder, "t_after")
    trace = raw.read(folder / "wake.raw")
    trace.require_end(stop)
    vdd = deck_parameter(folder, "vdd")
    vddl = deck_parameter(folder, "vddl")
    parts = terminals(folder)
    wake_vce, wake_device = vce.vce_max(trace, parts, release, trace.time[-1])
    entry_vce = wake_vce
    if entry is not None:
        entry_vce, entry_device = vce.vce_max(trace, parts, entry, release)
        print(f"power-down entry and hold: largest vce {entry_vce:.3f} V at {entry_device}")
    print(f"release and wake: largest vce {wake_vce:.3f} V at {wake_device}")
    for name, node, level in (("en", "xdut.en", vdd / 2), ("en_div", "xdut.en_div", vdd / 2),
                              ("ana_ok", "ana_ok", vddl / 2)):
        print(f"t_{name}_ns = {1e9 * (rise_time(trace, node, level, release) - release):.3f}")
    settling, final = detector_settling(trace, release, stop)
    print(f"detector inputs settle within 2 mV of {1e3 * final:+.2f} mV")
    print(f"t_det_ns = {1e9 * settling:.2f}")
    seconds = wake.wake_time(trace.time, *outputs(trace), release, 2.0 / fin)
    print(f"t_valid_ns = {1e9 * seconds:.3f}")
    print(f"vce_max_v = {max(entry_vce, wake_vce):.4f}")


def powerup():
    folder = run_folder()
    stop = deck_parameter(folder, "t_run")
    # the input buffer's input pair is a listed miss of its own (signoff/pending, inbuf_powerup_vce)
    pair = ("xdut.xin.xq1", "xdut.xin.xq2")
    parts = terminals(folder)
    rest = [device for device in parts if device[0].lower() not in pair]
    if len(parts) - len(rest) != len(pair):
        raise SystemExit(f"the input buffer's pair {pair} not found among the part's HBTs")
    worst = 0.0
    for ramp in ("straight", "cosine"):
        trace = raw.read(folder / f"powerup_{ramp}.raw")
        trace.require_end(stop)
        pair_vce, pair_device = vce.vce_max(trace, [d for d in parts if d not in rest], 0.0, stop)
        value, device = vce.vce_max(trace, rest, 0.0, stop)
        print(f"{ramp} ramp: input buffer's pair {pair_vce:.3f} V at {pair_device}, "
              f"every other HBT {value:.3f} V at {device}")
        worst = max(worst, value)
    print(f"vce_max_v = {worst:.4f}")


if __name__ == "__main__":
    benches = {"core": core, "func": func, "untrim": untrim, "trim": trim, "wake": wake_bench,
               "wake_settled": lambda: wake_bench(settled=True),
               "wake_held": lambda: wake_bench(held=True), "powerup": powerup}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: post.py {'|'.join(benches)}")
    benches[sys.argv[1]]()
