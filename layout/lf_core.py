"""Draw lf_core, the ladder core, with klayout.db and the kit's PCells (library SG13_dev).

    bash layout/draw.sh lf_core
    (-rd out=PATH for another file; -rd part=tg for a test cell of one unit and one switch pair)

writes build/gds/lf_core.gds.  The plan, section "Layout of lf_core": one grid of 22 x 21
identical cmim units inside a ring of dummies (24 x 23 sites), columns assigned in a sequence
mirrored about the centre; each Cs unit on the first row facing its two switches; the switch row
under the array; R_aa as ten straight rppd strips below it.  Straight straps only, no router.
"""

import os
import sys

from leifilt import constants
from leifilt.layout.kit import Drawer

# ---- ARRAY
CU_SIDE = f"{constants.CU_SIDE_UM:.2f}u"    # 0.5 pF unit
CS_SIDE = f"{constants.CS_SIDE_UM:.2f}u"    # switched units: a unit less their drawn wiring (DR3)
CS_OFF = (constants.CU_SIDE_UM - constants.CS_SIDE_UM) / 2     # the smaller plate centred in its site
PITCH = 20.2                  # Metal5 plates (MIM + 0.6) 0.74 apart: over M5.f's 0.6 for wide lines
NI, NJ = 24, 23               # sites with the dummy ring
# columns of the inner grid (22), mirrored about the centre; 'p' marks a partial column.  Ordered
# by how loud each node is: a column's neighbours are of its own or the next section only (NA
# beside NA or N1, ..., N3 beside N2 or N3), so NA's PWM swing couples to N1, not N3; the eight
# partial columns meet in the middle, where the Cs units find dummy neighbours
HALF = ["AA", "AA", "AA", "AA", "N1", "N2", "N3", "pN3", "pN2", "pN1", "pAA"]
LOUDNESS = {"NA": 0, "N1": 1, "N2": 2, "N3": 3}
COLS = HALF + HALF[::-1]
ROWS = 21
CS_COL = {"S1": 9, "S2": 11, "S3": 13}   # first-row sites (partial columns, dummy neighbours)
DROP_DX = 14.0                # each Cs drop: TopMetal2 over its ring dummy, clear of the Metal5 bridges


def partial_rows(c):
    """Rows of a partial column's units: middle rows, point-mirrored between the pair."""
    node = COLS[c][1:]
    if node == "AA":          # 6 units: rows 7-12 on the left, 8-13 on its mirror
        return range(7, 13) if c < 11 else range(8, 14)
    return range(2, 19)       # 17 units


def loud_neighbours(cols=None):
    """Pairs of adjacent columns whose nodes are more than one section apart (must be none)."""
    base = ["NA" if c.lstrip("p") == "AA" else c.lstrip("p") for c in (cols or COLS)]
    return [(k, a, b) for k, (a, b) in enumerate(zip(base, base[1:]))
            if abs(LOUDNESS[a] - LOUDNESS[b]) > 1]


def site_map():
    """{(c, r): node} for the active sites of the inner grid; the rest are dummies."""
    m = {}
    for c, name in enumerate(COLS):
        if name.startswith("p"):
            for r in partial_rows(c):
                m[(c, r)] = name[1:]
        else:
            for r in range(ROWS):
                m[(c, r)] = name
    for s, c in CS_COL.items():
        assert (c, 0) not in m
        m[(c, 0)] = s
    return {k: ("NA" if v == "AA" else v) for k, v in m.items()}


# ---- THE UNIT ARRAY
def draw_array(d, sites):
    """Units on all 24 x 23 sites; TM1 joins same-node neighbours in a column and every pair of
    adjacent dummies; Metal5 bridges join all bottom plates (VSS).  Returns each column's top
    active unit per node, for the straps up to the buses."""
    node_at = {}
    bare = {c + 1 for c in CS_COL.values()}  # ring sites under the Cs drops: the PCell's plates only
    for i in range(NI):
        for j in range(NJ):
            c, r = i - 1, j - 1
            node_at[(i, j)] = sites.get((c, r), "DUM")
            if node_at[(i, j)] in CS_COL:
                x, y = i * PITCH, j * PITCH
                d.pcell("cmim", x + CS_OFF, y + CS_OFF, w=CS_SIDE, l=CS_SIDE)
                d.box("M5", x - 0.6, y - 0.6, x + PITCH - 1.34, y + PITCH - 1.34)   # a unit's Metal5
            elif 0 < i < NI - 1 and 0 < j < NJ - 1:
                d.pcell("cmim", i * PITCH, j * PITCH, w=CU_SIDE, l=CU_SIDE)
            else:
                draw_ring_dummy(d, i, j, full=not (j == 0 and i in bare))
    tm_lo, tm_hi = 0.31, 17.95          # the PCell's TopMetal1 plate within a site
    m5_lo, m5_hi = -0.6, 18.86
    for (i, j), n in node_at.items():
        x, y = i * PITCH, j * PITCH
        # Metal5 bridges to the right and up (bottom plates, VSS)
        if i + 1 < NI:
            d.box("M5", x + m5_hi - 0.1, y + 7.1, x + PITCH + m5_lo + 0.1, y + 11.1)
        if j + 1 < NJ:
            d.box("M5", x + 7.1, y + m5_hi - 0.1, x + 11.1, y + PITCH + m5_lo + 0.1)
        # TopMetal1 bridges: dummies to dummies both ways, active units up their column
        up = node_at.get((i, j + 1))
        right = node_at.get((i + 1, j))
        if up is not None and up == n and (n == "DUM" or not n.startswith("S")):
            d.box("TM1", x + 2.0, y + tm_hi - 0.1, x + 16.26, y + PITCH + tm_lo + 0.1)
        if right == "DUM" and n == "DUM":
            y1 = 8.0 if j == 0 else 2.0      # the bottom ring's PCell plates start at 6.57
            d.box("TM1", x + tm_hi - 0.1, y + y1, x + PITCH + tm_lo + 0.1, y + 16.26)
    check_dummies_joined(node_at)
    return node_at


def check_dummies_joined(node_at):
    """Every dummy's top plate must reach the ring's bottom left corner through the bridges."""
    dums = {k for k, n in node_at.items() if n == "DUM"}
    seen, todo = {(0, 0)}, [(0, 0)]
    while todo:
        i, j = todo.pop()
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            q = (i + di, j + dj)
            if q not in dums or q in seen:
                continue
            seen.add(q)
            todo.append(q)
    if seen != dums:
        sys.exit(f"lf_core.py: {len(dums - seen)} dummies are not joined to VSS")


RING_MIM = 12.0               # um: the ring's MIM depth (see draw_ring_dummy)


def draw_ring_dummy(d, i, j, full=True):
    """A ring site: the unit's full Metal5 and TopMetal1 plates (VSS), with a MIM RING_MIM deep
    whose edge facing the grid lies where a unit's would, so the outer grid units see the same
    neighbour at the same gap.  Full-size ring MIMs would bring the total MIM area to 184,052
    um^2, over the kit's MIM.gR (174,800 um^2 a chip); these keep it at 173,456 um^2."""
    x, y = i * PITCH, j * PITCH
    side = float(CU_SIDE[:-1])
    dx = side - RING_MIM if i == 0 else 0.0
    dy = side - RING_MIM if j == 0 else 0.0
    w = RING_MIM if i in (0, NI - 1) else side
    h = RING_MIM if j in (0, NJ - 1) else side
    d.pcell("cmim", x + dx, y + dy, w=f"{w:g}u", l=f"{h:g}u")
    if not full:                # under a Cs drop: no plate beyond the PCell's
        return
    d.box("M5", x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
    d.box("TM1", x + 0.31, y + 0.31, x + side - 0.31, y + side - 0.31)


def column_tops(node_at):
    """{i: (node, j)} the topmost active unit of each inner column (Cs units excluded)."""
    tops = {}
    for i in range(1, NI - 1):
        js = [j for j in range(NJ) if node_at[(i, j)] not in ("DUM", "S1", "S2", "S3")]
        tops[i] = (node_at[(i, max(js))], max(js))
    return tops


# ---- TRANSMISSION GATES
# One lf_tgate (A held side, B switched unit): main NMOS and its half-width dummy in the NMOS row,
# main PMOS and its dummy in the PMOS row (one n-well for the whole row), 2.4 um to the right so
# that the NMOS gate straps (Metal2) pass it.  Local x: A joins at the left, B at BX (shared with
# the mirrored partner).  B runs in Metal2 with Metal1 only on its contacts, so that the switched
# node carries the least Metal1 (the extraction books a node's Metal1 as junction area of a
# dummy whose source and drain share the node).  Local y: NMOS row at 0, PMOS row at YP.
YP = -4.0
BX = 5.3
MOS_W, MOS_DW, MOS_L = "0.3u", "0.15u", "0.45u"


def gate_tap(d, xc, ypoly_bot, ypad, length=0.45):
    """Extend a gate poly (length um long) down to a contact, Metal1 pad and Via1 at (xc, ypad)."""
    d.box("GatPoly", xc - length / 2, ypad - 0.15, xc + length / 2, ypoly_bot + 0.01)
    d.box("Cont", xc - 0.08, ypad - 0.08, xc + 0.08, ypad + 0.08)
    d.box("M1", xc - 0.15, ypad - 0.15, xc + 0.15, ypad + 0.15)
    d.box("V1", xc - 0.095, ypad - 0.095, xc + 0.095, ypad + 0.095)
    d.box("M2", xc - 0.15, ypad - 0.15, xc + 0.15, ypad + 0.15)


def contact_via(d, xc, y):
    """Via1 on a device's source/drain contact (its Metal1 widened to 0.32 um: M1.d area)."""
    d.box("M1", xc - 0.16, y, xc + 0.16, y + 0.3)
    d.box("V1", xc - 0.095, y + 0.055, xc + 0.095, y + 0.245)


def draw_tgate(d, x0, y0, mirror, ystrap, a_to):
    """One transmission gate at (x0, y0); mirror about x0 + BX when mirror.  ystrap: {'G': y,
    'GB': y} of the phase straps (Metal3) below; a_to: y where A's Metal2 ends (its via stack)."""

    def X(u):
        return x0 + 2 * BX - u if mirror else x0 + u

    def dev(name, u, y, w):
        # PCell origin at the activ's lower-left; a mirrored device is flipped about its origin
        if mirror:
            d.pcell(name, X(u), y, mirror=True, rot=2, w=w, l=MOS_L, ng="1")
        else:
            d.pcell(name, X(u), y, w=w, l=MOS_L, ng="1")

    yn, yp = y0, y0 + YP
    dev("nmosHV", 0.0, yn, MOS_W)          # MN: S (A) left, D (B) right
    dev("nmosHV", 1.6, yn, MOS_DW)         # DN: both on B
    dev("pmosHV", 2.4, yp, MOS_W)          # MP
    dev("pmosHV", 4.0, yp, MOS_DW)         # DP
    # gates: MN (G) at u 0.565, DN (GB) 2.195, MP (GB) 2.965, DP (G) 4.595
    ypad_n, ypad_p = yn - 0.6, yp - 0.6
    gates = [(0.565, yn - 0.18, ypad_n, "G"), (2.195, yn - 0.105, ypad_n, "GB"),
             (2.965, yp - 0.18, ypad_p, "GB"), (4.595, yp - 0.105, ypad_p, "G")]
    for u, ybot, ypad, g in gates:
        xc = X(u)
        gate_tap(d, xc, ybot, ypad)
        d.box("M2", xc - 0.15, ystrap[g] - 0.2, xc + 0.15, ypad)
        d.box("V2", xc - 0.095, ystrap[g] - 0.095, xc + 0.095, ystrap[g] + 0.095)
    # B: Via1 on each B contact, Metal2 strips along both rows to the upright at BX
    for u in (0.98, 1.75, 2.64):
        contact_via(d, X(u), yn)
    for u in (3.38, 4.15, 5.04):
        contact_via(d, X(u), yp)
    d.box("M2", X(0.83), yn, X(BX + 0.15), yn + 0.3)
    d.box("M2", X(3.23), yp, X(BX + 0.15), yp + 0.3)
    d.box("M2", X(BX - 0.15), yp, X(BX + 0.15), yn + 0.3)
    # A: sources of both rows to a Metal1 upright at u -0.5..-0.3, then Metal2 down to a_to
    d.box("M1", X(-0.5), yn, X(0.23), yn + 0.3)
    d.box("M1", X(-0.5), yp, X(2.63), yp + 0.3)
    d.box("M1", X(-0.5), yp - 0.3, X(-0.3), yn + 0.3)
    xa = X(-0.4)
    d.box("V1", xa - 0.095, yp - 0.245, xa + 0.095, yp - 0.055)
    d.box("M1", xa - 0.15, yp - 0.3, xa + 0.15, yp)
    d.box("M2", xa - 0.15, a_to, xa + 0.15, yp)
    return xa, X(BX)


# The isolation gate (lf_tgiso: A on NA, B to R_aa's end): one NMOS (w 1.2, l 0.6) in the NMOS row
# and one PMOS (w 1.2, l 0.4) in the PMOS row, no dummies; the same local frame as draw_tgate.  The
# PMOS grows up out of the row's n-well in its PCell's own well.  Each gate's centre and its drain's
# contact follow its length: the PCell's source diffusion is 0.34 um, the drain's contact 0.19 um
# past the gate.
ISO_NW, ISO_NL = "1.2u", 0.6
ISO_PW, ISO_PL = "1.2u", 0.4


def draw_tgiso(d, x0, y0, ystrap, a_to):
    """lf_tgiso at (x0, y0), the NMOS row at y0; ystrap {'G': y, 'GB': y}; a_to: y of A's stack."""
    yn, yp = y0, y0 + YP
    d.pcell("nmosHV", x0, yn, w=ISO_NW, l=f"{ISO_NL}u", ng="1")       # MN: S (A) left, D (B) right
    d.pcell("pmosHV", x0 + 2.4, yp, w=ISO_PW, l=f"{ISO_PL}u", ng="1")  # MP
    ypad_n, ypad_p = yn - 0.6, yp - 0.6
    for u, ybot, ypad, g, gl in ((0.34 + ISO_NL / 2, yn - 0.18, ypad_n, "G", ISO_NL),
                                 (2.4 + 0.34 + ISO_PL / 2, yp - 0.18, ypad_p, "GB", ISO_PL)):
        xc = x0 + u
        gate_tap(d, xc, ybot, ypad, gl)
        d.box("M2", xc - 0.15, ystrap[g] - 0.2, xc + 0.15, ypad)
        d.box("V2", xc - 0.095, ystrap[g] - 0.095, xc + 0.095, ystrap[g] + 0.095)
    # B: Via1 on each drain, Metal2 along both rows to the upright at BX
    xdn, xdp = x0 + 0.34 + ISO_NL + 0.19, x0 + 2.4 + 0.34 + ISO_PL + 0.19
    contact_via(d, xdn, yn)
    contact_via(d, xdp, yp)
    d.box("M2", xdn - 0.15, yn, x0 + BX + 0.15, yn + 0.3)
    d.box("M2", xdp - 0.15, yp, x0 + BX + 0.15, yp + 0.3)
    d.box("M2", x0 + BX - 0.15, yp, x0 + BX + 0.15, yn + 0.3)
    # A: both sources to a Metal1 upright at u -0.5..-0.3, then Metal2 down to a_to
    d.box("M1", x0 - 0.5, yn, x0 + 0.23, yn + 0.3)
    d.box("M1", x0 - 0.5, yp, x0 + 2.63, yp + 0.3)
    d.box("M1", x0 - 0.5, yp - 0.3, x0 - 0.3, yn + 0.3)
    xa = x0 - 0.4
    d.box("V1", xa - 0.095, yp - 0.245, xa + 0.095, yp - 0.055)
    d.box("M1", xa - 0.15, yp - 0.3, xa + 0.15, yp)
    d.box("M2", xa - 0.15, a_to, xa + 0.15, yp)
    return xa, x0 + BX


def draw_switch_row(d, xs, ytop, ystraps, ynodes, node_strap_x0, iso=None):
    """The six gates as three mirrored pairs at x = xs[k] (B upright at xs[k] + BX); returns
    {S1: (x, y) of each pair's B} for the drop to its Cs unit.  iso: x of the isolation gate
    (lf_tgiso: A on NA, B to R_aa's end, returned as 'RA'), its gates on RUNH/RUNHB at ystraps[4:6]."""
    yn = ytop - 4.0                        # NMOS row
    ys = {"P1": ystraps[0], "P1B": ystraps[1], "P2": ystraps[2], "P2B": ystraps[3]}
    bpts = {}
    a_nodes = [("NA", "N1"), ("N1", "N2"), ("N2", "N3")]
    for k, x0 in enumerate(xs):
        ya, yb = ynodes[a_nodes[k][0]], ynodes[a_nodes[k][1]]
        xa, xb = draw_tgate(d, x0, yn, False, {"G": ys["P1"], "GB": ys["P1B"]}, ya)
        d.stack(xa, ya, "M2", "TM1")
        xa2, _ = draw_tgate(d, x0, yn, True, {"G": ys["P2"], "GB": ys["P2B"]}, yb)
        d.stack(xa2, yb, "M2", "TM1")
        bpts[f"S{k+1}"] = (xb, yn + 0.15)
    x1, x2 = xs[0] - 3.0, xs[-1] + 16.0
    if iso is not None:
        yrun = {"RUNH": ystraps[4], "RUNHB": ystraps[5]}
        xa, xb = draw_tgiso(d, iso, yn, {"G": yrun["RUNH"], "GB": yrun["RUNHB"]}, ynodes["NA"])
        d.stack(xa, ynodes["NA"], "M2", "TM1")
        bpts["RA"] = (xb, yn + YP)
        x1 = iso - 3.0
        for name, y in yrun.items():
            d.box("M3", x1, y - 0.2, iso + BX, y + 0.2)
            d.label("M3", name, x1 + 0.5, y)
    # substrate ties (VSS) above the NMOS row: one ptap strip 1 um wide
    d.pcell("ptap1", x1, yn + 2.0, w=f"{x2 - x1:.2f}u", l="1u")
    # n-well with its tie strip (VDD) under the PMOS row
    yp = yn + YP
    d.box("NWell", x1 - 1.0, yp - 4.0, x2 + 1.0, yp + 1.6)
    d.pcell("ntap1", x1, yp - 3.0, w=f"{x2 - x1:.2f}u", l="1u")
    d.box("pSD", x1 + 1.0, yp - 0.45, x2 - 1.0, yp + 0.75)
    d.box("TGO", x1 - 1.5, yp - 4.5, x2 + 1.5, yn + 3.5)
    # phase straps (Metal3) along the row
    for name, y in ys.items():
        d.box("M3", x1, y - 0.2, x2, y + 0.2)
        d.label("M3", name, x1 + 0.5, y)
    d.label("M1", "VSS", x1 + 0.5, yn + 2.5)
    d.label("M1", "VDD", x1 + 0.5, yp - 2.5)
    return bpts, (x1, x2, yn + 2.5, yp - 2.5)


def main():
    out = globals().get("out") or os.path.join("build", "gds", "lf_core.gds")
    part = globals().get("part") or "core"
    d = Drawer("lf_core" if part == "core" else "lf_tg")
    if part == "tg":
        draw_test_cell(d)
    else:
        draw_core(d)
    d.write(out)
    print(f"lf_core.py: wrote {out}")


def draw_test_cell(d):
    """One unit (top plate on S1) and one switch pair, for learning the flow."""
    d.pcell("cmim", 0.0, 0.0, w=CU_SIDE, l=CU_SIDE)
    ystr = [-16.0, -17.0, -18.0, -19.0]
    ynodes = {"NA": -23.0, "N1": -27.0, "N2": -31.0, "N3": -35.0}
    bpts, _ = draw_switch_row(d, [2.0], -3.0, ystr, ynodes, -5.0)
    for n, y in ynodes.items():
        if n in ("NA", "N1"):
            d.box("TM1", -5.0, y - 1.0, 14.0, y + 1.0)
            d.label("TM1", n, -4.0, y)
    xb, yb = bpts["S1"]
    d.box("M2", xb - 0.15, yb - 0.15, xb + 0.15, -3.0)
    d.stack(xb, -3.0, "M2", "TM2")
    d.box("TM2", xb - 1.0, -4.0, xb + 1.0, 3.0)
    d.stack(0.0, -4.5, "M1", "M5")
    d.box("M5", -0.4, -4.9, 0.4, -0.3)
    d.stack(xb, 2.0, "TM1", "TM2")
    d.label("TM2", "S1", xb, 0.0)


def draw_core(d):
    if loud_neighbours():
        sys.exit(f"lf_core.py: columns beside a node more than a section away: {loud_neighbours()}")
    sites = site_map()
    node_at = draw_array(d, sites)
    # ---- switch row under the Cs sites: pair k's B upright under its Cs unit's centre
    cs_i = {s: c + 1 for s, c in CS_COL.items()}
    xs = [cs_i[f"S{k+1}"] * PITCH + DROP_DX - BX for k in range(3)]
    ystraps = [-19.0, -20.0, -21.0, -22.0, -23.0, -24.0]
    order = ["N3", "N2", "N1", "NA"]              # node straps, inner to outer (nested L shapes): NA beside N1
    ynodes = {n: -26.0 - 4.0 * k for k, n in enumerate(order)}
    xleft = {n: -7.0 - 4.5 * k for k, n in enumerate(order)}
    ybus = {n: NJ * PITCH + 3.5 + 5.0 * k for k, n in enumerate(order)}
    xiso = xs[0] - 8.5                            # the isolation gate, left of pair 1, above R_aa's end
    bpts, (x1, x2, yvss, yvdd) = draw_switch_row(d, xs, -5.0, ystraps, ynodes, None, iso=xiso)
    xra, yra_top = bpts.pop("RA")
    # ---- each Cs unit: B up in Metal2, a stack to TopMetal2, TopMetal2 over the ring dummy
    for s, (xb, yb) in bpts.items():
        d.box("M2", xb - 0.15, yb - 0.15, xb + 0.15, -3.0)
        d.stack(xb, -3.0, "M2", "TM2")
        ycs = PITCH + 3.0
        d.box("TM2", xb - 1.0, -4.0, xb + 1.0, ycs + 1.0)
        d.stack(xb, ycs, "TM1", "TM2")
    # ---- VSS: the bottom plates' Metal5 grid and the ring's top plates down to the tie strip
    for x0 in xs:
        xv = x0 + 2 * BX + 2.5
        d.stack(xv, yvss, "M1", "M5")
        d.box("M5", xv - 0.4, yvss - 0.4, xv + 0.4, 6.0)
        d.box("TM1", xv - 1.0, -2.6, xv + 1.0, 0.41)
        d.box("TV1", xv - 0.21, -1.81, xv + 0.21, -1.39)
    # ---- column straps: top active unit of each column up in TopMetal2 to its node's bus
    tops = column_tops(node_at)
    xmax = {n: 0.0 for n in order}
    for i, (n, j) in tops.items():
        xc = i * PITCH + 9.13
        y0 = j * PITCH + 14.0
        d.stack(xc, y0, "TM1", "TM2")
        d.box("TM2", xc - 2.0, y0 - 1.0, xc + 2.0, ybus[n] + 1.0)
        d.stack(xc, ybus[n], "TM1", "TM2", pads=False)
        xmax[n] = max(xmax[n], xc + 2.0)
    # ---- buses (TopMetal1) above the array, down the left side, along the bottom
    xa_max = {"NA": xs[0] + 0.0, "N1": xs[1] + 8.4, "N2": xs[2] + 8.4, "N3": xs[2] + 8.4}
    for n in order:
        xl = xleft[n]
        d.box("TM1", xl - 1.0, ybus[n] - 1.0, xmax[n], ybus[n] + 1.0)
        d.box("TM1", xl - 1.0, ynodes[n] - 1.0, xl + 1.0, ybus[n] + 1.0)
        d.box("TM1", xl - 1.0, ynodes[n] - 1.0, max(xa_max[n], xs[2] + 12.0), ynodes[n] + 1.0)
        if n != "NA":
            d.label("TM1", n, xl, ynodes[n])
    # ---- R_aa: ten straight rppd strips below the node straps, joined by Metal1
    yr = ynodes["NA"] - 4.0 - (constants.RAA_STRIP_L_UM + 0.61)
    xr = xs[0] - 10.0
    n = constants.RAA_STRIPS
    for k in range(n):
        d.pcell("rppd", xr + 2.0 * k, yr, w=f"{constants.RAA_W_UM:g}u", l=f"{constants.RAA_STRIP_L_UM:g}u", b="0", ps="0.18u")
    for k in range(n - 1):
        ypad = yr - 0.43 if k % 2 == 0 else yr + constants.RAA_STRIP_L_UM + 0.13
        d.box("M1", xr + 2.0 * k + 0.02, ypad, xr + 2.0 * (k + 1) + 0.48, ypad + 0.3)
    ytop = yr + constants.RAA_STRIP_L_UM + 0.13
    # R_aa's end (RA10): Metal1 up, Metal2 across under the NA strap and up to the isolation gate's B
    xre, yra = xr + 2.0 * (n - 1) + 0.25, ynodes["NA"] - 2.5
    d.box("M1", xre - 0.23, ytop, xre + 0.23, yra + 0.2)
    d.box("V1", xre - 0.095, yra - 0.095, xre + 0.095, yra + 0.095)
    d.box("M2", xra - 0.15, yra - 0.2, xre + 0.2, yra + 0.2)
    d.box("M2", xra - 0.15, yra - 0.2, xra + 0.15, yra_top)
    d.box("M1", xr + 0.02, ytop, xr + 0.48, ytop + 2.0)
    d.label("M1", "VIN", xr + 0.25, ytop + 1.5)

if __name__ == "__main__":
    main()
