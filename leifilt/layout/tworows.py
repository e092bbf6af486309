"""Two device rows and a channel of straps between them, for the small drawn leaves (lf_lvlshift,
lf_clkgen): NMOS over a substrate-tie strip at the bottom, PMOS under an n-well tie strip at the
top, every MOS one PCell of one finger, and the signal nets on straight Metal3 tracks between the
rows.  No routing: each terminal goes straight up or down to its net's track.

A terminal off its row's rail reaches its track by a straight upright: NMOS on Metal2 (Via1 on the
contact, Via2 on the track), PMOS on Metal4 (Via1-Via3 stacked on the contact, Via3 on the track),
so the two rows' uprights never meet.  A terminal on its row's rail is a Metal1 strap to the tie
strip.  The device's left contact takes its `left` net, the right contact its `right` net.
"""

from dataclasses import dataclass

from leifilt.layout.kit import Drawer

PCELL = {("n", True): "nmosHV", ("p", True): "pmosHV", ("n", False): "nmos", ("p", False): "pmos"}

# ---- GEOMETRY (um), from the kit's PCells: activ from the origin, gate poly at 0.34, contacts
# 0.16 wide 0.07 in from each activ end
GATE_X0 = 0.34
CONT_C = 0.15                 # left contact's centre; the right one is l + 0.53
ACT_GAP = 0.5                 # activ to activ within a row (PCell wells and implants merge)
UP_MIN = 0.45                 # upright to upright (0.2 wide, Metal2/Metal4 space 0.21)
TRACK_PITCH = 0.45            # Metal3 tracks 0.2 wide, 0.25 apart
TAP_GAP_N = 0.6               # substrate-tie activ to the NMOS activ
TAP_GAP_P = 1.2               # PMOS activ to the n-well tie's activ (pSD 0.45 over the activ)
PAD_Y = 0.6                   # gate contact's centre beyond the activ's end
CH_GAP = 1.2                  # row's gate pads to the nearest track


@dataclass
class Mos:
    name: str
    kind: str                 # "n" or "p"
    hv: bool
    w: float
    l: float
    left: str
    gate: str
    right: str
    x: float = 0.0

    @property
    def act_w(self):
        return self.l + 0.68

    def term_x(self):
        """{'left': x, 'gate': x, 'right': x} of the three uprights (a thin gate's pad sits over
        the left contact, which must then be on the rail)."""
        gx = self.x + GATE_X0 + self.l / 2 if self.hv else self.x + CONT_C
        return {"left": self.x + CONT_C, "gate": gx, "right": self.x + self.l + 0.53}


def place(devs, x0, gap=ACT_GAP):
    """Lay devs out left to right from x0; returns the x after the last."""
    x = x0
    prev = None
    for d in devs:
        if prev is not None:
            x = max(prev.x + prev.act_w + gap, prev.term_x()["right"] + UP_MIN - CONT_C)
        d.x = x
        prev = d
    return x + devs[-1].act_w if devs else x0


class TwoRows:
    """rails: {'n': 'VSS', 'p': 'VDD'} or a function of the device for the PMOS row (several
    wells).  yb: bottom of the substrate-tie strip."""

    def __init__(self, d: Drawer, devs, rail_n, rail_p, yb=0.0, tracks=None):
        self.d, self.devs = d, devs
        self.rail_n = rail_n
        self.rail_p = rail_p if callable(rail_p) else (lambda m: rail_p)
        self.y_tap_n = yb
        self.y_n = yb + 1.0 + TAP_GAP_N
        wn = max(m.w for m in devs if m.kind == "n")
        wp = max(m.w for m in devs if m.kind == "p")
        nets = tracks or self.signal_nets()
        self.y_track = {}
        y0 = self.y_n + wn + PAD_Y + CH_GAP
        for k, group in enumerate(nets):
            for net in (group if isinstance(group, (list, tuple)) else [group]):
                self.y_track[net] = y0 + k * TRACK_PITCH
        self.y_p = y0 + (len(nets) - 1) * TRACK_PITCH + CH_GAP + PAD_Y
        self.y_tap_p = self.y_p + wp + TAP_GAP_P
        self.top = self.y_tap_p + 1.8

    def rail(self, m):
        return self.rail_n if m.kind == "n" else self.rail_p(m)

    def signal_nets(self):
        seen = []
        for m in self.devs:
            for t in ("left", "gate", "right"):
                net = getattr(m, t)
                if net != self.rail(m) and net not in seen:
                    seen.append(net)
        return seen

    def terminals(self):
        """[(net, x, kind)] of every upright."""
        out = []
        for m in self.devs:
            tx = m.term_x()
            for t in ("left", "gate", "right"):
                net = getattr(m, t)
                if net == self.rail(m):
                    if t == "gate":
                        raise ValueError(f"{m.name}: gate on the rail")
                    continue
                if t == "left" and not m.hv:
                    raise ValueError(f"{m.name}: a thin device's left contact must be on its rail")
                out.append((net, tx[t], m.kind))
        for kind in ("n", "p"):
            xs = sorted(x for _, x, k in out if k == kind)
            for a, b in zip(xs, xs[1:]):
                if b - a < UP_MIN - 0.04:
                    raise ValueError(f"uprights {a:.3f} and {b:.3f} in the {kind} row too close")
        return out

    # ---- DRAWING
    def draw_devices(self):
        d = self.d
        for m in self.devs:
            y = self.y_n if m.kind == "n" else self.y_p
            d.pcell(PCELL[(m.kind, m.hv)], m.x, y, w=f"{m.w:g}u", l=f"{m.l:g}u", ng="1")
            tx = m.term_x()
            for t in ("left", "right"):
                xc = tx[t]
                if getattr(m, t) == self.rail(m):
                    if m.kind == "n":
                        d.box("M1", xc - 0.08, self.y_tap_n + 0.5, xc + 0.08, y + 0.01)
                    else:
                        d.box("M1", xc - 0.08, y + m.w - 0.01, xc + 0.08, self.y_tap_p + 0.5)
                else:
                    self._contact_up(m, xc, y, self.y_track[getattr(m, t)])
            self._gate(m, tx["gate"], y)

    def _contact_up(self, m, xc, y, ytr):
        d = self.d
        if m.kind == "n":
            yv = y + m.w - 0.15
            d.box("M1", xc - 0.105, yv - 0.15, xc + 0.105, yv + 0.3)       # 0.45 long: M1.d
            d.box("V1", xc - 0.095, yv - 0.095, xc + 0.095, yv + 0.095)
            d.box("M2", xc - 0.1, yv - 0.145, xc + 0.1, ytr + 0.145)
            d.box("V2", xc - 0.095, ytr - 0.095, xc + 0.095, ytr + 0.095)
        else:
            yv = y + 0.15
            d.box("M1", xc - 0.105, yv - 0.3, xc + 0.105, yv + 0.15)
            self._stack_down(xc, yv, ytr)

    def _stack_down(self, xc, yv, ytr):
        """Via1-Via3 at (xc, yv), Metal2/Metal3 pads reaching down (least area 0.144), Metal4
        down to the track at ytr."""
        d = self.d
        for v in ("V1", "V2", "V3"):
            d.box(v, xc - 0.095, yv - 0.095, xc + 0.095, yv + 0.095)
        for mt in ("M2", "M3"):
            d.box(mt, xc - 0.1, yv - 0.6, xc + 0.1, yv + 0.145)
        d.box("M4", xc - 0.1, ytr - 0.145, xc + 0.1, yv + 0.145)
        d.box("V3", xc - 0.095, ytr - 0.095, xc + 0.095, ytr + 0.095)

    def _gate(self, m, xg, y):
        d = self.d
        net = m.gate
        ytr = self.y_track[net]
        if m.kind == "n":
            yp = y + m.w + PAD_Y
            p_lo, p_hi = y + m.w + 0.17, yp + 0.15
        else:
            yp = y - PAD_Y
            p_lo, p_hi = yp - 0.15, y - 0.17
        if m.hv:
            hw = max(0.15, m.l / 2)
            d.box("GatPoly", xg - hw, p_lo, xg + hw, p_hi)
        else:
            g0, g1 = m.x + GATE_X0, m.x + GATE_X0 + m.l
            if m.kind == "n":
                d.box("GatPoly", g0, y + m.w + 0.17, g1, yp - 0.14)
            else:
                d.box("GatPoly", g0, yp + 0.14, g1, y - 0.17)
            d.box("GatPoly", xg - 0.15, yp - 0.15, g1, yp + 0.15)
        d.box("Cont", xg - 0.08, yp - 0.08, xg + 0.08, yp + 0.08)
        d.box("M1", xg - 0.15, yp - 0.15, xg + 0.15, yp + 0.15)
        if m.kind == "n":
            d.box("V1", xg - 0.095, yp - 0.095, xg + 0.095, yp + 0.095)
            d.box("M2", xg - 0.1, yp - 0.145, xg + 0.1, ytr + 0.145)
            d.box("V2", xg - 0.095, ytr - 0.095, xg + 0.095, ytr + 0.095)
        else:
            self._stack_down(xg, yp, ytr)

    def draw_tracks(self, extend=None):
        """Metal3 track of each signal net over its uprights' span (extend: {net: (x1, x2)} more)."""
        span = {}
        for net, x, _ in self.terminals():
            a, b = span.get(net, (x, x))
            span[net] = (min(a, x), max(b, x))
        for net, (a, b) in (extend or {}).items():
            a0, b0 = span.get(net, (a, b))
            span[net] = (min(a0, a), max(b0, b))
        for net, (a, b) in span.items():
            y = self.y_track[net]
            a, b = a - 0.2, b + 0.2
            if b - a < 0.8:
                a, b = (a + b) / 2 - 0.4, (a + b) / 2 + 0.4
            self.d.box("M3", a, y - 0.1, b, y + 0.1)
        self.span = span
        return span

    def draw_taps(self, x1, x2, wells):
        """Substrate-tie strip (VSS) along the bottom from x1 to x2; wells: [(x1, x2, hv)] each an
        n-well with its tie strip (1 um wide, NBL.a) over the PMOS of that span."""
        d = self.d
        d.pcell("ptap1", x1, self.y_tap_n, w=f"{x2 - x1:.2f}u", l="1u")
        for a, b in wells:
            d.pcell("ntap1", a, self.y_tap_p, w=f"{b - a:.2f}u", l="1u")
            d.box("NWell", a - 1.0, self.y_p - 1.2, b + 1.0, self.y_tap_p + 1.8)
            ps = [m for m in self.devs if m.kind == "p" and a <= m.x <= b]
            wp = max(m.w for m in ps)
            # one pSD over the row: the PCells' own pieces would leave notches (pSD.b)
            d.box("pSD", min(m.x for m in ps) - 0.25, self.y_p - 0.45,
                  max(m.x + m.act_w for m in ps) + 0.25, self.y_p + wp + 0.45)

    def draw_tgo(self, x1, x2):
        """Thick-oxide marker over the hv devices from x1 to x2, taps included."""
        self.d.box("TGO", x1, self.y_tap_n - 0.5, x2, self.top + 1.0)
