"""Quadrature error against trim code at each corner: the model's curve at all 32 codes (its Icarus
log, half off) and the whole circuit's figures at agree's eight codes, read from the run's record
(trim.raw) with agree's own settled check: a code whose last two windows differ by more than the
check allows is drawn as a cross and named in the legend. One agree run folder a corner.

    python3 benches/plot_qerr_code.py PICTURE FOLDER...
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.cal import code_windows, expanded, model_errors  # noqa: E402
from measure import phases  # noqa: E402
from measure.raw import find_one  # noqa: E402


def corner_of(path):
    """The corner from the run folder's name (tt, slow_hot, ...)."""
    name = path.parent.name
    return name.split("_sample")[0]


def transistors(folder):
    """{code: (error, settled)} at each code of the folder's agree run."""
    text = expanded(find_one(folder, "agree.sp").read_text())
    found = {}
    for code, args in code_windows(find_one(folder, "trim.raw").parent, text):
        try:
            found[code] = (phases.settled_quadrature_deg(*args)[0], True)
        except phases.NotSettled:
            found[code] = (phases.settled_quadrature_deg(*args, tol_deg=float("inf"))[0], False)
    return found


def main(picture, folders):
    figure, axis = plt.subplots(figsize=(7, 4.2))
    for folder, colour in zip(folders, ("C0", "C1", "C2", "C3", "C4", "C5")):
        icarus = find_one(folder, "icarus.log")
        model = model_errors(icarus.read_text())
        measured = transistors(folder)
        corner = corner_of(icarus)
        codes = sorted(model)
        axis.plot(codes, [model[c] for c in codes], "-", color=colour, lw=1.2, label=f"{corner} model")
        settled = sorted(c for c, (_, ok) in measured.items() if ok)
        axis.plot(settled, [measured[c][0] for c in settled], "o", color=colour, ms=5, mfc="none",
                  label=f"{corner} transistors")
        loose = sorted(c for c, (_, ok) in measured.items() if not ok)
        if loose:
            axis.plot(loose, [measured[c][0] for c in loose], "x", color=colour, ms=6,
                      label=f"{corner} not settled: code {', '.join(map(str, loose))}")
    axis.axhline(0, color="0.6", lw=0.6)
    axis.set_xlabel("trim code")
    axis.set_ylabel("quadrature error (deg)")
    axis.set_xlim(-0.5, 31.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(picture, dpi=110)
    print(f"wrote {picture} from {', '.join(str(f) for f in folders)}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
