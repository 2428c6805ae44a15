#!/usr/bin/env python3
"""Plots the four output phases of a func run: plot_phases.py RUN_FOLDER PNG."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import raw  # noqa: E402

PERIODS = 4


def main(folder, picture):
    found = sorted(Path(folder).rglob("func_code16.raw"))
    if len(found) != 1:
        raise SystemExit(f"{folder}: expected one func_code16.raw, found {len(found)}")
    trace = raw.read(found[0])
    t = trace.time
    fin = 16e9
    keep = t >= t[-1] - PERIODS * 2 / fin
    figure, axis = plt.subplots(figsize=(7, 3.2))
    for name in ("i", "q", "ib", "qb"):
        axis.plot(1e12 * (t[keep] - t[keep][0]), trace.vector(f"v({name})")[keep], label=name.upper())
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("output (V)")
    axis.set_title("selquad outputs at tt, 16 GHz in, code 16 (func bench, schematic)")
    axis.legend(ncol=4, loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"wrote {picture} from {found[0]}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_phases.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
