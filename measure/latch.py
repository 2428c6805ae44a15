import numpy as np

from .phases import as_trace, crossings


def hold_droop_pct(t, clock, latch, period_in, periods=20):
    """Loss of a latch's differential swing over its hold half-cycle, in % of the tracked swing.

    clock is the latch's differential clock (positive while it tracks), latch its differential
    output. The swing is read just before each clock edge: before a rise the latch has held for
    half a cycle, before a fall it has tracked for half a cycle.
    """
    t, (clock, latch) = as_trace(t, clock, latch)
    start = t[-1] - periods * period_in
    if start < t[0]:
        raise ValueError(f"record shorter than {periods} clock periods")
    rises = crossings(t, clock, 0.0, True)
    falls = crossings(t, clock, 0.0, False)
    lead = period_in / 16
    rises = rises[(rises - lead > start)]
    falls = falls[(falls - lead > start)]
    if len(rises) < periods // 2 or len(falls) < periods // 2:
        raise ValueError(f"{len(rises)} rises and {len(falls)} falls of the clock, "
                         f"{periods // 2} of each needed")
    held = np.median(np.abs(np.interp(rises - lead, t, latch)))
    tracked = np.median(np.abs(np.interp(falls - lead, t, latch)))
    if tracked <= 0:
        raise ValueError("the latch has no swing at the end of its track phase")
    return 100.0 * (1.0 - held / tracked)
