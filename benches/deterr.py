#!/usr/bin/env python3
"""Figures of the detector benches, from the two records of benches/deterr.sp.

Currents are differential, into sp less into sn, so a positive figure raises the sum node. While it
searches, the bench takes up the cells' static currents, so the push alone sets the sum node's
current. The search record gives the push at which the comparator trips (each decision brackets it),
the cells' static currents, and the transimpedance from the sum node's currents to the sum node and
to the comparator input. The held record gives each cell's current averaged over whole 8 GHz
periods at two phases, and the output phase at the followers. The trip phase is where the cells'
summed current meets the push at the trip; the error is that phase at the followers.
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
BEFORE = 20e-12        # the push is read before the strobe, ahead of its kick
DECIDED = 4.5e-9       # after the strobe rises, before it falls
SETTLED_DEG = 0.05     # largest change of the trip phase between the last two windows
OVERLAP_MV = 0.05      # the comparator's trip moves with its last decisions by a few hundredths of a mV
CELLS = {"a": ("i(vap)", "i(van)"), "b": ("i(vbp)", "i(vbq)")}


def cell_currents(trace):
    """Each cell's differential output current in uA, into sp less into sn."""
    return {cell: 1e6 * (trace.vector(p) - trace.vector(n)) for cell, (p, n) in CELLS.items()}


def search_figures(folder, text):
    first = deck.parameter(text, "t_first")
    step = deck.parameter(text, "t_dec")
    count = int(round(deck.parameter(text, "n_dec")))
    vddl = deck.parameter(text, "vddl")
    p1 = deck.parameter(text, "t_p1")
    p2 = deck.parameter(text, "t_p2")
    width = deck.parameter(text, "t_pw")
    # the bench's push: 1 mV is 1/r_push mA more into sp than into sn
    push_ua_per_mv = 1e3 / deck.parameter(text, "r_push")

    trace = raw.read(folder / "deterr_search.raw")
    trace.require_end(p2 + width)
    t = trace.time
    push = trace.vector("v(dv)") + trace.vector("v(step)")
    cmp = trace.vector("v(cmp)")

    strobes = first + step * np.arange(count)
    pushes = np.interp(strobes - BEFORE, t, push)
    above = np.interp(strobes + DECIDED, t, cmp) > vddl / 2
    for k in range(count):
        print(f"step {k}: push {pushes[k]:.4f} mV, cmp {int(above[k])}")
    trip_push, width_push, start = bracket(list(pushes), list(above), OVERLAP_MV)
    print(f"bracket_from_step = {start}")
    print(f"trip_bracket_mv = {width_push:.5f}")

    # the two held states, settled: the cells' static current and the push, against the sum node
    # and the comparator input
    currents = cell_currents(trace)
    vsum = 1e3 * (trace.vector("v(sp)") - trace.vector("v(sn)"))
    vin = 1e3 * (trace.vector("v(outp)") - trace.vector("v(outn)"))
    cm = (trace.vector("v(outp)") + trace.vector("v(outn)")) / 2
    states = []
    for start_time in (p1, p2):
        def mean(v, a=start_time):
            return phases.time_average(t, v, a, a + width)
        total = push_ua_per_mv * mean(push)
        states.append({"total": total, "sum": mean(vsum), "in": mean(vin), "cm": mean(cm),
                       "static": {c: mean(i) for c, i in currents.items()}})
    first_state, second_state = states
    delta = second_state["total"] - first_state["total"]
    r_sum = (second_state["sum"] - first_state["sum"]) / delta
    r_in = (second_state["in"] - first_state["in"]) / delta
    static = first_state["static"]
    trip_total = push_ua_per_mv * trip_push
    cmp_in = first_state["in"] + r_in * (trip_total - first_state["total"])
    # the summing loads' own offset: the sum node's voltage with no current into it
    sum_offset = first_state["sum"] - r_sum * first_state["total"]
    return {"trip_total": trip_total, "r_sum": r_sum, "r_in": r_in, "static": static,
            "sum_offset": sum_offset,
            "cmp_offset": cmp_in, "filter_offset": first_state["in"] - r_in * first_state["total"],
            "out_cm": first_state["cm"]}


def held_figures(folder, text):
    theta = (deck.parameter(text, "theta1"), deck.parameter(text, "theta2"))
    reads = (deck.parameter(text, "t_read1"), deck.parameter(text, "t_read2"))
    win = deck.parameter(text, "t_win")

    trace = raw.read(folder / "deterr_held.raw")
    trace.require_end(reads[1] + win)
    t = trace.time
    currents = cell_currents(trace)
    followers = [trace.vector(name) for name in ("v(i)", "v(ib)", "v(q)", "v(qb)")]

    def window(start):
        stop = start + win
        inside = (t >= start - PERIOD) & (t <= stop + PERIOD)
        error = phases.quadrature_error_deg(t[inside], *[v[inside] for v in followers], PERIOD)
        return {"cells": {c: phases.time_average(t, i, start, stop) for c, i in currents.items()},
                "output_deg": error}

    late = [window(r) for r in reads]
    early = [window(r - win) for r in reads]
    return theta, late, early


def line(theta, y):
    """Slope and zero crossing of the line through two held phases."""
    gain = (y[1] - y[0]) / (theta[1] - theta[0])
    return gain, theta[0] - y[0] / gain


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = (folder / "run.sp").read_text()
    search = search_figures(folder, text)
    theta, late, early = held_figures(folder, text)

    def trip(windows):
        totals = [sum(w["cells"].values()) - search["trip_total"] for w in windows]
        return line(theta, totals)

    total_gain, trip_late = trip(late)
    _, trip_early = trip(early)
    settle = trip_late - trip_early
    print(f"trip_early_deg = {trip_early:.4f}")
    print(f"trip_settle_deg = {settle:.4f}")
    if abs(settle) > SETTLED_DEG:
        raise SystemExit(f"the trip phase moved {settle:.4f} deg between the last two windows")

    # the followers' output phase against the sources' q lag, at both held phases
    shifts = [w["output_deg"] + 90.0 - th for w, th in zip(late, theta)]
    shift = float(np.mean(shifts))

    for cell in ("a", "b"):
        gain, zero = line(theta, [w["cells"][cell] for w in late])
        print(f"cell_{cell}_gain_ua_deg = {gain:.4f}")
        print(f"cell_{cell}_skew_deg = {zero - 90.0:.4f}")
        print(f"cell_{cell}_static_ua = {search['static'][cell]:.4f}")

    print(f"sum_ohm = {1e3 * search['r_sum']:.2f}")
    print(f"sum_gain_mv_deg = {search['r_sum'] * total_gain:.4f}")
    print(f"filter_gain = {search['r_in'] / search['r_sum']:.4f}")
    print(f"filter_offset_mv = {search['filter_offset']:.4f}")
    print(f"cmp_offset_mv = {search['cmp_offset']:.4f}")
    print(f"out_cm_v = {search['out_cm']:.5f}")
    print(f"gain_mv_deg = {search['r_in'] * total_gain:.4f}")
    print(f"shift_theta1_deg = {shifts[0]:.4f}")
    print(f"shift_theta2_deg = {shifts[1]:.4f}")
    # where the summing node reads zero, as an output phase: the figure the whole circuit's runs
    # can be held to, since there the summing node is all that is read of the detector
    _, sum_zero = line(theta, [sum(w["cells"].values()) + search["sum_offset"] / search["r_sum"]
                               for w in late])
    print(f"sum_zero_deg = {sum_zero - 90.0 + shift:.4f}")
    print(f"trip_deg = {trip_late:.4f}")
    print(f"offset_deg = {trip_late - 90.0 + shift:.4f}")


if __name__ == "__main__":
    main()
