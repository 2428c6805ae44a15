"""The input buffer's layout: cell "inbuf" drawn from the kit's devices (IHP SG13_dev PCells).

draw(layout) draws the cell into a klayout.db.Layout; run standalone it writes the GDS:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/inbuf.py build/gds/inbuf.gds
The devices and nets are those of xschem/inbuf.sch.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Drawing, load_kit, npn, rppd, cmim, mos, ptap, ntap, gate_bar  # noqa: E402


# ---- floorplan (um; x to the right, y up). Left: the coupling and bypass capacitors and the bias
# divider; middle: the two limiter pairs in one row of npns, loads above, tail resistor and nMOS
# mirror below; right edge: the followers, their sinks, and ck/ckb leaving; bottom: the footer and
# the power-down switches between the ground rail and the switched ground gsw.

YQ = 40.0                 # middle of the emitters of the six npns in the row
XQ1, XQ2 = 32.0, 42.0     # first pair: Q1 (base inp), Q2 (base inn)
XQ4, XQ3 = 54.0, 64.0     # second pair: Q4 takes Q1's collector, Q3 Q2's, so the lines don't cross
XF = 76.0                 # followers: QFP in the row, QFN below it
YQN = YQ - 10.7           # QFN lower: o2n's Metal3 drop is 10 um longer, its run across 10 um
                          # shorter than o2p's, so the two lines are of one length (23 + 19.4 um)
XRIGHT = 88.0             # the right edge, where ck and ckb end

# M2 tracks (0.3 um high, bottom y): above the npn row from collectors, below it to bases
Y_HA, Y_HB = 45.0, 44.3   # o1n and o2p / o1p and o2n
Y_LA, Y_LB = 35.9, 35.2   # inp, o1n, o2p / inn, o1p
X_V1, X_V2 = 47.35, 48.35  # M3 drops between the pairs: o1n, o1p (each 23 um across, 9.1 down)
X_V3, X_V4 = 69.35, 70.35  # o2p, o2n


def draw(layout):
    load_kit()
    d = Drawing(layout, "inbuf")

    def track(x1, x2, y):
        return d.rect("metal2", x1, y, x2, y + 0.3)

    def drop(x, y1, y2):
        return d.rect("metal3", x - 0.15, y1, x + 0.15, y2)

    def v12(x, y):  # via1 onto a track at y
        d.via("metal1", "metal2", x - 0.3, y - 0.05, x + 0.3, y + 0.35)

    def v23(x, y):
        d.via("metal2", "metal3", x - 0.2, y - 0.05, x + 0.2, y + 0.35)

    def sv(s, y):  # via1 on a MOS's source/drain strip, 0.29 x 0.52 um (over Mn.d's 0.145 um2)
        d.via("metal1", "metal2", s[0] - 0.065, y, s[2] + 0.065, y + 0.52)

    # -- rails: ground along the bottom on a substrate tie, vcc along the top, gsw above the footer
    ptap(d, 1.0, 0.1, 86.0, 1.0)
    d.rect("metal1", 0.0, 0.0, XRIGHT, 1.2)
    vcc = d.rect("metal1", 25.9, 52.0, 86.8, 54.0)
    d.rect("metal2", 24.0, 13.0, 85.0, 14.4)                      # gsw
    d.label("metal1", "gnd", (50.0, 0.0, 52.0, 1.2))
    d.label("metal1", "vcc", (50.0, 52.0, 52.0, 54.0))

    # -- capacitors: bypass of the divider tap (bottom), of inn (middle), input coupling (top)
    cmim(d, 1.6, 1.6, 14, 14)                  # XCVB vb1 gnd
    cby = cmim(d, 1.6, 17.9, 16.3, 16.3)       # XCBYP inn gnd
    cin = cmim(d, 1.6, 36.0, 16.3, 16.3)       # XCIN clk_in inp
    # bottom plates of XCVB and XCBYP to ground through a Metal5 strip at the left edge
    d.rect("metal5", 0.0, 0.0, 1.0, 34.8)
    d.via("metal1", "metal5", 0.1, 0.1, 0.9, 1.1)
    # clk_in enters on TopMetal1 at the left edge
    d.rect("topmetal1", 0.0, 43.3, cin["top"][0] + 0.1, 44.94)
    d.label("topmetal1", "clk_in", (0.0, 43.3, 1.0, 44.94))
    # inp: XCIN's bottom plate, a Metal5 tab down to Metal2
    d.rect("metal5", 18.5, 35.4, 19.8, 36.6)
    d.via("metal2", "metal5", 18.6, 35.5, 19.7, 36.5)
    # inn: XCBYP's top plate, a TopMetal1 tab onto a Metal5 island, down to Metal2
    d.rect("topmetal1", cby["top"][2] - 0.5, 32.6, 21.0, 34.24)
    d.via("metal5", "topmetal1", 19.2, 32.6, 21.0, 34.24)
    d.via("metal2", "metal5", 19.6, 33.0, 20.6, 34.0)
    d.rect("metal2", 20.3, 33.0, 20.7, Y_LB + 0.3)
    # vb1: XCVB's top plate the same way, down to Metal3 and along to the vb1 line
    d.rect("topmetal1", 15.0, 12.0, 18.4, 13.64)
    d.via("metal5", "topmetal1", 16.8, 12.0, 18.4, 13.64)
    d.via("metal3", "metal5", 17.1, 12.3, 18.1, 13.3)
    d.rect("metal3", 17.1, 12.4, 25.6, 12.9)
    d.rect("metal3", 25.2, 12.4, 25.6, 54.08)                    # vb1 line up the bias column

    # -- bias column: dc feeds XRINP/XRINN from vb1, divider XRTOP (to vcc) and XRBOT (to gsw)
    rinp = rppd(d, 21.5, 27.0, 0.5, 7.51)       # 0.5 um between the salicide blocks (Sal.b 0.42)
    rinn = rppd(d, 22.9, 27.0, 0.5, 7.51)
    rbot = rppd(d, 24.3, 15.0, 0.5, 38.6)
    rtop = rppd(d, 26.0, 42.4, 0.5, 9.46)
    track(18.6, XQ1 + 0.3, Y_LA)                                   # inp
    track(20.3, XQ2 + 0.3, Y_LB)                                   # inn
    d.rect("metal1", rinp["b"][0], rinp["b"][1], rinp["b"][2], Y_LA + 0.35)
    d.via("metal1", "metal2", rinp["b"][0] - 0.02, Y_LA - 0.05, rinp["b"][2] + 0.02, Y_LA + 0.35)
    d.rect("metal1", rinn["b"][0], rinn["b"][1], rinn["b"][2], Y_LB + 0.35)
    d.via("metal1", "metal2", rinn["b"][0] - 0.02, Y_LB - 0.05, rinn["b"][2] + 0.02, Y_LB + 0.35)
    for r in (rinp, rinn):
        d.via("metal1", "metal2", r["a"][0] - 0.02, 26.52, r["a"][2] + 0.02, 26.92)
    d.rect("metal2", rinp["a"][0] - 0.02, 26.52, 25.6, 26.92)
    d.via("metal2", "metal3", 25.2, 26.52, 25.6, 26.92)
    d.rect("metal1", rbot["a"][0], 13.0, rbot["a"][2], rbot["a"][3])
    d.via("metal1", "metal2", rbot["a"][0] - 0.02, 13.1, rbot["a"][2] + 0.02, 14.3)
    d.via("metal1", "metal3", rbot["b"][0] - 0.02, 53.68, rbot["b"][2] + 0.02, 54.08)
    d.rect("metal3", rbot["b"][0] - 0.02, 53.68, 25.6, 54.08)
    d.rect("metal1", 25.1, rtop["a"][1] - 0.05, rtop["a"][2], rtop["a"][3] + 0.05)
    d.via("metal1", "metal3", 25.1, rtop["a"][1] - 0.05, 25.7, rtop["a"][3] + 0.05)

    # -- the npn row, each with its load above: limiter pairs, then the followers
    q = {}
    for name, x in (("Q1", XQ1), ("Q2", XQ2), ("Q4", XQ4), ("Q3", XQ3), ("QFP", XF)):
        q[name] = npn(d, x, YQ, 2)
    q["QFN"] = npn(d, XF, YQN, 2)
    for name, x, l in (("Q1", XQ1, 2.8), ("Q2", XQ2, 2.8), ("Q4", XQ4, 3.6), ("Q3", XQ3, 3.6)):
        r = rppd(d, x - 2, 51.9 - l, 4, l)
        d.rect("metal1", x - 1.85, q[name]["c"][1], x + 1.85, r["a"][3])   # collector to load
    d.rect("metal1", XF - 1.85, q["QFP"]["c"][1], XF + 1.85, vcc[1])      # QFP's collector
    # base tails: Metal1 from each base strip down below the row onto its track
    for name, x, y in (("Q1", XQ1, Y_LA), ("Q2", XQ2, Y_LB), ("Q4", XQ4, Y_LA), ("Q3", XQ3, Y_LB),
                       ("QFP", XF, Y_LA), ("QFN", XF, Y_LA - 10.7)):
        d.rect("metal1", x - 0.3, y - 0.05, x + 0.3, q[name]["b"][3])
        v12(x, y)
    # stage to stage: up from a collector, across on Metal2, down on Metal3, across to a base
    for xc, yh, xv, yl, xb in ((XQ1, Y_HA, X_V1, Y_LA, XQ4), (XQ2, Y_HB, X_V2, Y_LB, XQ3),
                               (XQ4, Y_HA, X_V3, Y_LA, XF), (XQ3, Y_HB, X_V4, Y_LA - 10.7, XF)):
        v12(xc, yh)
        track(xc - 0.3, xv + 0.2, yh)
        v23(xv, yh)
        drop(xv, yl, yh + 0.3)
        v23(xv, yl)
        track(xv - 0.2, xb + 0.3, yl)
    # emitters of each pair joined on Metal2, their tail taken down on Metal3 at the pair's axis
    for a, b in (("Q1", "Q2"), ("Q4", "Q3")):
        e1, e2 = q[a]["e"], q[b]["e"]
        d.rect("metal2", e1[2], e1[1], e2[0], e1[3])
    ax1, ax2 = (XQ1 + XQ2) / 2, (XQ4 + XQ3) / 2
    d.via("metal2", "metal3", ax1 - 0.3, YQ - 0.5, ax1 + 0.3, YQ + 0.5)
    d.via("metal2", "metal3", ax2 - 0.3, YQ - 0.5, ax2 + 0.3, YQ + 0.5)

    # -- first stage's tail resistor XRT1 under the pair: t1 above, gsw below
    rt1 = rppd(d, ax1 - 1, 28.9, 2, 4.1)
    d.via("metal1", "metal3", ax1 - 0.5, rt1["b"][1] - 0.05, ax1 + 0.5, rt1["b"][3] + 0.05)
    d.rect("metal3", ax1 - 0.3, rt1["b"][1] - 0.05, ax1 + 0.3, YQ + 0.5)
    d.via("metal1", "metal3", ax1 - 0.5, rt1["a"][1] - 0.05, ax1 + 0.5, rt1["a"][3] + 0.05)
    d.rect("metal3", ax1 - 0.3, 13.1, ax1 + 0.3, rt1["a"][3] + 0.05)
    d.via("metal2", "metal3", ax1 - 0.5, 13.1, ax1 + 0.5, 14.3)

    # -- second stage's nMOS tail mirror under the pair, on a ground tie strip
    ptap(d, 27.0, 21.0, 51.0, 1.0)
    d.rect("metal1", 27.0, 21.0, 78.0, 22.0)
    d.rect("metal1", 77.0, 1.0, 77.8, 21.5)                       # the strip's ground, down
    nt2 = mos(d, "nmosHV", ax2 - 5.43, 23.0, 96, 0.5, 12)         # XNT2 t2 ng gnd
    ntd = mos(d, "nmosHV", 51.0, 23.0, 9, 0.5, 1)                 # XNTD ng ng gnd
    mng = mos(d, "nmosHV", 48.5, 23.0, 2, 0.45, 1)                # XMNG ng gsw gnd
    d.rect("thickgateox", 48.2, 22.45, 64.7, 33.1)   # one oxide over the three (TGO.e: 0.86 apart)
    for m in (nt2, ntd, mng):
        for s in m["sd"][0::2]:                                   # sources down to the strip
            d.rect("metal1", s[0] - 0.05, 21.9, s[2] + 0.05, s[1] + 0.1)
    for s in nt2["sd"][1::2]:                                     # XNT2's drains: t2
        sv(s, 29.83)
    d.rect("metal2", nt2["sd"][1][0] - 0.065, 29.83, nt2["sd"][-2][2] + 0.065, 30.35)
    d.via("metal2", "metal3", ax2 - 0.3, 29.83, ax2 + 0.3, 30.35)
    d.rect("metal3", ax2 - 0.3, 29.83, ax2 + 0.3, YQ + 0.5)
    g2 = gate_bar(d, nt2)
    gd = gate_bar(d, ntd)
    gm = gate_bar(d, mng)
    d.rect("metal1", gd[0], gd[1], g2[0] + 0.35, gd[3])         # XNTD's gate to XNT2's
    d.rect("metal1", g2[0], g2[1], g2[0] + 0.35, gd[3])
    sd = ntd["sd"][1]                                             # XNTD's drain to its gate
    sv(sd, 31.18)
    d.via("metal1", "metal2", sd[0] - 0.065, gd[1], sd[2] + 0.25, gd[3])
    d.rect("metal2", sd[0] - 0.065, 31.18, sd[2] + 0.25, gd[3])
    d.via("metal1", "metal3", gm[0], gm[1], gm[2], gm[3])        # XMNG's gate: gsw
    d.rect("metal3", gm[0], 13.1, gm[2], gm[3])
    d.via("metal2", "metal3", gm[0], 13.1, gm[2], 14.3)
    for s in (ntd["sd"][1], mng["sd"][1]):                        # ng along, to XPG below
        sv(s, 23.7)
    d.rect("metal2", 47.3, 23.7, ntd["sd"][1][2] + 0.065, 24.22)
    d.rect("metal2", 47.3, 18.03, 47.7, 24.22)

    # -- XPG, the mirror's reference from vgp, in its n-well under the mirror
    pg = mos(d, "pmosHV", 49.5, 16.6, 16, 2, 8)                   # XPG ng vgp vcc
    d.rect("nwell", 47.0, 15.2, 71.5, 19.9)
    # a well tie at each end: every part of the 19 um wide diffusion within 20 um of one (LU.a),
    # each 0.38 um clear of the device's thick oxide (TGO.b, 0.27)
    nts = [ntap(d, 47.5, 16.6, 1, 1), ntap(d, 70.0, 16.6, 1, 1)]
    for s in pg["sd"][0::2]:                                      # sources: vcc
        sv(s, 16.65)
    for s in pg["sd"][1::2]:                                      # drains: ng
        sv(s, 18.03)
    d.rect("metal2", 47.3, 18.03, pg["sd"][-2][2] + 0.065, 18.55)
    for nt in nts:
        d.via("metal1", "metal2", nt["m1"][0], 16.65, nt["m1"][2], 17.17)
    d.rect("metal2", nts[0]["m1"][0], 16.65, 86.8, 17.17)         # vcc, over to the vcc line
    gp = gate_bar(d, pg, top=False)
    d.via("metal1", "metal3", 59.7, gp[1], 60.3, gp[3])           # vgp, down to the bottom edge
    d.rect("metal3", 59.7, 0.0, 60.3, gp[3])
    d.label("metal3", "vgp", (59.7, 0.0, 60.3, 0.5))

    # -- followers' sinks beside them; ck and ckb straight out to the right edge on Metal2, side by
    # side and of one length (10.15 um each), crossing the gsw and vcc lines alike
    for name, yq, lab in (("QFP", YQ, "ck"), ("QFN", YQN, "ckb")):
        e = q[name]["e"]
        out = d.rect("metal2", e[2], yq - 0.5, XRIGHT, yq + 0.5)
        d.label("metal2", lab, (XRIGHT - 0.5, out[1], XRIGHT, out[3]))
        r = rppd(d, 81.2, yq - 5.7, 2, 5.42)                      # XRFP / XRFN
        d.via("metal1", "metal2", r["b"][0] + 0.1, r["b"][1] - 0.05, r["b"][2] - 0.1, r["b"][3] + 0.05)
        d.rect("metal1", r["a"][0], r["a"][1], 85.0, r["a"][3])
        d.via("metal1", "metal3", 84.2, r["a"][1] - 0.05, 85.0, r["a"][3] + 0.05)
    d.rect("metal3", 84.2, 13.1, 85.0, YQ - 5.5)                  # gsw line down the right side
    d.via("metal2", "metal3", 84.2, 13.1, 85.0, 14.3)
    c = q["QFN"]["c"]                                             # QFN's collector over to vcc
    d.rect("metal1", c[0], c[1], 86.8, c[3])
    d.via("metal1", "metal3", 85.8, c[1], 86.8, c[3])
    d.rect("metal3", 85.8, 4.6, 86.8, 54.0)                       # vcc line down the right side
    d.via("metal1", "metal3", 85.8, 52.0, 86.8, 54.0)
    d.via("metal2", "metal3", 85.8, 16.65, 86.8, 17.17)

    # -- footer XMF under the first stage: sources to the ground rail, drains up into gsw
    mf = mos(d, "nmosHV", 28.5, 2.0, 200, 0.45, 20)               # XMF gsw eng gnd
    for s in mf["sd"][0::2]:
        d.rect("metal1", s[0] - 0.05, 1.0, s[2] + 0.05, s[1] + 0.1)
    for s in mf["sd"][1::2]:
        sv(s, 11.18)
    d.rect("metal2", mf["sd"][1][0] - 0.065, 11.18, mf["sd"][-2][2] + 0.065, 14.4)
    gf = gate_bar(d, mf)
    rg = rppd(d, 26.6, 2.5, 0.5, 9.6)                             # XRG en eng
    d.rect("metal1", rg["b"][0], gf[1], gf[0] + 0.1, gf[3])
    d.rect("metal1", rg["a"][0], 1.5, rg["a"][2], rg["a"][3])
    d.via("metal1", "metal2", rg["a"][0], 1.5, rg["a"][2], 1.9)
    d.rect("metal2", 26.4, 0.0, 27.3, 1.9)
    d.label("metal2", "en", (26.4, 0.0, 27.3, 0.5))

    # -- XMPU lifts gsw to vcc in power-down: in its n-well at the bottom right, gate on en
    mpu = mos(d, "pmosHV", 80.0, 3.0, 8, 0.45, 2)                 # XMPU gsw en vcc
    d.rect("nwell", 79.3, 1.85, 84.6, 7.8)
    ntp = ntap(d, 83.0, 3.0, 1, 1)
    gu = gate_bar(d, mpu, top=False)
    d.rect("metal1", gu[0], 1.5, gu[0] + 0.46, gu[3])
    d.via("metal1", "metal2", gu[0], 1.5, gu[0] + 0.46, 1.9)
    d.rect("metal2", 26.4, 1.5, gu[0] + 0.46, 1.9)                # en along the bottom
    for s in mpu["sd"][0::2]:
        sv(s, 4.6)
    d.rect("metal1", ntp["m1"][0], ntp["m1"][1], ntp["m1"][2], 5.12)
    d.via("metal1", "metal2", ntp["m1"][0], 4.6, ntp["m1"][2], 5.12)
    d.rect("metal2", mpu["sd"][0][0] - 0.065, 4.6, 86.8, 5.12)
    d.via("metal2", "metal3", 85.8, 4.6, 86.8, 5.12)
    s = mpu["sd"][1]
    sv(s, 6.4)
    d.rect("metal2", s[0] - 0.065, 6.4, s[2] + 0.065, 14.4)
    return d.top


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/inbuf.gds"
    ly = db.Layout()
    ly.dbu = 0.001
    draw(ly)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
