"""Draw lf_bias, the bias generator, with klayout.db and the kit's PCells (library SG13_dev).

    bash layout/draw.sh lf_bias
    (-rd out=PATH for another file)

writes build/gds/lf_bias.gds.  The plan, section "Drawn blocks and the hard macro": XMN1 and the
eight units of XMN2 in a 3 x 3 with XMN1 at the centre; the PMOS unit copies (XMP3, XMP4, XMTP)
in one row between dummies; XR1 as six straight rppd strips between two dummy strips; the two
start-up MIMs beside them.  Rows face channels of Metal3 tracks (leifilt.layout.rows).
"""

from leifilt.layout.kit import write_block
from leifilt.layout.rows import EDGE_GAP, Channel, Row, join, tie

P = 3.48                      # pitch of the 4/2 units: activ 2.68 and 0.8 between uprights
G = 0.8                       # gap after a device
R_L = 45.83                   # um, each of XR1's six strips (ip/lf_bias.spice)
R_PITCH = 2.5
C_SIDE = 12.0                 # XCS, XCT


def main():
    write_block("lf_bias", draw, globals().get("out"))


def draw(d):
    # ---- CHANNELS: C1 between the PMOS row and NMOS row A, C2 between rows B and C
    c1 = Channel(d, 0.0, ["VSS", "VR", "VBN", "VBP", "SI", "S", "T", "ENHB", "ENH", "VDD"])
    top1 = max(c1.y.values())

    # ---- PMOS ROW: the three unit copies between dummies, then the enable and start-up devices
    pr = Row(d, c1, "p", top1 + EDGE_GAP, -1)
    x = 0.0
    for left, gate, right in (("VDD", "VDD", "VDD"), ("VDD", "VBP", "VBP"), ("VDD", "VBP", "VBN"),
                              ("VDD", "VBP", "T"), ("VDD", "VDD", "VDD")):
        pr.dev(x, 4.0, 2.0, left, gate, right)
        x += P
    x = pr.dev(x, 1.0, 0.45, "VDD", "ENH", "VBP") + G          # XMD1
    x = pr.dev(x, 0.5, 10.0, "VDD", "T", "S") + G              # XMSP
    x = pr.dev(x, 0.5, 0.45, "VDD", "ENH", "S")                # XMR1
    xr_end = 35.5
    yn = pr.implants((-0.5, xr_end))
    tie(d, c1, "n", -0.5, xr_end, yn, "VDD", xr_end - 0.7, "M4")
    d.label("M1", "VDD", 0.0, yn + 0.5)

    # ---- NMOS ROW A (under C1): the 3 x 3's top row, the start-up latch's and enable devices
    ra = Row(d, c1, "n", -EDGE_GAP, +1)
    for k in range(3):
        ra.dev(k * P, 4.0, 2.0, "VR", "VBN", "VBP")                # XMN2 units
    x = 3 * P + 1.0
    for k in range(4):
        ra.dev(x, 4.0, 2.0, "VSS", "VBN", "S")                     # XMSN units
        x += P
    x = ra.dev(x, 1.0, 0.45, "VSS", "ENHB", "VBN") + G         # XMD2
    x = ra.dev(x, 1.0, 0.45, "SI", "ENH", "VBP") + G           # XMS2
    ra.dev(x, 0.5, 0.45, "VSS", "ENHB", "T")                   # XMR2
    ytap_ab = ra.outer() - 1.2 - 1.0
    c2_nets = ["T", "S", "SI", "VSS", "VR", "VBN", "VBP"]
    top2 = ytap_ab - 1.2 - 4.0 - EDGE_GAP
    c2 = Channel(d, top2 - 0.7 * (len(c2_nets) - 1), c2_nets)
    bot2 = min(c2.y.values())

    # ---- NMOS ROW B (over C2): XMN2, XMN1 at the centre, XMN2
    rb = Row(d, c2, "n", top2 + EDGE_GAP, -1)
    rb.dev(0.0, 4.0, 2.0, "VR", "VBN", "VBP")
    rb.dev(P, 4.0, 2.0, "VSS", "VBN", "VBN")                       # XMN1
    rb.dev(2 * P, 4.0, 2.0, "VR", "VBN", "VBP")
    assert rb.outer() + 1.2 <= ytap_ab

    # ---- NMOS ROW C (under C2): the 3 x 3's bottom row, then the two long start-up devices
    rc = Row(d, c2, "n", bot2 - EDGE_GAP, +1)
    for k in range(3):
        rc.dev(k * P, 4.0, 2.0, "VR", "VBN", "VBP")
    x = 3 * P + 1.0
    x = rc.dev(x, 0.5, 10.0, "VBN", "S", "SI") + G             # XMS1
    rc.dev(x, 0.5, 10.0, "VSS", "S", "T")                      # XMTN
    ytap_c = rc.outer() - 1.2 - 1.0

    # ---- SUBSTRATE TIES: between rows A and B, and under row C (to the resistor's dummies)
    tie(d, c2, "p", -0.5, 35.0, ytap_ab, "VSS", 34.3, "M4")
    xres0 = 39.0
    xtap_end = xres0 + 7 * R_PITCH + 2.0
    tie(d, c2, "p", -0.5, xtap_end, ytap_c, "VSS", 34.4, "M2")
    d.label("M1", "VSS", 0.0, ytap_c + 0.5)

    # ---- C2 TO C1: Metal4 uprights left of the array
    for k, n in enumerate(["VBP", "VBN", "VR", "VSS", "SI", "S", "T"]):
        join(d, c2, c1, n, -1.5 - 0.8 * k)

    # ---- XR1: six straight rppd strips in series (VR ... VSS), a dummy strip at each side
    yr = ytap_c + 1.0 + 1.5 + 0.61
    ybot, ytop = yr - 0.28, yr + R_L + 0.28              # centres of the end contacts' Metal1
    for k in range(8):
        d.pcell("rppd", xres0 + R_PITCH * k, yr, w="1u", l=f"{R_L:g}u", b="0", ps="0.18u")
    for k in range(1, 6):                                # strips k and k+1 joined, top then bottom
        yj = ytop if k % 2 == 1 else ybot
        d.box("M1", xres0 + R_PITCH * k + 0.02, yj - 0.15, xres0 + R_PITCH * (k + 1) + 0.98, yj + 0.15)
    xvr = xres0 + R_PITCH + 0.5                          # strip 1's bottom: VR, Metal2 up to C2
    d.stack(xvr, ybot, "M1", "M2")
    yvr = c2.track_y("VR")
    d.box("M2", xvr - 0.15, ybot, xvr + 0.15, yvr)
    c2.land("VR", xvr, "M2")
    for k in (0, 6, 7):                                  # strip 6's bottom and both dummies' ends: VSS
        xc = xres0 + R_PITCH * k + 0.5
        d.box("M1", xc - 0.3, ytap_c + 0.5, xc + 0.3, ybot)
    for k, side in ((0, -1), (7, +1)):                   # a dummy's top end down its outer side
        x0 = xres0 + R_PITCH * k
        xo = x0 - 0.65 if side < 0 else x0 + 1.65
        d.box("M1", min(xo - 0.15, x0 + 0.02), ytop - 0.15, max(xo + 0.15, x0 + 0.98), ytop + 0.15)
        d.box("M1", xo - 0.15, ytap_c + 0.5, xo + 0.15, ytop + 0.15)

    # ---- XCS (S over VDD) above C1's level, XCT (T over VSS) below it
    xc0 = xres0 + 8 * R_PITCH + 4.0
    ycs = top1 + 1.6
    yct = -1.0 - C_SIDE
    d.pcell("cmim", xc0, ycs, w=f"{C_SIDE:g}u", l=f"{C_SIDE:g}u")
    d.pcell("cmim", xc0, yct, w=f"{C_SIDE:g}u", l=f"{C_SIDE:g}u")
    # bottom plates: Metal5 tabs from the VDD and VSS tracks
    for net, y_to in (("VDD", ycs + 2.0), ("VSS", yct + C_SIDE - 2.0)):
        y = c1.track_y(net)
        d.stack(xc0 - 1.5, y, "M3", "M5")
        c1.reach(net, xc0 - 1.5)
        d.box("M5", xc0 - 1.9, min(y - 0.4, y_to), xc0 - 0.5, max(y + 0.4, y_to))
    # top plates: a stack to TopMetal1 on the S and T tracks, TopMetal1 onto the plate
    for net, xs, y_to in (("S", xc0 - 9.0, ycs + C_SIDE / 2), ("T", xc0 - 5.0, yct + C_SIDE / 2)):
        y = c1.track_y(net)
        d.stack(xs, y, "M3", "TM1")
        c1.reach(net, xs)
        d.box("TM1", xs - 1.0, min(y, y_to) - 1.0, xs + 1.0, max(y, y_to) + 1.0)
        d.box("TM1", xs - 1.0, y_to - 1.0, xc0 + C_SIDE / 2, y_to + 1.0)

    # ---- THICK OXIDE over every hv device (one region)
    d.box("TGO", -2.0, ytap_c - 1.0, xr_end + 2.0, yn + 2.5)

    for ch in (c1, c2):
        ch.draw()
    for n in ("ENH", "ENHB", "VBP"):
        d.label("M3", n, min(c1.xs[n]), c1.track_y(n))


if __name__ == "__main__":
    main()
