"""Cell "divider": the master and slave latches with their emitter drive, drawn from the kit's PCells.

Floorplan (x to the right, y up; the input buffer abuts the left edge):

    vcc rail                 load resistors RLM1 RLM2 RLS1 RLS2
    top channel              i q ib qb on Metal3 (row 1's bases, the loads)
    row 1 (collectors down)  D  TS2 HM2 HS2 TM2  D       right block:
    middle channel           i q ib qb, a substrate-tie row   PMOS (vcc side) | footer XMF | RRET
    row 0 (collectors up)    D  TM1 HS1 HM1 TS1  D           ret caps CR1..CR4, 2 x 2,
    bottom channel           i q qb (row 0's bases)          top plates ret on TopMetal2,
    emitter buses            tm hm ts hs on Metal5           bottom plates gnd
    ret bus, ref_s, ref_m    Metal1-2, Metal3, Metal2
    drive row                QRM  QDMH QDMT | QDSH QDST  QRS, each drive with its 33 ohm (RE) on
                             the outer side and its 2 kohm base feed (RB) on the inner side
    tie row                  a substrate-tie row under the drives
    coupling caps            CCMH CCMT | CCSH CCST (ckb ck | ck ckb), each right under its drive,
                             its bottom plate (the base) reached by 3.5 um of Metal5 from one pad
                             beyond the base strip's inner end; the outer pair SPREAD farther out,
                             so that the facing ck and ckb plates couple less
    clock lines              ck and ckb side by side on TopMetal2 from the left edge to the axis;
                             ck up the axis onto the two inner caps, ckb down the axis and out by
                             equal lengths to the two outer caps (TopMetal1 risers); ck's trunk
                             goes on past the axis into an open-ended stub that evens the two loads
    gnd                      a substrate-tie ring round the cell (Metal1 only on the left side,
                             where ck and ckb enter on Metal2)

Each output net's tracks join on one Metal4 column (i and q left of the array, ib and qb right),
which carries its port label.
The latch array is common-centroid: each emitter net's two devices sit point-symmetric about the
array's centre, each row reads track hold hold track, and master and slave alternate along both
axes. Dummies at the row ends have collector, base and emitter joined to a substrate tie (gnd).
The drive stage is mirror-symmetric about the same axis (XC).
"""

import parts
from parts import npn, rppd, cmim, mos, ptap, ntap

# ---- where things are, in um
SPREAD = 4.0         # extra room between each ck cap and its ckb neighbour (their plates couple)
XC = 52.0 + SPREAD   # the latch array's, the drive row's and the coupling caps' vertical axis
# ck and ckb enter at the left edge where the input buffer's ck and ckb leave its right edge
# (inbuf.YQ and inbuf.YQN, 10.7 um apart) when the divider's origin sits 9.3 um above the buffer's
YCKB = 20.0          # ckb entry and trunk
YCK = YCKB + 10.7    # ck entry and trunk
YBR = YCKB - 4.5     # ckb's branch line to the outer caps (below its own trunk, away from ck)
X_OUT = 24.0 + SPREAD  # ckb's risers onto the outer caps, each this far from the axis
CAP = 18.2           # coupling cap side (0.5 pF)
PITCH = 21.0         # drive and coupling-cap pitch (the cap's Metal5 plate is 19.4 um wide)
X_DRIVE = [-1.5 * PITCH - SPREAD, -0.5 * PITCH, 0.5 * PITCH, 1.5 * PITCH + SPREAD]   # from XC
X_REP = 43.0 + SPREAD  # the replicas QRM and QRS, each this far from the axis
YCAP = 33.3          # coupling caps' lower MIM edge (Metal5 plates 32.7 to 52.1)
YT = 52.8            # the tie row under the drives (its middle)
YD = 57.0            # drive devices' emitter middles
Y_REFM = YD + 4.2    # ref_m line (Metal2), 0.7 um high
Y_REFS = YD + 5.6    # ref_s line (Metal3), 0.7 um high
Y_RET = YD + 7.2     # ret bus (Metal1-2), 2 um high
Y0 = 88.5            # latch row 0
Y1 = Y0 + 12.0       # latch row 1 (mirrored, collectors down)
YL = Y1 + 10.5       # load resistors' bodies
PX = 9.0             # latch column pitch (an Nx=2 device is 8.55 um wide)
XR = XC + 50.0 + SPREAD  # ret caps' left MIM edge
RET_CAP = 40.0       # ret cap side (2.4 pF each)
YRC = 6.8            # ret caps' lower MIM edge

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
# the drive row, left to right: name, emitter net (its collector), its reference, its clock.
# Clocks read ckb ck ck ckb: ckb enters below ck, so it takes the outer caps and its branch
# line stays below both trunks; the one crossing is ckb's left riser under ck's trunk.
DRIVES = [("XQDMH", "hm", "ref_s", "ckb"), ("XQDMT", "tm", "ref_m", "ck"),
          ("XQDSH", "hs", "ref_m", "ck"), ("XQDST", "ts", "ref_s", "ckb")]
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
    # a row between the two latch rows, from side tie to side tie, under the middle channel's
    # tracks (between those of q and ib): no collector is farther than 5 um from a tie
    m = ptap(d, XC - 26.8, Y0 + 5.6, 53.6, 0.8)["m1"]
    d.rect("metal1", XC - 27.7, m[1], XC + 27.7, m[3])


def emitter_buses(d, ends):
    for net, y in BUS.items():
        xs = [v for pair in ends[net] for v in pair]
        d.rect("metal5", min(xs), y - 1.0, max(xs), y + 1.0)


def drives(d, ends):
    """The four drives in a row, each with its 33 ohm on the outer side, its base feed on the inner side,
    and its coupling cap right below it."""
    caps = []
    for k, (name, emit, ref, clock) in enumerate(DRIVES):
        x = XC + X_DRIVE[k]
        s = -1 if x < XC else 1            # the outer side: RE there, RB on the inner side
        npn(d, x, YD, 3)
        # collector: up to Metal4 in the device's middle, a column to its emitter bus
        d.via("metal1", "metal4", x - W_EMIT / 2, YD + 1.02, x + W_EMIT / 2, YD + 1.46)
        d.rect("metal4", x - W_EMIT / 2, YD + 1.02, x + W_EMIT / 2, BUS[emit] + 1.0)
        d.via("metal4", "metal5", x - W_EMIT / 2, BUS[emit] - 1.0, x + W_EMIT / 2, BUS[emit] + 1.0)
        ends[emit].append((x - W_EMIT / 2, x + W_EMIT / 2))
        # emitter: Metal2 out to RE (turned, ends left and right, 0.5 um from the device's pSD)
        re = rppd(d, x + s * 6.55 + 0.25, YD - 3.0, 6, 0.5, rot=1)
        near, far = (re["a"], re["b"]) if s > 0 else (re["b"], re["a"])
        d.rect("metal2", min(x + s * 2.7, near[0], near[2]), YD - 0.785,
               max(x + s * 2.7, near[0], near[2]), YD + 0.77)
        d.via("metal1", "metal2", near[0], YD - 0.785, near[2], YD + 0.77)
        # RE's far end: a Metal1 strap 1.37 um wide up to the ret bus
        d.rect("metal1", min(far[0], far[2] + s * 1.07), far[1], max(far[2], far[0] + s * 1.07), Y_RET + 0.8)
        # base: one pad beyond the base strip's inner end, clear of the emitter's Metal2, up to Metal5
        # and down 3.5 um onto the cap's plate
        px = x - s * 3.4
        d.via("metal1", "metal5", px - 0.5, YD - 1.45, px + 0.5, YD - 1.02)
        d.rect("metal5", px - 0.5, YCAP + CAP + 0.1, px + 0.5, YD - 1.02)
        # base feed: RB upright on the inner side, its lower end on the base strip, its upper end
        # up to its reference line
        x1 = x - s * 6.05 - 0.25
        rb = rppd(d, x1, YD - 0.83, 0.5, 3.67)
        lo, hi = sorted((rb["a"], rb["b"]), key=lambda b: b[1])
        d.rect("metal1", min(x - s * 2.5, lo[0], lo[2]), YD - 1.26, max(x - s * 2.5, lo[0], lo[2]), YD - 1.02)
        if ref == "ref_m":
            d.rect("metal1", hi[0], hi[1], hi[2], Y_REFM + 0.7)
            d.via("metal1", "metal2", hi[0], Y_REFM, hi[2], Y_REFM + 0.7)
        else:
            d.rect("metal1", hi[0], hi[1], hi[2], Y_REFS + 0.7)
            d.via("metal1", "metal3", hi[0], Y_REFS, hi[2], Y_REFS + 0.7)
        caps.append((x, clock))
    return caps


def replicas(d):
    """QRM and QRS at the row's ends: collector and base on their reference line, emitter through 500 ohm to ret."""
    for name, x, inner, ref in (("XQRM", XC - X_REP, 1, "ref_m"), ("XQRS", XC + X_REP, -1, "ref_s")):
        q = npn(d, x, YD, 1)
        bx = x + inner * 1.6
        top = (Y_REFM if ref == "ref_m" else Y_REFS) + 0.7
        d.rect("metal1", bx - 0.3, YD - 1.26, bx + 0.3, top)
        for strip in (q["c"], q["b"]):
            d.rect("metal1", min(strip[0], bx), strip[1], max(strip[2], bx), strip[3])
        if ref == "ref_m":
            d.via("metal1", "metal2", bx - 0.3, Y_REFM, bx + 0.3, Y_REFM + 0.7)
        else:
            d.via("metal1", "metal3", bx - 0.3, Y_REFS, bx + 0.3, Y_REFS + 0.7)
        # RRM / RRS upright on the outer side: lower end to the emitter on Metal2, upper end up to ret
        rr = rppd(d, x - inner * 4.3 - 0.25, YD - 0.35, 0.5, 0.7)
        lo, hi = sorted((rr["a"], rr["b"]), key=lambda b: b[1])
        pad = (lo[0] - 0.07, YD - 0.83, lo[2] + 0.07, YD - 0.43)
        d.via("metal1", "metal2", *pad)
        d.rect("metal2", min(pad[0], x), pad[1], max(pad[2], x), pad[3])
        d.rect("metal1", hi[0], hi[1], hi[2], Y_RET + 0.8)


def ret_bus(d):
    """ret: Metal1-2 over the drive row from RRM to the ret caps (Metal3 too beyond QRS), up to TopMetal2 there."""
    y1, y2 = Y_RET, Y_RET + 2.0
    d.via("metal1", "metal2", XC - X_REP - 5.0, y1, XR - 2.0, y2)
    d.via("metal2", "metal3", XC + X_REP + 4.0, y1, XR - 2.0, y2)
    d.via("metal3", "topmetal2", XR - 7.0, y1, XR - 2.0, y2)


def ref_lines(d):
    """ref_m on Metal2 from QRM to the right block, ref_s on Metal3 from the outer left RB to QRS;
    each climbs to Metal4 there, up to its PMOS."""
    d.rect("metal2", XC - X_REP - 0.3, Y_REFM, XR - 9.0, Y_REFM + 0.7)
    d.label("metal2", "ref_m", (XC - X_REP - 0.3, Y_REFM, XC - X_REP + 1.7, Y_REFM + 0.7))
    d.via("metal2", "metal4", XR - 10.0, Y_REFM, XR - 9.0, Y_REFM + 0.7)
    d.rect("metal4", XR - 10.0, Y_REFM, XR - 9.0, 98.5)
    x_first = XC + X_DRIVE[0] + 5.8
    d.rect("metal3", x_first, Y_REFS, XC + X_REP - 1.3, Y_REFS + 0.7)
    d.label("metal3", "ref_s", (XC + X_REP - 3.3, Y_REFS, XC + X_REP - 1.3, Y_REFS + 0.7))
    d.via("metal3", "metal4", XR - 12.0, Y_REFS, XR - 11.0, Y_REFS + 0.7)
    d.rect("metal4", XR - 12.0, Y_REFS, XR - 11.0, 96.5)


def couplers(d, caps):
    """The four 0.5 pF caps in a row under their drives, and the clock lines to their top plates."""
    for x, clock in caps:
        cmim(d, x - CAP / 2, YCAP, CAP, CAP)
    # ck and ckb: in on Metal2 at the left edge, up to TopMetal2, side by side to the axis, each 2 um
    # wide and of one length (2.5 to XC + 1 um). No grounded line between them: 8.7 um apart over
    # 54 um they couple about 1.2 fF, which counts twice as they swing apart (2.4 fF on each), and a
    # 2 um line midway, 3.35 um from each, would put about 2.4 fF on each to ground instead (TopMetal2
    # sidewall 227 aF/um over the space plus 1.9 um, from the kit's Magic extraction rules, whose
    # 8 um halo leaves the 8.7 um space out of the extracted netlist)
    for name, y in (("ck", YCK), ("ckb", YCKB)):
        d.rect("metal2", 0.0, y - 0.5, 4.5, y + 0.5)
        d.label("metal2", name, (0.0, y - 0.5, 1.0, y + 0.5))
        d.via("metal2", "topmetal2", 2.5, y - 1.0, 4.5, y + 1.0)
        d.rect("topmetal2", 2.5, y - 1.0, XC + 1.0, y + 1.0)
    # ck's trunk goes on past the axis to the ret column, then down, back and up, open-ended: a load
    # that balances ckb's longer branch line and risers (an unequal load on ck and ckb moves the
    # clock's crossing); it passes over ckb's right riser as the trunk passes over the left one
    d.rect("topmetal2", XC + 1.0, YCK - 1.0, XR - 9.0, YCK + 1.0)
    d.rect("topmetal2", XR - 11.0, 4.0, XR - 9.0, YCK + 1.0)
    d.rect("topmetal2", XC + X_OUT + 5.0, 4.0, XR - 9.0, 6.0)
    d.rect("topmetal2", XC + X_OUT + 5.0, 4.0, XC + X_OUT + 7.0, YCK - 5.0)
    # ck: up the axis to a bar over the two inner caps' facing edges, a TopVia2 onto each plate
    y_bar = YCAP + 0.5                   # 2 um above ck's trunk (TM2.b), on the plates (from YCAP + 0.28)
    d.rect("topmetal2", XC - 1.0, YCK - 1.0, XC + 1.0, y_bar + 2.0)
    d.rect("topmetal2", XC - 3.68, y_bar, XC + 3.68, y_bar + 2.0)
    for s in (-1, 1):
        xa, xb = sorted((XC + s * 1.68, XC + s * 3.68))
        d.via("topmetal1", "topmetal2", xa, y_bar, xb, y_bar + 2.0)
    # ckb: down the axis to a branch line, out by X_OUT each way, up on TopMetal1 into the outer
    # caps' plates (the left riser passes under both trunks)
    d.rect("topmetal2", XC - 1.0, YBR - 1.0, XC + 1.0, YCKB + 1.0)
    d.rect("topmetal2", XC - X_OUT - 1.0, YBR - 1.0, XC + X_OUT + 1.0, YBR + 1.0)
    for s in (-1, 1):
        xr = XC + s * X_OUT
        d.via("topmetal1", "topmetal2", xr - 1.0, YBR - 1.0, xr + 1.0, YBR + 1.0)
        d.rect("topmetal1", xr - 1.0, YBR - 1.0, xr + 1.0, YCAP + 1.5)


def tie_row(d):
    """A substrate-tie row under the drives and replicas, joined to the ring's left side on Metal1."""
    m = ptap(d, 2.0, YT - 0.4, XC + X_REP + 2.0, 0.8)["m1"]
    d.rect("metal1", 0.5, m[1], m[2], m[3])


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
    y0 = YRC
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
    d.rect("topmetal2", XR - 7.0, YRC + RET_CAP / 2 - 2.5, XR - 2.0, hi[1] + 2.6)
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
    cx = drain(mpm["sd"][1], 97.5)
    d.rect("metal2", XR - 10.0, 97.5, cx + 0.145, 98.5)
    d.via("metal2", "metal4", XR - 10.0, 97.5, XR - 9.0, 98.5)
    cx = drain(mps["sd"][1], 95.5)
    d.rect("metal2", XR - 12.0, 95.5, cx + 0.145, 96.5)
    d.via("metal2", "metal4", XR - 12.0, 95.5, XR - 11.0, 96.5)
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


def ring(d, x2, y2, y_gnd):
    """gnd: a substrate-tie ring round the cell, Metal1 and Metal2 (Metal1 alone on the left side,
    which ck and ckb cross on Metal2); the lower ret caps' plates drop onto it."""
    w = 1.2
    sides = [(0.5, 0.5, x2, 0.5 + w), (0.5, y2 - w, x2, y2),
             (0.5, 0.5 + w + 0.4, 0.5 + w, y2 - w - 0.4), (x2 - w, 0.5 + w + 0.4, x2, y2 - w - 0.4)]
    for k, (x1, y1, xb, yb) in enumerate(sides):
        ptap(d, x1 + 0.1, y1 + 0.1, round(xb - x1 - 0.2, 2), round(yb - y1 - 0.2, 2))
        if k == 2:
            d.rect("metal1", x1, y1 - 0.5, xb, yb + 0.5)
        else:
            d.via("metal1", "metal2", x1, y1, xb, yb)
    x1, y1, xb, yb = sides[3]
    d.rect("metal1", x1, y1 - 0.5, xb, yb + 0.5)
    d.rect("metal2", x1, y1 - 0.5, xb, yb + 0.5)
    d.label("metal2", "gnd", (0.5, 0.5, 4.0, 0.5 + w))
    # the array's left ties to the ring, the right ties to the gnd bus under the footer
    for y in (Y0, Y1):
        d.rect("metal1", 0.5, y - 0.3, XC - 27.4, y + 0.3)
    d.via("metal1", "metal2", XC + 27.2, y_gnd, XC + 28.2, y_gnd + 1.4)
    for k in range(2):
        x = XR + k * (RET_CAP + 2.0)
        d.via("metal2", "metal5", x + 1.0, 0.5, x + RET_CAP - 1.0, YRC - 0.05)


def draw(layout):
    d = parts.Drawing(layout, "divider")
    ends = latch_array(d)
    array_ties(d)
    caps = drives(d, ends)
    emitter_buses(d, ends)
    replicas(d)
    tie_row(d)
    ret_bus(d)
    ref_lines(d)
    couplers(d, caps)
    y0, _ = ret_block(d)
    ym, _, _ = right_top(d, y0)
    ring(d, XR + 2 * RET_CAP + 6.0, YL + 5.5, ym - 2.0)
    return d.top
