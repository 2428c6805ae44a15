#!/usr/bin/env python3
"""Prints the detector error of each sample from the held-phase bench and from the settled search."""
import re
import sys
from pathlib import Path

RUNS = {"deterr": Path("build/signoff/selquad.sim.deterr/spec/deterr"),
        "detsearch": Path("build/signoff/outside_ci.sim.detsearch/spec/detsearch")}


def offsets(folder):
    found = {}
    for log in sorted(folder.glob("*_sample_*/post.log")):
        match = re.search(r"^offset_deg = (\S+)$", log.read_text(), re.M)
        if not match:
            raise SystemExit(f"{log}: no offset_deg")
        found[log.parent.name] = float(match[1])
    if not found:
        raise SystemExit(f"{folder}: no sample was run")
    return found


def main():
    held, search = (offsets(folder) for folder in RUNS.values())
    if held.keys() != search.keys():
        raise SystemExit(f"the benches ran different samples: {sorted(held)} against {sorted(search)}")
    print("| sample | deterr (deg) | detsearch (deg) | difference (deg) |")
    print("|---|---|---|---|")
    for sample in sorted(held):
        print(f"| {sample} | {held[sample]:.4f} | {search[sample]:.4f} | {held[sample] - search[sample]:+.4f} |")


if __name__ == "__main__":
    sys.exit(main())
