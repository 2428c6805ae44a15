#!/usr/bin/env python3
"""Plots the four output phases of a func run at 16 GHz, code 16: plot_phases.py RUN_FOLDER PNG."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import raw  # noqa: E402
from benches.post import deck_parameter  # noqa: E402

PERIODS = 4


def main(folder, picture):
    """folder: one func run at 16 GHz; code 16 runs from t_first to t_first + t_step."""
    path, trace = raw.read_one(folder, "func.raw")
    fin = deck_parameter(path.parent, "fin")
    end = deck_parameter(path.parent, "t_first") + deck_parameter(path.parent, "t_step")
    t = trace.time
    keep = (t >= end - PERIODS * 2 / fin) & (t <= end)
    figure, axis = plt.subplots(figsize=(7, 3.2))
    for name in ("i", "q", "ib", "qb"):
        axis.plot(1e12 * (t[keep] - t[keep][0]), trace.vector(f"v({name})")[keep], label=name.upper())
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("output (V)")
    axis.set_title("selquad outputs at tt, 16 GHz in, code 16 (func bench)")
    axis.legend(ncol=4, loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"wrote {picture} from {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_phases.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
