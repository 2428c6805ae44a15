#!/usr/bin/env python3
"""Largest HBT collector-emitter voltage in the bias and sequencer over each phase of bias_wake."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import deck, netlist, raw, vce  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (folder / "run.sp").read_text()
    entry = deck.parameter(text, "t_pd")
    release = deck.parameter(text, "t_back")
    stop = deck.parameter(text, "t_stop")
    trace = raw.read(folder / "bias_wake.raw")
    trace.require_end(stop)
    found = netlist.hbt_terminals(text, title=True, include_dirs=[folder, ROOT])
    parts = [device for device in found if device[0].startswith("xb.")]
    if not parts:
        raise SystemExit("no HBT of the bias found in run.sp")
    phases = {"power-up": (0.0, entry), "entry and hold": (entry, release), "release and wake": (release, stop)}
    worst = {}
    for phase, (start, end) in phases.items():
        worst[phase] = vce.vce_max(trace, parts, start, end)
        print(f"{phase}: largest vce {worst[phase][0]:.3f} V at {worst[phase][1]}")
    print(f"vce_powerup_v = {worst['power-up'][0]:.4f}")
    print(f"vce_max_v = {max(worst['entry and hold'][0], worst['release and wake'][0]):.4f}")


if __name__ == "__main__":
    main()
