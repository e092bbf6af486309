"""Two kit rules measured on the drawn core on its own (the specification's own check).

    python3 -m leifilt.layout.rules build/gds/lf_core.gds [CELL] [--netlist EXTRACTED]

(the netlist defaults to $SIGNOFF_NETLIST where that is set: the layout measured must be the one
that was extracted, so its counts of MOS gates and MIM plates must equal the netlist's devices)

LU.b: every part of an N+ area outside an n-well (Activ not under pSD nor NWell) lies within
20 um of a substrate tie (Activ under pSD, outside NWell).  Figure lu_b_max_um: the farthest such
point's distance to its nearest tie (sampled on a 0.05 um grid and at every vertex).

Wide-line spacing: 0.22 um beside a Metal1 line wider than 0.3 um (run over 1 um); 0.24 um on
Metal2..Metal5 beside a line wider than 0.39 um over a run above 1 um; 0.6 um on Metal1..Metal5
where width and run pass 10 um; 5 um on TopMetal2 beside a line wider than 5 um over a run above
50 um.  Figures: wide_space_viol (all rules), and one count per rule.

A missing file, cell or layer that the core must have fails.
"""

import os
import sys

import numpy as np

import klayout.db as db

LAYERS = {"GatPoly": (5, 0), "MIM": (36, 0), "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "M1": (8, 0), "M2": (10, 0),
          "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}
LU_B_STEP = 0.05
# (name, layer, width above, run above, space): the rule's spacing beside such a line
WIDE_RULES = [("m1_e", "M1", 0.3, 1.0, 0.22)] + \
    [(f"m{k}_e", f"M{k}", 0.39, 1.0, 0.24) for k in range(2, 6)] + \
    [(f"m{k}_f", f"M{k}", 10.0, 10.0, 0.6) for k in range(1, 6)] + \
    [("tm2_br", "TM2", 5.0, 50.0, 5.0)]


def load(path, cell=None):
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as exc:
        raise ValueError(f"cannot read {path}: {exc}") from exc
    if cell:
        top = ly.cell(cell)
        if top is None:
            raise ValueError(f"no cell {cell} in {path}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells; name one")
        top = tops[0]
    return ly, top


def region(ly, top, name):
    li = ly.find_layer(*LAYERS[name])
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def _points(poly_region, dbu, step):
    """Vertices and a grid of points inside each polygon (um)."""
    pts = []
    for poly in poly_region.each():
        b = poly.bbox()
        for p in poly.each_point_hull():
            pts.append((p.x * dbu, p.y * dbu))
        xs = np.arange(b.left * dbu, b.right * dbu + 1e-9, step)
        ys = np.arange(b.bottom * dbu, b.top * dbu + 1e-9, step)
        for x in xs:
            for y in ys:
                if poly.inside(db.Point(round(x / dbu), round(y / dbu))):
                    pts.append((x, y))
    return np.array(pts, float).reshape(-1, 2)


def _segments(poly_region, dbu):
    segs = []
    for poly in poly_region.each():
        for e in poly.each_edge():
            segs.append((e.p1.x * dbu, e.p1.y * dbu, e.p2.x * dbu, e.p2.y * dbu))
    return np.array(segs, float).reshape(-1, 4)


def _distance(pts, segs):
    """Distance of each point to the nearest segment."""
    best = np.full(len(pts), np.inf)
    for x1, y1, x2, y2 in segs:
        dx, dy = x2 - x1, y2 - y1
        ll = dx * dx + dy * dy
        t = np.zeros(len(pts)) if ll == 0 else np.clip(((pts[:, 0] - x1) * dx + (pts[:, 1] - y1) * dy) / ll, 0, 1)
        d = np.hypot(pts[:, 0] - (x1 + t * dx), pts[:, 1] - (y1 + t * dy))
        best = np.minimum(best, d)
    return best


def lu_b_max_um(ly, top):
    activ = region(ly, top, "Activ")
    psd = region(ly, top, "pSD")
    nwell = region(ly, top, "NWell")
    if activ.is_empty():
        raise ValueError("no Activ: not a drawn core")
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise ValueError("N+ area but no substrate tie")
    pts = _points(nplus, ly.dbu, LU_B_STEP)
    return float(_distance(pts, _segments(ties, ly.dbu)).max())


def wide_space_violations(ly, top, layer, width, run, space):
    """Edge pairs closer than space where one edge bounds a part wider than width, over a parallel
    run above run."""
    metal = region(ly, top, layer)
    if metal.is_empty():
        return 0
    dbu = ly.dbu
    h = int(round(width / 2 / dbu)) + 1
    wide = metal.sized(-h).sized(h) & metal
    if wide.is_empty():
        return 0
    pairs = metal.space_check(int(round(space / dbu)), metrics=db.Metrics.Projection,
                              min_projection=int(round(run / dbu)) + 1)
    return sum(1 for ep in pairs.each() if _on_wide(ep.first, wide) or _on_wide(ep.second, wide))


def _on_wide(edge, wide):
    """The edge's midpoint lies on the boundary of the wide part."""
    mid = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    box = db.Region(db.Box(mid.x - 1, mid.y - 1, mid.x + 1, mid.y + 1))
    return not box.interacting(wide).is_empty()


def check_against_netlist(ly, top, text):
    """The layout's MOS gates and MIM plates number as the extracted netlist's devices."""
    lines, inside, found = [], False, False
    for ln in text.splitlines():
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt":
            inside = len(f) > 1 and f[1] == top.name
            found = found or inside
        elif f[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(f)
    if not found:
        raise ValueError(f"the netlist has no .subckt {top.name}")
    mos = sum(1 for ln in lines if ln[0][0] in "xXmM" and any(f.startswith(("sg13_hv_", "sg13_lv_")) for f in ln))
    mim = sum(1 for ln in lines if ln[0][0] in "xXcC" and "cap_cmim" in ln)
    gates = (region(ly, top, "GatPoly") & region(ly, top, "Activ")).count()
    plates = region(ly, top, "MIM").count()
    if (mos, mim) != (gates, plates):
        raise ValueError(f"the layout ({gates} gates, {plates} MIM plates) is not the extracted "
                         f"netlist's ({mos} MOS, {mim} cap_cmim)")


def figures(ly, top):
    figs = {"lu_b_max_um": lu_b_max_um(ly, top)}
    total = 0
    for name, layer, width, run, space in WIDE_RULES:
        n = wide_space_violations(ly, top, layer, width, run, space)
        figs[f"{name}_viol"] = n
        total += n
    figs["wide_space_viol"] = total
    return figs


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if "--netlist" in argv:
        k = argv.index("--netlist")
        netlist = argv[k + 1] if k + 1 < len(argv) else None
        del argv[k:k + 2]
    if not argv:
        sys.exit("usage: rules.py GDS [CELL] [--netlist EXTRACTED]")
    try:
        ly, top = load(argv[0], argv[1] if len(argv) > 1 else None)
        if netlist:
            if not os.path.isfile(netlist):
                raise ValueError(f"no netlist {netlist}")
            with open(netlist) as fh:
                check_against_netlist(ly, top, fh.read())
        for name, value in figures(ly, top).items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    except ValueError as exc:
        sys.exit(f"rules: {exc}")


if __name__ == "__main__":
    main()
