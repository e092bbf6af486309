"""Draw lf_ota, the output buffer, with klayout.db and the kit's PCells (library SG13_dev).

    bash layout/draw.sh lf_ota
    (-rd out=PATH for another file)

writes build/gds/lf_ota.gds.  The plan, section "Drawn blocks and the hard macro": the input pair
XM1/XM2 common-centroid (ABBA between dummies) in its own n-well tied to CS; the NMOS mirror
XM3/XM4 interdigitated (ABBA) between dummies; the tail XMT, the second stage's source XM7, its
wake dummy XM7D and the wake timer's XMTI as copies of lf_bias's 4/2 PMOS unit, in one row between
dummies; XM6 and its wake dummy XM6D as three 13.3 um fingers each; Rz one straight rppd, Cc one
MIM, the timer's XCT one MIM left of the rows.  Rows face one channel of Metal3 tracks
(leifilt.layout.rows).
"""

from leifilt.layout.kit import write_block
from leifilt.layout.rows import EDGE_GAP, Channel, Row, tie

G = 0.8                       # gap after a device
RZ_L = 35.0                   # um (ip/lf_ota.spice)
CC_SIDE = 51.6                # um (ip/lf_ota.spice)
CT_SIDE = 15.0                # um (ip/lf_ota.spice, XCT)
M6_F = 13.3                   # XM6 and XM6D: 3 fingers of 13.3 um (w = 39.9 um, ip/lf_ota.spice)


def main():
    write_block("lf_ota", draw, globals().get("out"))


def draw(d):
    ch = Channel(d, 0.0, ["VSS", "SNE", "SND", "TC", "SN", "XC", "A1", "A2", "ENO", "ENOB", "ENH", "D1",
                          "X1", "X", "OUT", "ENHB", "INN", "INP", "CS", "M7", "S7", "S7D", "VBP", "VDD"])
    top = max(ch.y.values())

    # ---- NMOS ROW (under the channel): mirror ABBA between dummies, second stage, switches
    nr = Row(d, ch, "n", -EDGE_GAP, +1)
    x = 0.0
    for left, gate, right in (("VSS", "VSS", "VSS"), ("VSS", "D1", "D1"), ("VSS", "D1", "X1"),
                              ("X1", "D1", "VSS"), ("D1", "D1", "VSS"), ("VSS", "VSS", "VSS")):
        x = nr.dev(x, 6.0, 6.0, left, gate, right) + G              # XM3 A, XM4 B (6/6 fingers)
    x += 0.2
    for k in range(3):                                              # XM6, 13.3/1.5 fingers
        x = nr.dev(x, M6_F, 1.5, *(("SN", "X", "OUT") if k % 2 == 0 else ("OUT", "X", "SN"))) + G
    x += 1.2                                                        # XMSN's VSS clear of XM7D's first drain above
    x = nr.dev(x, 8.0, 1.0, "VSS", "ENO", "SN") + G                 # XMSN, one 8/1 finger
    x = nr.dev(x, 1.5, 2.0, "X", "ENH", "XC") + G                   # XMSW
    x = nr.dev(x, 1.0, 0.45, "X1", "ENOB", "D1") + G                # XSWD
    x = nr.dev(x, 1.0, 0.45, "X1", "ENO", "X") + G                  # XSWX
    for k in range(3):                                              # XM6D, as XM6
        x = nr.dev(x, M6_F, 1.5, *(("SND", "X", "VDD") if k % 2 == 0 else ("VDD", "X", "SND"))) + G
    x = nr.dev(x, 8.0, 1.0, "SNE", "ENOB", "SND") + G               # XMSND1
    x = nr.dev(x, 8.0, 1.0, "VSS", "ENH", "SNE") + G                # XMSND2
    x = nr.dev(x, 1.0, 0.45, "VSS", "ENHB", "TC") + G               # XMTR
    for w, gate, out in ((0.5, "TC", "A1"), (1.0, "A1", "A2"), (2.0, "A2", "ENOB"), (2.0, "ENOB", "ENO")):
        x = nr.dev(x, w, 0.45, "VSS", gate, out) + G                # XI1N .. XI4N
    xn_end = x + 2.0
    ytap = nr.outer() - 1.2 - 1.0
    tie(d, ch, "p", -0.5, xn_end, ytap, "VSS", xn_end - 0.7, "M2")
    d.label("M1", "VSS", 0.0, ytap + 0.5)

    # ---- PMOS ROW, VDD WELL: the 4/2 units (XM7 x 7, XMT x 2) between dummies, then XMSP
    pr = Row(d, ch, "p", top + EDGE_GAP, -1)
    units = ["D", "7", "7", "7", "T", "7", "T", "7", "7", "7", "D"] + ["d"] * 7 + ["I", "D"]
    nets = {"D": ("VDD", "VDD", "VDD"), "7": ("S7", "VBP", "M7"), "T": ("VDD", "VBP", "CS"),
            "d": ("S7D", "VBP", "VSS"), "I": ("VDD", "VBP", "TC")}
    x = 0.0
    for u in units:
        x = pr.dev(x, 4.0, 2.0, *nets[u]) + G
    x = pr.dev(x, 4.0, 0.45, "VDD", "ENOB", "S7") + G               # XMSP
    x = pr.dev(x, 1.0, 1.0, "M7", "ENHB", "OUT") + G                # XMSD
    x = pr.dev(x, 4.0, 0.45, "VDD", "ENO", "S7D") + G               # XMSPD
    for w, gate, out in ((1.0, "TC", "A1"), (2.0, "A1", "A2"), (4.0, "A2", "ENOB"), (4.0, "ENOB", "ENO")):
        x = pr.dev(x, w, 0.45, "VDD", gate, out) + G                # XI1P .. XI4P
    x -= G
    xv_end = x + 1.2
    yn = pr.implants((-0.5, xv_end))
    tie(d, ch, "n", -0.5, xv_end, yn, "VDD", xv_end - 0.7, "M4")
    d.label("M1", "VDD", 0.0, yn + 0.5)

    # ---- PMOS ROW, CS WELL: the input pair ABBA between dummies (body on CS)
    x0 = xv_end + 5.0
    qr = Row(d, ch, "p", top + EDGE_GAP, -1)
    x = x0 + 0.5
    for left, gate, right in (("CS", "CS", "CS"), ("CS", "INN", "D1"), ("CS", "INP", "X1"),
                              ("X1", "INP", "CS"), ("D1", "INN", "CS"), ("CS", "CS", "CS")):
        x = qr.dev(x, 6.0, 2.5, left, gate, right) + G              # XM1 A, XM2 B (6/2.5 fingers)
    xq_end = x + 0.4
    yq = qr.implants((x0, xq_end))
    tie(d, ch, "n", x0, xq_end, yq, "CS", xq_end - 0.7, "M4")

    # ---- RZ: one straight rppd, XC at the bottom (Metal2 up to its track), NZ at the top
    xr = max(xq_end, xn_end) + 3.0
    yr = ytap + 1.5
    d.pcell("rppd", xr, yr, w="1u", l=f"{RZ_L:g}u", b="0", ps="0.18u")
    xrc, ybot, ytop = xr + 0.5, yr - 0.28, yr + RZ_L + 0.28
    d.stack(xrc, ybot, "M1", "M2")
    d.box("M2", xrc - 0.15, ybot, xrc + 0.15, ch.track_y("XC"))
    ch.land("XC", xrc, "M2")

    # ---- CC: MIM, top plate NZ (TopMetal1), bottom plate OUT (Metal5)
    xc, yc = xr + 4.5, ytap - 0.5
    d.pcell("cmim", xc, yc, w=f"{CC_SIDE:g}u", l=f"{CC_SIDE:g}u")
    d.stack(xrc, ytop, "M1", "TM1")
    d.box("TM1", xrc - 1.0, ytop - 1.0, xc + 6.0, ytop + 1.0)
    yo = ch.track_y("OUT")
    d.stack(xc - 2.0, yo, "M3", "M5")
    ch.reach("OUT", xc - 2.0)
    d.box("M5", xc - 2.4, yo - 0.4, xc - 0.5, yo + 0.4)

    # ---- XCT: MIM left of the rows, beside the channel; top plate TC (TopMetal1), bottom VSS (Metal5)
    xt, yt = -5.0 - CT_SIDE, 0.0
    d.pcell("cmim", xt, yt, w=f"{CT_SIDE:g}u", l=f"{CT_SIDE:g}u")
    ytc = ch.track_y("TC")
    d.stack(-1.5, ytc, "M3", "TM1")
    ch.reach("TC", -1.5)
    d.box("TM1", xt + CT_SIDE - 1.0, ytc - 1.0, -1.5, ytc + 1.0)
    d.stack(-3.2, ch.track_y("VSS"), "M3", "M5")
    ch.reach("VSS", -3.2)
    d.box("M5", xt + CT_SIDE, -0.4, -3.2, 0.4)

    # ---- THICK OXIDE over every hv device (one region)
    d.box("TGO", -2.0, ytap - 1.0, max(xq_end, xn_end) + 1.5, max(yn, yq) + 2.5)

    ch.draw()
    for n in ("ENH", "ENHB", "VBP", "INP", "INN", "OUT"):
        d.label("M3", n, min(ch.xs[n]), ch.track_y(n))


if __name__ == "__main__":
    main()
