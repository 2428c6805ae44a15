#!/usr/bin/env python3
"""Plots a wake run: the outputs and the release signals around pd falling.

    plot_wake.py RUN_FOLDER PNG
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import raw  # noqa: E402
from benches.post import deck_parameter  # noqa: E402


def main(folder, picture):
    path, trace = raw.read_one(folder, "wake.raw")
    release = deck_parameter(path.parent, "t_back")
    t = 1e9 * (trace.time - release)
    keep = t >= -3
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for plus, minus in (("i", "ib"), ("q", "qb")):
        top.plot(t[keep], trace.vector(f"v({plus})")[keep] - trace.vector(f"v({minus})")[keep],
                 lw=0.6, label=f"{plus.upper()} - {minus.upper()}")
    top.set_ylabel("output (V)")
    top.legend(ncol=2, loc="upper right", fontsize=8)
    for node, name in (("v(xdut.en)", "en"), ("v(xdut.en_div)", "en_div"), ("v(ana_ok)", "ana_ok")):
        bottom.plot(t[keep], trace.vector(node)[keep], label=name)
    bottom.set_ylabel("level (V)")
    bottom.set_xlabel("time after pd falls (ns)")
    bottom.legend(ncol=3, loc="lower right", fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.set_title("selquad wake at tt, 16 GHz in, code 16 (wake bench)",
                  fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"wrote {picture} from {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
