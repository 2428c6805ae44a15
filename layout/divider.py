"""Cell "divider": the master and slave latches with their emitter drive, drawn from the kit's PCells.

Floorplan (x to the right, y up; the input buffer sits at the left edge):

    vcc rail                 load resistors RLM1 RLM2 RLS1 RLS2
    top channel              i q ib qb on Metal3 (row 1's bases, the loads)
    row 1 (collectors down)  D  TS2 HM2 HS2 TM2  D       right block:
    middle channel           i q ib qb (both rows' collectors)       PMOS (vcc side) | footer XMF | RRET
    row 0 (collectors up)    D  TM1 HS1 HM1 TS1  D                   ret caps CR1..CR4, 2 x 2,
    bottom channel           i q qb (row 0's bases)                  top plates ret on TopMetal2,
    emitter buses            tm hm ts hs on Metal5                   bottom plates gnd
    drive row                QRM  QDSH QDMT | QDMH QDST  QRS
    degeneration, ret bus    RE under each drive, ret on Metal1-2 (Metal3 too beyond QRS)
    base feeds               RB under each drive, ref_m on the left, ref_s on the right
    coupling caps            CCMT CCMH over CCSH CCST; ck (TopMetal2) and ckb (TopMetal1)
                             stacked from the left edge to the cluster's middle, then split up
                             and down by the same length, ck to the left column, ckb to the right
    gnd                      a substrate-tie ring round the cell, ties beside the array

Each output net's tracks join on one Metal4 column (i and q left of the array, ib and qb right),
which carries its port label.
The latch array is common-centroid: each emitter net's two devices sit point-symmetric about the
array's centre, each row reads track hold hold track, and master and slave alternate along both
axes. Dummies at the row ends have collector, base and emitter joined to a substrate tie (gnd).
"""

import parts
from parts import npn, rppd, cmim, mos, ptap, ntap

# ---- where things are, in um
XC = 48.0            # the latch array's and the coupling caps' vertical axis
YC = 28.0            # the coupling-cap cluster's middle, where ck and ckb enter
GAP = 6.0            # between the coupling caps' MIMs: room for the stacked clock lines
CAP = 18.2           # coupling cap side (0.5 pF)
YB = YC + 23.5       # base-feed resistors (their lower end, on the ref lines)
YD = YC + 36.5       # drive devices' emitter middles
Y0 = YD + 24.0       # latch row 0
Y1 = Y0 + 12.0       # latch row 1 (mirrored, collectors down)
YL = Y1 + 10.5       # load resistors' bodies
PX = 9.0             # latch column pitch (an Nx=2 device is 8.55 um wide)
XR = XC + 50.0       # ret caps' left MIM edge
RET_CAP = 40.0       # ret cap side (2.4 pF each)

W_TRACK = 0.8        # latch output tracks: up to 4.8 mA, 2.4 mA on average
W_EMIT = 1.6         # emitter lines and buses: up to 4.5 mA at the clock peak

# the latch array: column -> (name, emitter, collector, base); columns 0 and 5 hold dummies
ROW0 = {1: ("XQTM1", "tm", "ib", "qb"), 2: ("XQHS1", "hs", "qb", "q"),
        3: ("XQHM1", "hm", "ib", "i"), 4: ("XQTS1", "ts", "qb", "i")}
ROW1 = {1: ("XQTS2", "ts", "q", "ib"), 2: ("XQHM2", "hm", "i", "ib"),
        3: ("XQHS2", "hs", "q", "qb"), 4: ("XQTM2", "tm", "i", "q")}
OUTS = ["i", "ib", "q", "qb"]
# channel tracks: net -> centre y, 2 um apart, a pair's two sides never next to each other
# (their coupling counts twice on each side, since they swing apart)
BOTTOM = {"i": Y0 - 3.0, "q": Y0 - 5.0, "ib": Y0 - 7.0, "qb": Y0 - 9.0}
MIDDLE = {"i": Y0 + 9.0, "q": Y0 + 7.0, "ib": Y0 + 5.0, "qb": Y0 + 3.0}
TOP = {"i": Y1 + 3.0, "q": Y1 + 5.0, "ib": Y1 + 7.0, "qb": Y1 + 9.0}
# one column joins each net's tracks: i and q on the left, ib and qb on the right (signed x from XC)
SIDE = {"i": -29.0, "q": -31.5, "ib": 29.0, "qb": 31.5}
BUS = {"tm": Y0 - 11.5, "hm": Y0 - 14.5, "ts": Y0 - 17.5, "hs": Y0 - 20.5}
# drives: name, x, emitter net (collector), base net, its cap (name, top plate, corner), reference
DRIVES = [("XQDSH", XC - 25.1, "hs", "ref_m", "bl"), ("XQDMT", XC - 12.1, "tm", "ref_m", "tl"),
          ("XQDMH", XC + 12.1, "hm", "ref_s", "tr"), ("XQDST", XC + 25.1, "ts", "ref_s", "br")]
LOADS = [("XRLM1", "i", XC - 13.5), ("XRLM2", "ib", XC - 4.5), ("XRLS1", "q", XC + 4.5), ("XRLS2", "qb", XC + 13.5)]


def col_x(c):
    return XC + (c - 2.5) * PX


def stub(d, x, y_from, y_to, y_track, reach):
    """An output stub: Metal1 strip (y_from..y_to) up to Metal2, Metal2 to a Metal3 track at y_track."""
    d.via("metal1", "metal2", x, y_from, x + 0.7, y_to)
    d.rect("metal2", x, min(y_from, y_track - W_TRACK / 2), x + 0.7, max(y_to, y_track + W_TRACK / 2))
    d.via("metal2", "metal3", x, y_track - W_TRACK / 2, x + 0.7, y_track + W_TRACK / 2)
    reach.setdefault(y_track, []).extend((x, x + 0.7))


def latch_array(d):
    ends, reach = {}, {}
    for row, y, flip, devices in ((0, Y0, False, ROW0), (1, Y1, True, ROW1)):
        s = -1 if flip else 1           # +1: collector above the emitters
        for c in range(6):
            x = col_x(c)
            q = npn(d, x, y, 2, flip=flip)
            if c in (0, 5):
                dummy(d, q, x, y, s, -1 if c == 0 else 1)
                continue
            name, emit, coll, base = devices[c]
            # collector and base: stubs at the strips' left end to the channel tracks
            cy = sorted((y + s * 1.02, y + s * 1.46))
            by = sorted((y - s * 1.02, y - s * 1.45))
            d.rect("metal1", x - 1.75, by[0], x - 1.05, by[1])   # room for a via on the base strip
            stub(d, x - 1.75, cy[0], cy[1], MIDDLE[coll], reach)
            stub(d, x - 1.75, by[0], by[1], (BOTTOM if row == 0 else TOP)[base], reach)
            # emitter: up to Metal4 at one half of the device (row 0 left, row 1 right), down to its bus
            ex = x - 1.8 if row == 0 else x + 0.2
            d.via("metal2", "metal4", ex, y - 0.7, ex + W_EMIT, y + 0.7)
            d.rect("metal4", ex, BUS[emit] - 1.0, ex + W_EMIT, y + 0.7)
            d.via("metal4", "metal5", ex, BUS[emit] - 1.0, ex + W_EMIT, BUS[emit] + 1.0)
            ends.setdefault(emit, []).append((ex, ex + W_EMIT))
    loads(d, reach)
    # channel tracks on Metal3, each from its farthest stub to its net's column on Metal4 (the port)
    for net in OUTS:
        xs = XC + SIDE[net]
        ys = [track[net] for track in (BOTTOM, MIDDLE, TOP) if track[net] in reach]
        for yt in ys:
            x1, x2 = min(reach[yt] + [xs - 0.5]), max(reach[yt] + [xs + 0.5])
            d.rect("metal3", x1, yt - W_TRACK / 2, x2, yt + W_TRACK / 2)
            d.via("metal3", "metal4", xs - 0.5, yt - W_TRACK / 2, xs + 0.5, yt + W_TRACK / 2)
        d.rect("metal4", xs - 0.5, min(ys) - W_TRACK / 2, xs + 0.5, max(ys) + W_TRACK / 2)
        d.label("metal4", net, (xs - 0.5, Y0 + 5.0, xs + 0.5, Y0 + 7.0))
    return ends


def dummy(d, q, x, y, s, side):
    """A dummy: collector, base and emitter joined by a Metal1 bar on the array's outer side, tied to gnd."""
    bx = x + side * 2.2                 # bar centre, outside the strips (which end at +-1.9)
    d.rect("metal1", bx - 0.3, y - 1.46, bx + 0.3, y + 1.46)
    for strip in (q["c"], q["b"]):
        d.rect("metal1", min(strip[0], bx), strip[1], max(strip[2], bx), strip[3])
    e = q["e"]
    d.rect("metal2", min(e[0], bx - 0.3), y - 0.5, max(e[2], bx + 0.3), y + 0.5)
    d.via("metal1", "metal2", bx - 0.3, y - 0.5, bx + 0.3, y + 0.5)
    # out to the array's gnd column (a substrate tie) beside it
    d.rect("metal1", min(bx, XC + side * 27.5), y - 0.3, max(bx, XC + side * 27.5), y + 0.3)


def array_ties(d):
    """Substrate ties beside the array, joined to the dummies; gnd reaches them from the ring."""
    for side in (-1, 1):
        x = XC + side * 27.7
        t = ptap(d, x - 0.5, Y0 - 2.0, 1.0, Y1 - Y0 + 4.0)
        m = t["m1"]
        d.rect("metal1", min(m[0], x - 0.3), m[1], max(m[2], x + 0.3), m[3])


def emitter_buses(d, ends):
    for net, y in BUS.items():
        xs = [v for pair in ends[net] for v in pair]
        d.rect("metal5", min(xs), y - 1.0, max(xs), y + 1.0)


def drives(d, ends):
    """Drive devices, their degeneration to ret, base feeds from the references, base lines to the caps."""
    caps = {}
    for name, x, emit, ref, corner in DRIVES:
        q = npn(d, x, YD, 3)
        # collector: up to Metal4, a column to its emitter bus (beside the array's own columns)
        vx = x - 0.8 if corner in ("bl", "br") else (x + 1.0 if x < XC else x - 2.6)
        d.via("metal1", "metal4", vx, YD + 1.02, vx + W_EMIT, YD + 1.46)
        d.rect("metal4", vx, YD + 1.02, vx + W_EMIT, BUS[emit] + 1.0)
        d.via("metal4", "metal5", vx, BUS[emit] - 1.0, vx + W_EMIT, BUS[emit] + 1.0)
        ends[emit].append((vx, vx + W_EMIT))
        # emitter: a Metal2 column down to its own 33 ohm, whose lower end is on the ret bus
        re = rppd(d, x - 3.0, YD - 5.0, 6, 0.5)
        top = re["b"] if re["b"][1] > re["a"][1] else re["a"]
        d.rect("metal2", x - 1.5, top[1], x + 1.5, YD)
        d.via("metal1", "metal2", x - 1.5, top[1], x + 1.5, top[3])
        # base: pads at both strip ends, Metal3 lines down to the base feed's upper end
        for s in (-1, 1):
            px = x + s * 2.3
            d.rect("metal1", px - 0.5, YD - 1.45, px + 0.5, YD - 1.02)
            d.via("metal1", "metal3", px - 0.5, YD - 1.45, px + 0.5, YD - 1.02)
            d.rect("metal3", px - 0.5, YC + 27.0, px + 0.5, YD - 1.02)
        d.rect("metal3", x - 2.8, YC + 27.0, x + 2.8, YC + 28.0)
        rb = rppd(d, x - 0.25, YB, 0.5, 3.67)
        lo, hi = sorted((rb["a"], rb["b"]), key=lambda b: b[1])
        d.via("metal1", "metal3", x - 0.23, hi[1] - 0.15, x + 0.23, hi[3] + 0.0)
        d.via("metal1", "metal2", x - 0.23, lo[1] - 0.05, x + 0.23, lo[3] + 0.05)
        # the inner base line goes on to the cap (Metal5 bottom plate)
        s = 1 if x < XC else -1
        caps[corner] = (x + s * 2.3, ref)
    return caps


def replicas(d):
    """QRM and QRS: collector and base on the reference line, emitter through 500 ohm to ret."""
    for name, x, side in (("XQRM", XC - 37.5, -1), ("XQRS", XC + 37.5, 1)):
        q = npn(d, x, YD, 1)
        bx = x + side * 1.6
        d.rect("metal1", bx - 0.3, YD - 1.26, bx + 0.3, YD + 1.25)
        for strip in (q["c"], q["b"]):
            d.rect("metal1", min(strip[0], bx), strip[1], max(strip[2], bx), strip[3])
        d.via("metal1", "metal3", bx - 0.3, YD - 0.3, bx + 0.3, YD + 0.3)
        lx = x + side * 4.0
        d.rect("metal3", min(bx, lx) - 0.3, YD - 0.3, max(bx, lx) + 0.3, YD + 0.3)
        d.rect("metal3", lx - 0.5, YB - 0.75, lx + 0.5, YD + 0.3)
        d.via("metal2", "metal3", lx - 0.5, YB - 0.75, lx + 0.5, YB - 0.05)
        rr = rppd(d, x - 0.25, YD - 5.2, 0.5, 0.7)
        top = rr["b"] if rr["b"][1] > rr["a"][1] else rr["a"]
        d.rect("metal2", x - 0.3, top[1], x + 0.3, YD)
        d.via("metal1", "metal2", x - 0.23, top[1], x + 0.23, top[3] + 0.2)


def ret_bus(d):
    """ret: Metal1-2 under the drives' degeneration, Metal1-3 beyond them, up to TopMetal2 at the ret caps."""
    y1, y2 = YD - 8.4, YD - 5.13
    d.via("metal1", "metal2", XC - 38.5, y1, XR - 2.0, y2)
    d.via("metal2", "metal3", XC + 43.0, y1, XR - 2.0, y2)
    d.via("metal3", "topmetal2", XR - 7.0, y1, XR - 2.0, y2)


def ref_lines(d):
    y1, y2 = YB - 0.75, YB - 0.05
    d.rect("metal2", XC - 42.0, y1, XC - 7.0, y2)
    d.label("metal2", "ref_m", (XC - 42.0, y1, XC - 40.0, y2))
    d.rect("metal2", XC + 10.0, y1, XC + 42.0, y2)
    d.label("metal2", "ref_s", (XC + 40.0, y1, XC + 42.0, y2))
    # ref_m crosses to the right block on Metal4, ref_s climbs to Metal4 past it
    d.via("metal2", "metal4", XC - 8.0, y1, XC - 7.0, YB + 2.2)
    d.rect("metal4", XC - 8.0, YB + 1.2, XR - 9.0, YB + 2.2)
    d.rect("metal4", XR - 10.0, YB + 1.2, XR - 9.0, YC + 70.5)
    d.rect("metal2", XR - 12.0, y1, XR - 11.0, YB + 4.0)
    d.via("metal2", "metal4", XR - 12.0, YB + 3.0, XR - 11.0, YB + 4.0)
    d.rect("metal4", XR - 12.0, YB + 3.0, XR - 11.0, YC + 68.5)


def couplers(d, caps):
    """Four 0.5 pF caps in a 2 x 2 cluster; the clock lines from the left edge, stacked, split by equal lengths."""
    h = GAP / 2
    where = {"tl": (XC - h - CAP, YC + h), "tr": (XC + h, YC + h),
             "bl": (XC - h - CAP, YC - h - CAP), "br": (XC + h, YC - h - CAP)}
    for corner, (x, y) in where.items():
        c = cmim(d, x, y, CAP, CAP)
        bx, ref = caps[corner]
        bot = c["bot"]
        if corner in ("tl", "tr"):
            # the base line comes straight down onto a tab of the bottom plate
            d.rect("metal5", bx - 0.5, bot[3] - 0.6, bx + 0.5, bot[3] + 1.2)
            d.rect("metal3", bx - 0.5, bot[3] + 0.2, bx + 0.5, YC + 27.0)
            d.via("metal3", "metal5", bx - 0.5, bot[3] + 0.2, bx + 0.5, bot[3] + 1.2)
        else:
            # the outer drives' base lines run down beside the cluster to the plate's middle
            ym = (bot[1] + bot[3]) / 2
            edge = bot[0] if corner == "bl" else bot[2]
            d.rect("metal3", bx - 0.5, ym - 0.5, bx + 0.5, YC + 27.0)
            d.via("metal3", "metal5", bx - 0.5, ym - 0.5, bx + 0.5, ym + 0.5)
            d.rect("metal5", min(bx, edge), ym - 0.5, max(bx, edge), ym + 0.5)
    # ck on TopMetal2 over ckb on TopMetal1: from the left edge to the middle, up and down by A,
    # then ck left onto the left column's plates and ckb right onto the right column's
    w, a = 2.0, CAP / 2 + h
    for metal, name, s in (("topmetal2", "ck", -1), ("topmetal1", "ckb", 1)):
        d.rect(metal, 0.0, YC - w / 2, XC + w / 2, YC + w / 2)
        d.rect(metal, XC - w / 2, YC - a - w / 2, XC + w / 2, YC + a + w / 2)
        d.label(metal, name, (0.0, YC - w / 2, 2.0, YC + w / 2))
    for y in (YC - a, YC + a):
        d.rect("topmetal1", XC, y - w / 2, XC + h + 3.0, y + w / 2)
        d.rect("topmetal2", XC - h - 3.0, y - w / 2, XC, y + w / 2)
        d.via("topmetal1", "topmetal2", XC - h - 2.5, y - w / 2, XC - h - 0.5, y + w / 2)


def loads(d, reach):
    """68 ohm loads above the array, hung from the vcc rail."""
    for name, net, x in LOADS:
        r = rppd(d, x - 2.0, YL, 4, 0.78)
        lo = min(r["a"], r["b"], key=lambda b: b[1])
        stub(d, x + 1.0, lo[1], lo[3], TOP[net], reach)
    d.via("metal1", "metal3", XC - 31.0, YL + 0.91, XR + 16.0, YL + 3.9)
    d.label("metal3", "vcc", (XC - 31.0, YL + 1.0, XC - 29.0, YL + 3.8))


def ret_block(d):
    """ret caps (top plates ret on TopMetal2 bands, bottom plates gnd), the footer, RRET and the PMOS switches."""
    y0 = YC - CAP - GAP / 2 + 0.0
    tops = []
    for j in range(2):
        for k in range(2):
            c = cmim(d, XR + k * (RET_CAP + 2.0), y0 + j * (RET_CAP + 2.0), RET_CAP, RET_CAP)
            tops.append(c)
    # ret: TopMetal2 bands across each row of caps, joined at the left by a column from the ret bus
    for j in range(2):
        ym = y0 + j * (RET_CAP + 2.0) + RET_CAP / 2
        d.rect("topmetal2", XR - 7.0, ym - 2.5, XR + 2 * RET_CAP + 2.0, ym + 2.5)
        for k in range(2):
            x = XR + k * (RET_CAP + 2.0)
            d.via("topmetal1", "topmetal2", x + 1.0, ym - 2.5, x + RET_CAP - 1.0, ym + 2.5)
    return y0, tops


def right_top(d, y0):
    """Footer XMF (gsw to gnd), RRET (ret to gsw), and the PMOS that lift gsw, ref_m and ref_s in power-down."""
    top_caps = y0 + 2 * RET_CAP + 2.0 + 0.6          # upper caps' Metal5 edge
    ym = top_caps + 0.6 + 1.4 + 1.0                  # the footer's diffusion bottom
    # gnd bus under the footer, down onto the upper caps' bottom plates, out to the ring
    d.via("metal1", "metal2", XR + 20.0, ym - 2.0, XR + 45.2, ym - 1.0)
    d.rect("metal2", XC + 27.2, ym - 2.0, XR + 2 * RET_CAP + 6.0, ym - 0.6)
    ptap(d, XR + 20.0, ym - 2.0, 25.2, 1.0)
    for k in range(2):
        x = XR + k * (RET_CAP + 2.0)
        d.via("metal2", "metal5", x + 1.0, top_caps - 0.55, x + RET_CAP - 1.0, ym - 0.6)
    # XMF: 30 fingers of 10 um; sources (even strips) down to gnd, drains (odd) up to gsw
    m = mos(d, "nmosHV", XR + 20.0, ym, 300, 0.45, 30)
    for k, s in enumerate(m["sd"]):
        cx = (s[0] + s[2]) / 2
        d.rect("metal1", cx - 0.145, ym, cx + 0.145, ym + 10.0)
        d.via("metal1", "metal2", cx - 0.145, ym + 0.2, cx + 0.145, ym + 9.8)
        if k % 2 == 0:
            d.rect("metal2", cx - 0.145, ym - 2.0, cx + 0.145, ym + 10.0)
        else:
            d.rect("metal2", cx - 0.145, ym, cx + 0.145, ym + 12.5)
    g0, g1 = m["g"][0], m["g"][-1]
    d.rect("gatpoly", XR + 18.3, ym + 10.18, g1[2], ym + 10.68)
    d.rect("metal1", XR + 18.3, ym + 10.28, g1[2], ym + 10.58)
    xs = g0[0] + 0.1
    while xs + 0.16 <= g1[2] - 0.05:
        d.rect("cont", xs, ym + 10.35, xs + 0.16, ym + 10.51)
        xs += 0.36
    d.rect("cont", XR + 18.5, ym + 10.35, XR + 18.66, ym + 10.51)
    # gsw bus above the footer, to RRET and to MPR's drains
    d.rect("metal2", XR + 8.0, ym + 11.0, XR + 56.0, ym + 12.5)
    r = rppd(d, XR + 48.0, ym + 11.9, 8, 1.6)
    lo, hi = sorted((r["a"], r["b"]), key=lambda b: b[1])
    d.via("metal1", "metal2", lo[0], lo[1], lo[2], lo[3] + 0.2)
    d.rect("metal1", hi[0], hi[1], hi[2], hi[1] + 2.6)
    d.via("metal1", "topmetal2", hi[0], hi[1] + 0.3, hi[2], hi[1] + 2.6)
    d.rect("topmetal2", XR - 7.0, hi[1] + 0.3, hi[2], hi[1] + 2.6)
    d.rect("topmetal2", XR - 7.0, YC - 3.7, XR - 2.0, hi[1] + 2.6)
    # PMOS in one well under the vcc rail: MPM, MPS (2 um) and MPR (16 um, 4 fingers); gates at the bottom
    ya = YL - 4.0
    d.rect("nwell", XR + 0.0, ya - 3.0, XR + 18.0, YL + 0.0)
    d.rect("thickgateox", XR + 1.0, ya - 1.5, XR + 13.5, ya + 4.62)   # one thick-oxide region over the three
    ntap(d, XR + 15.5, ya - 0.5, 1.0, 4.0)
    mpm = mos(d, "pmosHV", XR + 2.0, ya, 2, 0.45, 1)
    mps = mos(d, "pmosHV", XR + 5.0, ya, 2, 0.45, 1)
    mpr = mos(d, "pmosHV", XR + 8.5, ya, 16, 0.45, 4)
    # sources up to the vcc rail
    for m, h in ((mpm, 2.0), (mps, 2.0), (mpr, 4.0)):
        for s in m["sd"][0::2]:
            cx = (s[0] + s[2]) / 2
            d.rect("metal1", cx - 0.15, ya + h - 0.5, cx + 0.15, YL + 1.2)
    d.rect("metal1", XR + 15.6, ya, XR + 16.4, YL + 1.2)
    # drains: MPR's down to gsw, MPM's to ref_m and MPS's to ref_s (both on Metal4 from the left)
    def drain(s, y_to):
        cx = (s[0] + s[2]) / 2
        d.rect("metal1", cx - 0.145, ya, cx + 0.145, ya + 2.0)
        d.via("metal1", "metal2", cx - 0.145, ya + 0.1, cx + 0.145, ya + 1.9)
        d.rect("metal2", cx - 0.145, y_to, cx + 0.145, ya + 2.0)
        return cx
    for s in mpr["sd"][1::2]:
        drain(s, ym + 11.0)
    cx = drain(mpm["sd"][1], YC + 69.5)
    d.rect("metal2", XR - 10.0, YC + 69.5, cx + 0.145, YC + 70.5)
    d.via("metal2", "metal4", XR - 10.0, YC + 69.5, XR - 9.0, YC + 70.5)
    cx = drain(mps["sd"][1], YC + 67.5)
    d.rect("metal2", XR - 12.0, YC + 67.5, cx + 0.145, YC + 68.5)
    d.via("metal2", "metal4", XR - 12.0, YC + 67.5, XR - 11.0, YC + 68.5)
    # gates: one poly bar under the three devices, on to the footer's gate bar (en_div) on Metal3
    gl, gr = mpm["g"][0], mpr["g"][-1]
    d.rect("gatpoly", gl[0], ya - 0.78, XR + 14.0, gl[1] + 0.0)
    for g in (*mpm["g"], *mps["g"], *mpr["g"]):
        d.rect("gatpoly", g[0], ya - 0.78, g[2], g[1] + 0.0)
    d.rect("metal1", gl[0], ya - 0.7, XR + 14.0, ya - 0.26)
    xs = gl[0] + 0.15
    while xs + 0.16 <= XR + 13.9:
        d.rect("cont", xs, ya - 0.56, xs + 0.16, ya - 0.40)
        xs += 0.36
    d.via("metal1", "metal3", XR + 13.0, ya - 0.7, XR + 14.0, ya - 0.26)
    d.rect("metal3", XR + 13.0, ym + 10.2, XR + 13.6, ya - 0.26)
    d.rect("metal3", XR + 13.0, ym + 10.2, XR + 19.0, ym + 10.66)
    d.via("metal1", "metal3", XR + 18.3, ym + 10.28, XR + 19.0, ym + 10.58)
    d.label("metal3", "en_div", (XR + 15.0, ym + 10.2, XR + 17.0, ym + 10.66))
    return ym, (mpm, mps, mpr), ya


def ring(d, x2, y2):
    """gnd: a substrate-tie ring round the cell, Metal1 and Metal2; the lower ret caps' plates drop onto it."""
    w = 1.2
    sides = [(0.5, 0.5, x2, 0.5 + w), (0.5, y2 - w, x2, y2),
             (0.5, 0.5 + w + 0.4, 0.5 + w, y2 - w - 0.4), (x2 - w, 0.5 + w + 0.4, x2, y2 - w - 0.4)]
    for x1, y1, xb, yb in sides:
        ptap(d, x1 + 0.1, y1 + 0.1, round(xb - x1 - 0.2, 2), round(yb - y1 - 0.2, 2))
        d.via("metal1", "metal2", x1, y1, xb, yb)
    for x1, y1, xb, yb in sides[2:]:
        d.rect("metal1", x1, y1 - 0.5, xb, yb + 0.5)
        d.rect("metal2", x1, y1 - 0.5, xb, yb + 0.5)
    d.label("metal2", "gnd", (0.5, 0.5, 4.0, 0.5 + w))
    # the array's left ties to the ring, and the lower ret caps' bottom plates
    for y in (Y0, Y1):
        d.rect("metal1", 0.5, y - 0.3, XC - 27.4, y + 0.3)
    d.via("metal1", "metal2", XC + 27.2, YC + 62.4, XC + 28.2, YC + 63.8)
    for k in range(2):
        x = XR + k * (RET_CAP + 2.0)
        d.via("metal2", "metal5", x + 1.0, 0.5, x + RET_CAP - 1.0, YC - CAP - GAP / 2 - 0.05)


def draw(layout):
    d = parts.Drawing(layout, "divider")
    ends = latch_array(d)
    array_ties(d)
    caps = drives(d, ends)
    emitter_buses(d, ends)
    replicas(d)
    ret_bus(d)
    ref_lines(d)
    couplers(d, caps)
    y0, _ = ret_block(d)
    right_top(d, y0)
    ring(d, XR + 2 * RET_CAP + 6.0, YL + 5.5)
    return d.top
