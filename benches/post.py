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


def tail(trace, periods, period):
    """The trace from `periods` output periods before its end."""
    t = trace.time
    keep = t >= t[-1] - periods * period - period / 4
    return t[keep], [v[keep] for v in outputs(trace)]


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


def hold_droop(trace, period_in):
    clock = trace.vector("xdut.ck") - trace.vector("xdut.ckb")
    latch = trace.vector("xdut.il") - trace.vector("xdut.ilb")
    return latch_metrics.hold_droop_pct(trace.time, clock, latch, period_in, SETTLE_PERIODS)


def run_length(folder, fin):
    """The transient length of the func, trim and untrim decks."""
    return deck_parameter(folder, "t_clock") + 4e-9 + 24 * 2.0 / fin


def func():
    folder = run_folder()
    fin = deck_parameter(folder, "fin")
    period = 2.0 / fin
    good, swings, vce_worst = [], [], []
    for code in (0, 16, 31) if fin > 10e9 else (16,):
        trace = raw.read(folder / f"func_code{code}.raw")
        trace.require_end(run_length(folder, fin))
        t, (i, ib, q, qb) = tail(trace, SETTLE_PERIODS + 1, period)
        good.append(phases.good_periods(t, i, q, ib, qb, period, SETTLE_PERIODS))
        swings.append(phases.least_swing(t, {"i": (i, ib), "q": (q, qb)}, period, SETTLE_PERIODS)[0])
        print(f"code {code}: good_periods {good[-1]}, least swing {1e3 * swings[-1]:.1f} mVppd")
        if code == 16:
            stop = trace.time[-1]
            watts = supply_power(trace, folder, stop - SETTLE_PERIODS * period, stop)
        if fin > 10e9:
            stop = trace.time[-1]
            value, device = vce.vce_max(trace, terminals(folder), stop - SETTLE_PERIODS * period, stop)
            vce_worst.append(value)
            print(f"code {code}: largest vce {value:.3f} V at {device}")
            if code == 16:
                print(f"hold_droop_pct = {hold_droop(trace, 1.0 / fin):.2f}")
    print(f"good_periods = {min(good)}")
    print(f"swing_mvppd = {1e3 * min(swings):.1f}")
    print(f"power_mw = {1e3 * watts:.2f}")
    if vce_worst:
        print(f"vce_max_v = {max(vce_worst):.4f}")


def quadrature(trace, fin, periods=SETTLE_PERIODS):
    period = 2.0 / fin
    t, (i, ib, q, qb) = tail(trace, periods, period)
    return phases.quadrature_error_deg(t, i, ib, q, qb, period)


def untrim():
    folder = run_folder()
    fin = deck_parameter(folder, "fin")
    trace = raw.read(folder / "untrim.raw")
    trace.require_end(run_length(folder, fin))
    error = quadrature(trace, fin)
    print(f"qerr_deg = {error:.4f}")


def trim():
    folder = run_folder()
    fin = deck_parameter(folder, "fin")
    error = {}
    for code in (0, 16, 31):
        trace = raw.read(folder / f"trim_code{code}.raw")
        trace.require_end(run_length(folder, fin))
        error[code] = quadrature(trace, fin)
    for code, value in error.items():
        print(f"code {code}: quadrature error {value:+.3f} deg")
    print(f"down_deg = {error[16] - error[0]:.3f}")
    print(f"up_deg = {error[31] - error[16]:.3f}")
    print(f"lsb_deg = {(error[31] - error[0]) / 31:.4f}")


def wake_bench():
    folder = run_folder()
    fin = deck_parameter(folder, "fin")
    entry = deck_parameter(folder, "t_pd")
    release = deck_parameter(folder, "t_back")
    trace = raw.read(folder / "wake.raw")
    trace.require_end(release + 30e-9)
    parts = terminals(folder)
    entry_vce, entry_device = vce.vce_max(trace, parts, entry, release)
    wake_vce, wake_device = vce.vce_max(trace, parts, release, trace.time[-1])
    print(f"power-down entry and hold: largest vce {entry_vce:.3f} V at {entry_device}")
    print(f"release and wake: largest vce {wake_vce:.3f} V at {wake_device}")
    seconds = wake.wake_time(trace.time, *outputs(trace), release, 2.0 / fin)
    print(f"t_valid_ns = {1e9 * seconds:.3f}")
    print(f"vce_max_v = {max(entry_vce, wake_vce):.4f}")


if __name__ == "__main__":
    benches = {"func": func, "untrim": untrim, "trim": trim, "wake": wake_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: post.py {'|'.join(benches)}")
    benches[sys.argv[1]]()
