"""Draw lf_pwmdrv, the PWM driver, with klayout.db and the kit's PCells (library SG13_dev).

    bash layout/draw.sh lf_pwmdrv
    (-rd out=PATH for another file)

writes build/gds/lf_pwmdrv.gds.  The plan, "Drawn blocks": the two legs mirrored about the leg
resistors, XRP and XRN side by side between two shorted dummy strips.  One row of devices, the
PMOS on the left in one n-well, the NMOS on the right; the tie strips above the row; a channel
of Metal2 tracks below it, reached by Metal3 drops.  Straight straps only, no router.
"""

import os

from leifilt.layout.kit import Drawer

L_MOS = "0.45u"
PITCH = 0.83                  # the PCell's finger pitch (hv, l 0.45)
GAP = 2.0                     # activ to activ between devices: room for a gate tap and its drop
LEG_W, LEG_NG = 47.0, 2       # XMP1, XMP2: two 23.5 um fingers (few devices: the simulation's cost follows them)
Y_TIE = LEG_W / LEG_NG + 0.6  # tie strips above the tallest part (the PMOS legs' fingers)
Y_TIE_LO = -9.0               # and below the channel of tracks
YR = 0.58                     # rppd origin: its bottom head's centre at 0.3, the level of the bottom straps
R_W, R_L = 2.0, 9.0           # XRP, XRN as in ip/lf_pwmdrv.spice
R_X0 = [-5.35, -2.45, 0.45, 3.35]   # dummy, XRP, XRN, dummy: 2.9 um pitch (Sal.b: their SalBlock 0.5 apart)
TRACKS = ["IN", "RUNH", "RUNHB", "GP", "GN", "XP", "XN"]
Y_TRACK = {n: -1.8 - 0.9 * k for k, n in enumerate(TRACKS)}
Y_GATE = -0.48                # gate tap: contact, Metal1, Via1, Via2 below the fingers


class Mos:
    """One PCell transistor: activ's lower left at (x, 0), fingers of PITCH, strips s0..s(ng)."""

    def __init__(self, d, kind, x, w, ng):
        self.d, self.x, self.ng = d, x, ng
        self.h = w / ng
        d.pcell(kind, x, 0.0, w=f"{w:g}u", l=L_MOS, ng=str(ng))
        self.width = 0.3 + PITCH * ng

    def sx(self, k):
        return self.x + 0.15 + PITCH * k

    def gate(self):
        """Poly bar under the fingers, a tap left of the device; returns the tap's x (M3 there)."""
        d, x = self.d, self.x
        d.box("GatPoly", x - 0.9, -0.65, x + 0.79 + PITCH * (self.ng - 1), -0.18)
        xg = x - 0.6
        d.box("Cont", xg - 0.08, Y_GATE - 0.08, xg + 0.08, Y_GATE + 0.08)
        d.stack(xg, Y_GATE, "M1", "M3")
        return xg

    def via(self, k, top):
        """Via1 on strip k near the activ's top or bottom edge; returns its centre's y."""
        y = self.h - 0.45 if top else 0.15
        xc = self.sx(k)
        self.d.box("M1", xc - 0.16, y, xc + 0.16, y + 0.3)
        self.d.box("V1", xc - 0.095, y + 0.055, xc + 0.095, y + 0.245)
        return y + 0.15

    def strap(self, ks, top, x_to=None):
        """Vias on strips ks and a Metal2 strap along them (out to x_to); returns its y."""
        yc = [self.via(k, top) for k in ks][0]
        xs = [self.sx(k) for k in ks] + ([x_to] if x_to is not None else [])
        self.d.box("M2", min(xs) - 0.2, yc - 0.2, max(xs) + 0.2, yc + 0.2)
        return yc

    def rail(self, ks):
        """Strips ks up in Metal1 to the tie strip above the row."""
        for k in ks:
            xc = self.sx(k)
            self.d.box("M1", xc - 0.1, self.h - 0.1, xc + 0.1, Y_TIE + 0.5)


def drop(d, x, y, net):
    """Metal3 from a Metal2 strap or tap at (x, y) down to the net's track."""
    yt = Y_TRACK[net]
    d.box("V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    d.box("M3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    d.box("M3", x - 0.15, yt, x + 0.15, y)
    d.stack(x, yt, "M2", "M3")
    return x


def main():
    out = globals().get("out") or os.path.join("build", "gds", "lf_pwmdrv.gds")
    d = Drawer("lf_pwmdrv")
    taps = {n: [] for n in TRACKS}           # every drop's x on each track
    gates = []                               # (net, x) of each gate tap
    # ---- LEG RESISTORS: dummy, XRP, XRN, dummy; OUT joins the two top heads
    for x0 in R_X0:
        d.pcell("rppd", x0, YR, w=f"{R_W:g}u", l=f"{R_L:g}u", b="0", ps="0.18u")
    y_top = YR + R_L + 0.13                     # top heads' Metal1: y_top .. y_top + 0.3
    d.box("M1", R_X0[1] + 0.02, y_top, R_X0[2] + 1.98, y_top + 0.3)
    d.label("M1", "OUT", 0.0, y_top + 0.15)
    for x0, side in ((R_X0[0], -1), (R_X0[3], 1)):
        # a shorted dummy on VSS: top head up to the tie strip, bottom head round its outer side
        d.box("M1", x0 + 0.02, y_top, x0 + 1.98, Y_TIE + 0.5)
        xo = x0 - 0.45 if side < 0 else x0 + R_W + 0.45
        d.box("M1", xo - 0.15, YR - 0.43, xo + 0.15, Y_TIE + 0.5)
        d.box("M1", min(xo - 0.15, x0 + 0.02), YR - 0.43, max(xo + 0.15, x0 + 1.98), YR - 0.13)
    x_yp, x_yn = R_X0[1] + 1.0, R_X0[2] + 1.0   # the leg ends' vias on the bottom heads
    for xc in (x_yp, x_yn):
        d.box("V1", xc - 0.095, 0.3 - 0.095, xc + 0.095, 0.3 + 0.095)

    # ---- PULL-UP (left, mirrored by the pull-down): XMP2 beside the resistors, then XMP1
    x = R_X0[0] - 2.8 - (0.3 + PITCH * LEG_NG)
    mp2 = Mos(d, "pmosHV", x, LEG_W, LEG_NG)
    mp1 = Mos(d, "pmosHV", x - GAP - mp2.width, LEG_W, LEG_NG)
    gates.append(("RUNHB", mp2.gate()))
    gates.append(("GP", mp1.gate()))
    mp1.rail(range(0, LEG_NG + 1, 2))                           # VDD
    y_xp = mp1.strap(list(range(1, LEG_NG, 2)), True)           # XP, shared with XMP2's sources
    mp2.strap(list(range(0, LEG_NG + 1, 2)), True, x_to=mp1.sx(LEG_NG - 1))
    mp2.strap(list(range(1, LEG_NG, 2)), False, x_to=x_yp)      # YP to XRP's bottom head
    taps["XP"].append(drop(d, mp2.sx(LEG_NG), y_xp, "XP"))

    # ---- PULL-DOWN: XMN2 beside the resistors, then XMN1
    x = R_X0[3] + R_W + 2.8
    mn2 = Mos(d, "nmosHV", x, 12.0, 2)
    mn1 = Mos(d, "nmosHV", x + mn2.width + GAP, 12.0, 2)
    gates.append(("RUNH", mn2.gate()))
    gates.append(("GN", mn1.gate()))
    mn1.rail([0, 2])                                            # VSS
    y_xn = mn2.strap([0, 2], True, x_to=mn1.sx(1))              # XN
    mn1.via(1, True)
    mn2.strap([1], False, x_to=x_yn)                            # YN to XRN's bottom head
    taps["XN"].append(drop(d, mn2.sx(2), y_xn, "XN"))

    # ---- KEEPERS AND GATE LOGIC, PMOS (left of the leg, in its n-well)
    x = mp1.x - GAP - (0.3 + PITCH)
    mxn = Mos(d, "pmosHV", x, 0.5, 1)                           # XMXN: XN to VDD asleep
    gates.append(("RUNH", mxn.gate()))
    mxn.rail([0])
    taps["XN"].append(drop(d, mxn.sx(1), mxn.strap([1], False), "XN"))
    x -= GAP + 0.3 + PITCH
    no1 = Mos(d, "pmosHV", x, 8.0, 1)                           # XNO1: NOM -> GN
    x -= GAP + 0.3 + PITCH
    no2 = Mos(d, "pmosHV", x, 8.0, 1)                           # XNO2: VDD -> NOM
    gates.append(("IN", no1.gate()))
    gates.append(("RUNHB", no2.gate()))
    no2.rail([0])
    no2.strap([1], False, x_to=no1.sx(0))                       # NOM
    no1.via(0, False)
    taps["GN"].append(drop(d, no1.sx(1), no1.strap([1], True), "GN"))
    for name, gate in (("XNA2", "RUNH"), ("XNA1", "IN")):
        x -= GAP + 0.3 + PITCH
        m = Mos(d, "pmosHV", x, 4.0, 1)                         # VDD -> GP
        gates.append((gate, m.gate()))
        m.rail([0])
        taps["GP"].append(drop(d, m.sx(1), m.strap([1], False), "GP"))
    x_left = x - 1.5

    # ---- KEEPERS AND GATE LOGIC, NMOS (right of the leg)
    x = mn1.x + mn1.width + GAP
    mxp = Mos(d, "nmosHV", x, 0.5, 1)                           # XMXP: XP to VSS asleep
    gates.append(("RUNHB", mxp.gate()))
    mxp.rail([0])
    taps["XP"].append(drop(d, mxp.sx(1), mxp.strap([1], False), "XP"))
    x += mxp.width + GAP
    na4 = Mos(d, "nmosHV", x, 4.0, 1)                           # XNA4: VSS -> NAM
    x += na4.width + GAP
    na3 = Mos(d, "nmosHV", x, 4.0, 1)                           # XNA3: NAM -> GP
    gates.append(("RUNH", na4.gate()))
    gates.append(("IN", na3.gate()))
    na4.rail([0])
    na4.strap([1], False, x_to=na3.sx(0))                       # NAM
    na3.via(0, False)
    taps["GP"].append(drop(d, na3.sx(1), na3.strap([1], False), "GP"))
    for gate in ("IN", "RUNHB"):                                # XNO3, XNO4: VSS -> GN
        x += 0.3 + PITCH + GAP
        m = Mos(d, "nmosHV", x, 1.0, 1)
        gates.append((gate, m.gate()))
        m.rail([0])
        taps["GN"].append(drop(d, m.sx(1), m.strap([1], False), "GN"))
    x_right = x + 0.3 + PITCH + 1.5

    # ---- GATE TAPS DOWN TO THE CHANNEL, and the tracks
    for net, xg in gates:
        d.box("M3", xg - 0.15, Y_TRACK[net], xg + 0.15, Y_GATE)
        d.stack(xg, Y_TRACK[net], "M2", "M3")
        taps[net].append(xg)
    for net, xs in taps.items():
        y = Y_TRACK[net]
        d.box("M2", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
    for net in ("IN", "RUNH", "RUNHB"):
        d.box("M2", x_left, Y_TRACK[net] - 0.2, min(taps[net]), Y_TRACK[net] + 0.2)
        d.label("M2", net, x_left + 0.3, Y_TRACK[net])

    # ---- TIES: the n-well's tie strips (VDD) over and under the PMOS, the substrate's (VSS) over
    # and under the rest, below the channel (the fingers are 23.5 um tall: LU.a, LU.b want a tie
    # within 20 um); Metal1 at the block's two ends joins each pair
    x_nw = R_X0[0] - 1.8                                        # the n-well's right edge
    d.box("NWell", x_left - 1.0, Y_TIE_LO - 1.0, x_nw, Y_TIE + 1.8)    # 0.8-1.0 round the ties (NW.e1)
    x_pt = R_X0[0] - 0.75
    for y in (Y_TIE, Y_TIE_LO):
        d.pcell("ntap1", x_left, y, w=f"{mp2.x + mp2.width - x_left:.2f}u", l="1u")
        d.pcell("ptap1", x_pt, y, w=f"{x_right - x_pt:.2f}u", l="1u")
    d.box("M1", x_left, Y_TIE_LO, x_left + 0.3, Y_TIE + 1.0)
    d.box("M1", x_right - 0.3, Y_TIE_LO, x_right, Y_TIE + 1.0)
    d.label("M1", "VDD", x_left + 0.5, Y_TIE + 0.5)
    d.label("M1", "VSS", x_right - 0.5, Y_TIE + 0.5)
    d.box("TGO", x_left - 1.5, Y_TIE_LO - 1.5, x_right + 1.0, Y_TIE + 2.3)

    d.write(out)
    print(f"lf_pwmdrv.py: wrote {out}")


if __name__ == "__main__":
    main()
