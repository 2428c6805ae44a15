#!/usr/bin/env python3
"""Noise estimate of the input buffer, emitter drive and latch, from .noise and the crossing slope."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import deck, noise, raw  # noqa: E402

BOLTZMANN = 1.380649e-23
SLOPE_PERIODS = 6


def temperature(text):
    found = re.findall(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if not found:
        raise SystemExit("run.sp sets no .temp")
    return deck.spice_number(found[-1])


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if not found:
        raise SystemExit(f"the deck printed no {name}")
    return float(found[-1])


def estimate(folder, fin, prefix, label, latch_p, latch_n):
    spectrum = raw.read(folder / f"{prefix}.raw")
    frequency = np.real(spectrum.vector("frequency"))
    density = np.abs(spectrum.vector("onoise_spectrum"))
    rms = noise.rms_from_density(frequency, density)

    record = raw.read(folder / f"{prefix}_tran.raw")
    latch = record.vector(f"v({latch_p})") - record.vector(f"v({latch_n})")
    slope = noise.crossing_slope(record.time, latch, SLOPE_PERIODS, 2.0 / fin)

    jitter = noise.jitter_s(rms, slope)
    floor = noise.phase_noise_floor_dbc(jitter, fin / 2)
    print(f"{label}: {1e6 * rms:.1f} uV rms at the latch output from {frequency[0]:.3g} to "
          f"{frequency[-1]:.3g} Hz, crossing slope {slope / 1e9:.2f} V/ns")
    return jitter, floor


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not (folder / "run.sp").is_file():
        raise SystemExit("SIGNOFF_DIR holds no run.sp")
    text = (folder / "run.sp").read_text()
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    fin = deck.parameter(text, "fin")

    # poly resistors must make thermal noise, or the estimate below leaves out the loads
    ohm = figure(log, "poly_ohm")
    density = figure(log, "poly_density")
    expected = np.sqrt(4 * BOLTZMANN * (temperature(text) + 273.15) * ohm / 2)
    ratio = density / expected
    print(f"poly resistor noise: {1e9 * density:.3f} nV/rtHz against {1e9 * expected:.3f} for 4kTR")
    print(f"poly_noise_ratio = {ratio:.3f}")
    if not 0.9 < ratio < 1.1:
        raise SystemExit("the poly resistors do not make their thermal noise in .noise")

    jitter, floor = estimate(folder, fin, "noise", "emitter drive", "il", "ilb")
    print(f"floor_dbc_hz = {floor:.2f}")
    print(f"jitter_fs = {1e15 * jitter:.2f}")
    jitter, floor = estimate(folder, fin, "noise_tail", "tail current source", "il_t", "ilb_t")
    print(f"tail_floor_dbc_hz = {floor:.2f}")
    print(f"tail_jitter_fs = {1e15 * jitter:.2f}")


if __name__ == "__main__":
    main()
