"""Draw lf_ota, the output buffer, with klayout.db and the kit's PCells (library SG13_dev).

    bash layout/draw.sh lf_ota
    (-rd out=PATH for another file)

writes build/gds/lf_ota.gds.  The plan, section "Drawn blocks and the hard macro": the input pair
XM1/XM2 common-centroid (ABBA between dummies) in its own n-well tied to CS; the NMOS mirror
XM3/XM4 interdigitated (ABBA) between dummies; the tail XMT and the second stage's source XM7 as
copies of lf_bias's 4/2 PMOS unit, in one row between dummies; Rz one straight rppd and Cc one
MIM.  Rows face one channel of Metal3 tracks (leifilt.layout.rows).
"""

from leifilt.layout.kit import write_block
from leifilt.layout.rows import EDGE_GAP, Channel, Row, tie

G = 0.8                       # gap after a device
RZ_L = 35.0                   # um (ip/lf_ota.spice)
CC_SIDE = 51.6                # um (ip/lf_ota.spice)


def main():
    write_block("lf_ota", draw, globals().get("out"))


def draw(d):
    ch = Channel(d, 0.0, ["VSS", "SN", "XC", "ENH", "D1", "X", "OUT", "ENHB", "INN", "INP", "CS",
                          "M7", "VBP", "VDD"])
    top = max(ch.y.values())

    # ---- NMOS ROW (under the channel): mirror ABBA between dummies, second stage, switches
    nr = Row(d, ch, "n", -EDGE_GAP, +1)
    x = 0.0
    for left, gate, right in (("VSS", "VSS", "VSS"), ("VSS", "D1", "D1"), ("VSS", "D1", "X"),
                              ("X", "D1", "VSS"), ("D1", "D1", "VSS"), ("VSS", "VSS", "VSS")):
        x = nr.dev(x, 6.0, 6.0, left, gate, right) + G              # XM3 A, XM4 B (6/6 fingers)
    x += 0.2
    for k in range(3):                                              # XM6, 13.33/1.5 fingers (40 um within LVS's 1 %)
        x = nr.dev(x, 13.33, 1.5, *(("SN", "X", "OUT") if k % 2 == 0 else ("OUT", "X", "SN"))) + G
    x = nr.dev(x, 8.0, 1.0, "VSS", "ENH", "SN") + G                 # XMSN, one 8/1 finger
    x = nr.dev(x, 1.5, 2.0, "X", "ENH", "XC") + G                   # XMSW
    x = nr.dev(x, 1.0, 0.45, "VSS", "ENHB", "X")                    # XMOFF
    xn_end = x + 2.0
    ytap = nr.outer() - 1.2 - 1.0
    tie(d, ch, "p", -0.5, xn_end, ytap, "VSS", xn_end - 0.7, "M2")
    d.label("M1", "VSS", 0.0, ytap + 0.5)

    # ---- PMOS ROW, VDD WELL: the 4/2 units (XM7 x 7, XMT x 2) between dummies, then XMSP
    pr = Row(d, ch, "p", top + EDGE_GAP, -1)
    units = ["D", "7", "7", "7", "T", "7", "T", "7", "7", "7", "D"]
    nets = {"D": ("VDD", "VDD", "VDD"), "7": ("VDD", "VBP", "M7"), "T": ("VDD", "VBP", "CS")}
    x = 0.0
    for u in units:
        x = pr.dev(x, 4.0, 2.0, *nets[u]) + G
    x = pr.dev(x, 1.0, 1.0, "M7", "ENHB", "OUT")                    # XMSP
    xv_end = x + 1.2
    yn = pr.implants((-0.5, xv_end))
    tie(d, ch, "n", -0.5, xv_end, yn, "VDD", xv_end - 0.7, "M4")
    d.label("M1", "VDD", 0.0, yn + 0.5)

    # ---- PMOS ROW, CS WELL: the input pair ABBA between dummies (body on CS)
    x0 = xv_end + 5.0
    qr = Row(d, ch, "p", top + EDGE_GAP, -1)
    x = x0 + 0.5
    for left, gate, right in (("CS", "CS", "CS"), ("CS", "INN", "D1"), ("CS", "INP", "X"),
                              ("X", "INP", "CS"), ("D1", "INN", "CS"), ("CS", "CS", "CS")):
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

    # ---- THICK OXIDE over every hv device (one region)
    d.box("TGO", -2.0, ytap - 1.0, max(xq_end, xn_end) + 1.5, max(yn, yq) + 2.5)

    ch.draw()
    for n in ("ENH", "ENHB", "VBP", "INP", "INN", "OUT"):
        d.label("M3", n, min(ch.xs[n]), ch.track_y(n))


if __name__ == "__main__":
    main()
