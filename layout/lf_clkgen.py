"""Draw lf_clkgen, the two-phase non-overlapping clock generator, with klayout.db and the kit's
PCells.

    bash layout/draw.sh lf_clkgen
    (-rd out=PATH for another file)

writes build/gds/lf_clkgen.gds.  The plan ("Drawn blocks"): the two phase paths mirrored about the
middle, where the CK inverter and the RUN delay chain sit; each path's delay capacitors at its
outer end; P1/P1B at the left edge and P2/P2B at the right, their straps mirror images.
"""

import os

from leifilt.layout.kit import Drawer
from leifilt.layout.tworows import ACT_GAP, Mos, TwoRows, place

# ---- PHASE 1 (left half, outer end first; left contact, gate, right contact as ip/lf_clkgen.spice)
P1_P = [("XF1P", 0.6, 0.45, "VDD", "P1B", "P1N"),
        ("XO1BP", 3.0, 0.45, "VDD", "DP1", "P1B"),
        ("XO1P", 3.0, 0.45, "VDD", "DN1", "P1"),
        ("XE12P", 1.0, 0.45, "VDD", "DN1", "DP1"),
        ("XE11P", 1.0, 0.45, "VDD", "M2", "DN1"),
        ("XD12P", 0.3, 2.0, "VDD", "M1", "M2"),
        ("XD11P", 1.0, 0.45, "VDD", "N1", "M1"),
        ("XA1P4", 1.0, 0.45, "N1", "P2", "A13"),
        ("XA1P3", 1.0, 0.45, "A13", "P2N", "A12"),
        ("XA1P2", 1.0, 0.45, "A12", "CKB", "A11"),
        ("XA1P1", 1.0, 0.45, "A11", "RUNB", "VDD")]
P1_N = [("XF1N", 0.3, 0.45, "VSS", "P1B", "P1N"),
        ("XO1BN", 1.5, 0.45, "VSS", "DP1", "P1B"),
        ("XO1N", 1.5, 0.45, "VSS", "DN1", "P1"),
        ("XE12N", 0.5, 0.45, "VSS", "DN1", "DP1"),
        ("XE11N", 0.5, 0.45, "VSS", "M2", "DN1"),
        ("XD12N", 1.0, 0.45, "VSS", "M1", "M2"),
        ("XD11N", 0.3, 4.0, "VSS", "N1", "M1"),
        ("XA1N4", 0.5, 0.45, "VSS", "P2", "N1"),
        ("XA1N3", 0.5, 0.45, "VSS", "P2N", "N1"),
        ("XA1N2", 0.5, 0.45, "VSS", "CKB", "N1"),
        ("XA1N1", 0.5, 0.45, "VSS", "RUNB", "N1")]
# phase 2 is phase 1 mirrored, with these nets
MIRROR = {"P1": "P2", "P1B": "P2B", "P1N": "P2N", "P2": "P1", "P2N": "P1N", "CKB": "CK",
          "N1": "N2", "M1": "M21", "M2": "M22", "DN1": "DN2", "DP1": "DP2",
          "A11": "A21", "A12": "A22", "A13": "A23"}
# ---- MIDDLE: CK inverter, RUNB three inverters behind RUNH
MID_P = [("XCKP", 1.0, 0.45, "VDD", "CK", "CKB"), ("XR1P", 0.6, 0.45, "VDD", "RUNH", "R1"),
         ("XR2P", 0.6, 0.45, "VDD", "R1", "R2"), ("XR3P", 1.0, 0.45, "VDD", "R2", "RUNB")]
MID_N = [("XCKN", 0.5, 0.45, "VSS", "CK", "CKB"), ("XR1N", 0.3, 0.45, "VSS", "RUNH", "R1"),
         ("XR2N", 0.3, 0.45, "VSS", "R1", "R2"), ("XR3N", 0.5, 0.45, "VSS", "R2", "RUNB")]
# tracks bottom to top; a pair shares one (the mirror images never meet).  Each phase net's
# neighbours are the mirror images of its partner's: P1 between P1N and the P1B|P2B track, P2
# between that track and P2N
TRACKS = [["DP1", "DP2"], "P1N", "P1", ["P1B", "P2B"], "P2", "P2N", ["DN1", "DN2"], ["M2", "M22"],
          ["M1", "M21"], ["N1", "N2"], ["A13", "A23"], ["A12", "A22"], ["A11", "A21"], "CKB", "CK",
          "RUNB", "R2", "R1", "RUNH"]
CAP_SIDE = "8u"               # delay capacitors as the schematic (cap_cmim 8 x 8 um)
CAP_M5 = 9.2                  # the PCell's Metal5 plate


def mos(kind, spec):
    name, w, l, a, g, b = spec
    return Mos(name, kind, True, w, l, a, g, b)


def mirrored(m, cx):
    """Phase 2's device for phase 1's m: x mirrored about cx, contacts swapped, nets renamed."""
    name = m.name.replace("1", "2", 1) if not m.name.startswith("XA1") else "XA2" + m.name[3:]
    r = lambda n: MIRROR.get(n, n)
    return Mos(name, m.kind, m.hv, m.w, m.l, r(m.right), r(m.gate), r(m.left), 2 * cx - m.x - m.act_w)


def row(kind, side, mid, cx):
    """One row: phase 1 ending left of the middle devices, the middle centred on cx, phase 2."""
    devs_m = [mos(kind, s) for s in mid]
    width = place(devs_m, 0.0)
    for m in devs_m:
        m.x += cx - width / 2
    devs_1 = [mos(kind, s) for s in side]
    end = place(devs_1, 0.0)
    shift = cx - width / 2 - 2 * ACT_GAP - end
    for m in devs_1:
        m.x += shift
    return devs_1 + devs_m + [mirrored(m, cx) for m in devs_1]


def draw_caps(d, rows, net_lo, net_hi, x_edge, side):
    """The two delay capacitors of one phase beyond x_edge (side -1: left, +1: right): net_lo's
    below, net_hi's above; each top plate from its track by a Metal4 upright and a stack to
    TopMetal1; the bottom plates (VSS) joined in Metal5 and stacked down to the tie strip."""
    xs = {net_lo: x_edge + side * 2.0, net_hi: x_edge + side * 1.0}
    x_in = x_edge + side * 3.5                      # plates' inner Metal5 edge
    x0 = x_in - CAP_M5 + 0.6 if side < 0 else x_in + 0.6   # cmim origin (MIM's lower left)
    y_lo = rows.y_tap_n + 0.6
    y_hi = y_lo + CAP_M5 + 0.6
    for net, y in ((net_lo, y_lo), (net_hi, y_hi)):
        d.pcell("cmim", x0, y, w=CAP_SIDE, l=CAP_SIDE)
        yc = y + 4.0
        xsn = xs[net]
        ytr = rows.y_track[net]
        d.box("M4", xsn - 0.1, min(ytr, yc) - 0.145, xsn + 0.1, max(ytr, yc) + 0.145)
        d.box("V3", xsn - 0.095, ytr - 0.095, xsn + 0.095, ytr + 0.095)
        d.stack(xsn, yc, "M4", "TM1")
        d.box("TM1", min(xsn, x0 + 4.0) - 1.0, yc - 1.0, max(xsn, x0 + 4.0) + 1.0, yc + 1.0)
        rows.extend[net] = (xsn, xsn)          # the net's track reaches the upright
    # bottom plates: one Metal5 bridge between them, a stack to the tie strip's Metal1
    d.box("M5", x0 + 2.0, y_lo + 8.0, x0 + 6.0, y_hi)
    d.stack(x0 + 4.0, rows.y_tap_n + 0.5, "M1", "M5")
    d.box("M5", x0 + 3.6, rows.y_tap_n + 0.1, x0 + 4.4, y_lo)
    return min(x0 - 0.6, x0 + 8.6), max(x0 - 0.6, x0 + 8.6)


def main():
    out = globals().get("out") or os.path.join("build", "gds", "lf_clkgen.gds")
    d = Drawer("lf_clkgen")
    cx = 0.0
    devs = row("p", P1_P, MID_P, cx) + row("n", P1_N, MID_N, cx)
    rows = TwoRows(d, devs, "VSS", "VDD", tracks=TRACKS)
    rows.extend = {}
    rows.draw_devices()
    x_lo = min(m.x for m in devs)
    x_hi = max(m.x + m.act_w for m in devs)
    # pins: P1/P1B at the left edge of the devices, P2/P2B at the right, at mirrored places
    x_pin = x_lo - 0.5
    for net in ("P1", "P1B"):
        rows.extend[net] = (x_pin, x_pin)
    for net in ("P2", "P2B"):
        rows.extend[net] = (2 * cx - x_pin, 2 * cx - x_pin)
    c1 = draw_caps(d, rows, "M1", "M2", x_lo - 0.5, -1)
    c2 = draw_caps(d, rows, "M21", "M22", x_hi + 0.5, +1)
    rows.draw_tracks(rows.extend)
    x1, x2 = min(c1) - 0.5, max(c2) + 0.5
    rows.draw_taps(x1, x2, [(x1, x2)])
    rows.draw_tgo(x1 - 1.5, x2 + 1.5)
    # ---- PORTS
    d.label("M1", "VSS", x1 + 0.5, rows.y_tap_n + 0.5)
    d.label("M1", "VDD", x1 + 0.5, rows.y_tap_p + 0.5)
    for net in ("P1", "P1B"):
        d.label("M3", net, x_pin, rows.y_track[net])
    for net in ("P2", "P2B"):
        d.label("M3", net, 2 * cx - x_pin, rows.y_track[net])
    for net in ("CK", "RUNH"):
        a, b = rows.span[net]
        d.label("M3", net, (a + b) / 2, rows.y_track[net])
    d.write(out)
    print(f"lf_clkgen.py: wrote {out}")


main()
