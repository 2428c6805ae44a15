"""make layout: draw the core's cells (divider, inbuf) and write build/gds/CELL.gds, and
build/gds/core.gds with the two placed side by side as they abut (a view for the figure only;
signoff judges the two cells apart).

Run with the kit's KLayout path set, so that SG13_dev's PCells are there:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

Prints figures of what was drawn, against the kit's values (signoff's DRC stays the check):
  - LU.b: the largest distance from an N+ region outside a well to a substrate tie (limit 20 um);
  - the smallest space beside each wide line on Metal1 to Metal5 and TopMetal2.
"""

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
ROOT = os.path.dirname(HERE)

import parts  # noqa: E402

LU_B = 20.0
# (metal, layer, width above which a line is wide, run above which the rule holds, space)
WIDE = [("Metal1", (8, 0), 0.3, 1.0, 0.22), ("Metal1", (8, 0), 10.0, 10.0, 0.6)]
for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    WIDE += [(f"Metal{n}", (layer, 0), 0.39, 1.0, 0.24), (f"Metal{n}", (layer, 0), 10.0, 10.0, 0.6)]
WIDE += [("TopMetal2", (134, 0), 5.0, 50.0, 5.0)]


def region(cell, layout, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def latchup(cell, layout):
    """The largest distance (um) from an N+ region (Activ outside pSD and NWell) in the substrate to a contacted p+ tie; None if no N+."""
    activ, psd, nsd_block = (region(cell, layout, layer) for layer in ((1, 0), (14, 0), (7, 21)))
    nwell, cont = region(cell, layout, (31, 0)), region(cell, layout, (6, 0))
    nact = (activ - psd - nsd_block - nwell)
    nplus = nact
    ties = (activ & psd - nwell).interacting(cont)
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return float("inf")
    lo, hi = 0, 200000  # nm
    while hi - lo > 50:
        mid = (lo + hi) // 2
        if (nplus - ties.sized(mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return hi / 1000


def wide_space(cell, layout, layer, wide, run, space):
    """The smallest space (um) beside a part of this metal wider than wide, over a run above run.

    Looks up to four times the kit's space; returns None where no such part or no such neighbour is."""
    metal = region(cell, layout, layer)
    w = int(round(wide * 1000))
    fat = (metal.sized(-(w // 2 + 1)).sized(w // 2 + 1) & metal).sized(1)
    if fat.is_empty():
        return None, False
    limit = int(round(max(4 * space, 2.0) * 1000))
    pairs = metal.space_check(limit, False, db.Metrics.Projection, None, int(round(run * 1000)) + 1)
    best = None
    for pair in pairs.each():
        if db.Edges([pair.first, pair.second]).interacting(fat).is_empty():
            continue
        if best is None or pair.distance() < best:
            best = pair.distance()
    return (None if best is None else best / 1000), True


def figures(name, cell, layout):
    lu = latchup(cell, layout)
    print(f"{name}: LU.b largest distance from an N+ region outside a well to a substrate tie: "
          + ("no N+ region" if lu is None else f"{lu:.2f} um (limit {LU_B:.0f})"))
    for metal, layer, wide, run, space in WIDE:
        got, any_wide = wide_space(cell, layout, layer, wide, run, space)
        if not any_wide:
            text = "no such line"
        elif got is None:
            text = f"none within {max(4 * space, 2.0):g} um"
        else:
            text = f"{got:.3f} um ({'ok' if got >= space - 1e-9 else 'UNDER'})"
        print(f"{name}: {metal} wider than {wide:g} um over a run above {run:g} um: smallest space {text}, kit {space:g}")


def main():
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    import divider
    import inbuf
    cells = [("divider", divider.draw), ("inbuf", inbuf.draw)]
    for name, draw in cells:
        layout = db.Layout()
        layout.dbu = 0.001
        top = draw(layout)
        if top.name != name:
            raise SystemExit(f"core: {name}.draw made a cell named {top.name}")
        path = os.path.join(out, f"{name}.gds")
        layout.write(path)
        print(f"{name}: wrote {os.path.relpath(path, ROOT)}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
        figures(name, top, layout)
    core(out)


def core(out):
    """The input buffer at the origin, the divider against its right edge, raised so that the
    buffer's ck and ckb (inbuf.YQ, inbuf.YQN) meet the divider's entries (divider.YCK, divider.YCKB)."""
    import divider
    import inbuf
    if abs((inbuf.YQ - inbuf.YQN) - (divider.YCK - divider.YCKB)) > 1e-6:
        raise SystemExit("core: the divider's ck and ckb entries are not as far apart as the buffer's outputs")
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {"inbuf": inbuf.draw(layout), "divider": divider.draw(layout)}
    top = layout.create_cell("core")
    dy = inbuf.YQN - divider.YCKB
    for name, x, y in (("inbuf", 0.0, 0.0), ("divider", inbuf.XRIGHT, dy)):
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(parts.um(x), parts.um(y))))
    path = os.path.join(out, "core.gds")
    layout.write(path)
    print(f"core: wrote {os.path.relpath(path, ROOT)}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um; "
          f"divider at ({inbuf.XRIGHT:.1f}, {dy:.1f}) um, ck at y = {inbuf.YQ:.1f} um and ckb at y = {inbuf.YQN:.1f} um")


main()
