import os
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "thickgateox": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]

# cut between metal k and k+1: size, space in an array, enclosure below, enclosure above
CUTS = [
    ("via1", 0.19, 0.29, 0.05, 0.05),
    ("via2", 0.19, 0.29, 0.05, 0.05),
    ("via3", 0.19, 0.29, 0.05, 0.05),
    ("via4", 0.19, 0.29, 0.05, 0.05),
    ("topvia1", 0.42, 0.42, 0.1, 0.42),
    ("topvia2", 0.9, 1.06, 0.5, 0.5),
]

LIB = "SG13_dev"


def load_kit():
    """Registers IHP's PCell library when run outside KLayout (KLayout's autorun does it inside)."""
    if db.Library.library_by_name(LIB) is not None:
        return
    tech = os.environ.get("KLAYOUT_PATH") or os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
    sys.path.append(os.path.join(tech, "python"))
    sys.path.append(os.path.join(tech, "python/pycell4klayout-api/source/python"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def um(v):
    return int(round(v * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def ubox(b):
    return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)


class Drawing:
    """The top cell with its layers, and small helpers that draw into it."""

    def __init__(self, layout, name):
        self.ly = layout
        self.top = layout.create_cell(name)
        self.cells = {}

    def layer(self, name, purpose=0):
        a, _ = LAYERS[name]
        return self.ly.layer(a, purpose)

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(box(x1, y1, x2, y2))
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.ly.create_cell(kind, LIB, params)
            if cell is None:
                raise RuntimeError(f"PCell {kind} not found in {LIB}: run with KLAYOUT_PATH set")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, rot=0, mirror=False):
        t = db.Trans(rot, mirror, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), t))
        return t

    def shapes_of(self, cell, t, name, purpose=0):
        li = self.layer(name, purpose)
        return [ubox(t * s.bbox()) for s in cell.shapes(li).each()]

    def label(self, metal, text, b):
        """A port: its name on the metal's text layer (25) and a pin box with the name (2)."""
        x1, y1, x2, y2 = b
        a, _ = LAYERS[metal]
        pin = self.ly.layer(a, 2)
        self.top.shapes(pin).insert(box(x1, y1, x2, y2))
        at = db.Trans(db.Point(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.top.shapes(pin).insert(db.Text(text, at))
        self.top.shapes(self.ly.layer(a, 25)).insert(db.Text(text, at))

    def via(self, lo, hi, x1, y1, x2, y2):
        """A stack of cut arrays from metal lo to metal hi, every metal between covering the box."""
        i, j = METALS.index(lo), METALS.index(hi)
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        if i < 5 and (x2 - x1) * (y2 - y1) < 0.145:
            raise ValueError(f"via box {x2 - x1:.3f} x {y2 - y1:.3f} um is under the thin metals' area (M1.d, Mn.d)")
        for k in range(i, j + 1):
            self.rect(METALS[k], x1, y1, x2, y2)
        for k in range(i, j):
            cut, size, space, enc_lo, enc_hi = CUTS[k]
            enc = max(enc_lo, enc_hi)
            self.cut_array(cut, size, space, x1 + enc, y1 + enc, x2 - enc, y2 - enc)

    def cut_array(self, cut, size, space, x1, y1, x2, y2):
        nx = int((x2 - x1 + space + 1e-9) // (size + space))
        ny = int((y2 - y1 + space + 1e-9) // (size + space))
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {cut} in {x2 - x1:.3f} x {y2 - y1:.3f} um")
        # snap the array to the 5 nm grid, centred in the box
        w = nx * size + (nx - 1) * space
        h = ny * size + (ny - 1) * space
        x0 = round(((x1 + x2) / 2 - w / 2) / 0.005) * 0.005
        y0 = round(((y1 + y2) / 2 - h / 2) / 0.005) * 0.005
        for a in range(nx):
            for b in range(ny):
                x = x0 + a * (size + space)
                y = y0 + b * (size + space)
                self.rect(cut, x, y, x + size, y + size)


# ---- the kit's devices, each returning its terminals in the top cell's um


def npn(d, x, y, nx, flip=False):
    """npn13G2 with nx emitters; x, y is the middle of the emitters. flip puts the collector below."""
    cell = d.pcell("npn13G2", Nx=nx)
    t = d.place(cell, x - 1.85 * (nx - 1) / 2, y, mirror=flip)
    m1 = sorted(d.shapes_of(cell, t, "metal1", 2), key=lambda b: b[1])
    c, b = (m1[0], m1[-1]) if flip else (m1[-1], m1[0])
    return {"c": c, "b": b, "e": d.shapes_of(cell, t, "metal2", 2)[0], "bbox": ubox(t * cell.bbox())}


def rppd(d, x, y, w, l, rot=0):
    """rppd with its body's lower left corner at x, y (rot 1: turned 90 degrees, ends left and right)."""
    cell = d.pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)
    t = d.place(cell, x, y, rot=rot)
    ends = sorted(d.shapes_of(cell, t, "metal1"), key=lambda b: (b[0], b[1]))
    return {"a": ends[0], "b": ends[1], "bbox": ubox(t * cell.bbox())}


def cmim(d, x, y, w, l):
    cell = d.pcell("cmim", w=f"{w}u", l=f"{l}u")
    t = d.place(cell, x, y)
    return {"top": d.shapes_of(cell, t, "topmetal1")[0], "bot": d.shapes_of(cell, t, "metal5")[0],
            "bbox": ubox(t * cell.bbox())}


def mos(d, kind, x, y, w, l, ng):
    """A MOS of ng fingers, lower left corner of its diffusion at x, y.

    Returns the source/drain strips left to right (even: source) and the gate stripes."""
    cell = d.pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    t = d.place(cell, x, y)
    strips = sorted(d.shapes_of(cell, t, "metal1"), key=lambda b: b[0])
    gates = sorted(d.shapes_of(cell, t, "gatpoly"), key=lambda b: b[0])
    return {"sd": strips, "g": gates, "bbox": ubox(t * cell.bbox())}


def ptap(d, x, y, w, l):
    """A substrate tie w by l um, lower left corner at x, y."""
    cell = d.pcell("ptap1", w=f"{w}u", l=f"{l}u")
    t = d.place(cell, x, y)
    return {"m1": d.shapes_of(cell, t, "metal1")[0], "bbox": ubox(t * cell.bbox())}


def ntap(d, x, y, w, l):
    cell = d.pcell("ntap1", w=f"{w}u", l=f"{l}u")
    t = d.place(cell, x, y)
    return {"m1": d.shapes_of(cell, t, "metal1")[0], "bbox": ubox(t * cell.bbox())}


def gate_bar(d, m, top=True):
    """Joins a MOS's gate stripes by a poly bar beyond its diffusion (above, or below), contacted
    to a Metal1 bar 0.35 um tall that a via1 can land on, and returns that bar. The poly keeps
    0.07 um to the diffusion (Gat.d), the contacts 0.345 um (Cnt.e, 0.14), the Metal1 0.25 um from
    the strips' ends; the thick-gate oxide is carried over the bar."""
    g = m["g"]
    x1, x2 = g[0][0], g[-1][2]
    s = 1 if top else -1
    edge = m["sd"][0][3] if top else m["sd"][0][1]
    d.rect("gatpoly", x1, edge + s * 0.07, x2, edge + s * 0.75)
    d.rect("thickgateox", x1 - 0.27, edge, x2 + 0.27, edge + s * 1.05)
    n = int((x2 - x1 - 0.14 + 0.2) // 0.36)
    c0 = (x1 + x2) / 2 - (n * 0.36 - 0.2) / 2
    for k in range(n):
        cx = round((c0 + k * 0.36) / 0.005) * 0.005
        d.rect("cont", cx, edge + s * 0.345, cx + 0.16, edge + s * 0.505)
    return d.rect("metal1", x1, edge + s * 0.25, x2, edge + s * 0.6)
