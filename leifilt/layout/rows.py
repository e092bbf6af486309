"""Rows of single-finger hv MOS facing a channel of Metal3 tracks, for the small drawn leaves
(lf_bias, lf_ota).  Each device is one kit PCell (nmosHV or pmosHV, ng 1); each of its three
terminals rises straight to its net's track: Metal2 from a row below the channel, Metal4 from a
row above it, so the two rows' uprights never meet.  A track is one straight Metal3 strap from its
first to its last upright.  Placement is the caller's; nothing here searches for a route.
"""

import sys

PITCH = 0.7                   # track pitch: 0.4 via pads on 0.3 tracks, 0.3 apart (M3 0.21)
TRACK_W = 0.3
UP_W = 0.3                    # uprights
HEAD = 0.6                    # gate contact centre beyond the activ edge (Cont to Activ 0.14)
SHORT_L = 1.0                 # below this length the gate's upright moves right of the drain
EDGE_GAP = 1.4                # activ edge to the nearest track: the gate's pads 0.21 off the track's


class Channel:
    """Metal3 tracks at y0, y0 + PITCH, ... in the order given (nets)."""

    def __init__(self, d, y0, nets):
        self.d = d
        self.y = {n: y0 + PITCH * k for k, n in enumerate(nets)}
        self.xs = {n: [] for n in nets}

    def track_y(self, net):
        if net not in self.y:
            sys.exit(f"{self.d.name}: net {net} has no track in this channel")
        return self.y[net]

    def land(self, net, x, metal):
        """An upright in metal (M2 or M4) ends on the track of net at x."""
        y = self.track_y(net)
        if metal == "M2":
            self.d.stack(x, y, "M2", "M3")
        else:
            self.d.stack(x, y, "M3", "M4")
        self.xs[net].append(x)

    def reach(self, net, x):
        """Extend the track to x (a via stack placed there by the caller)."""
        self.track_y(net)
        self.xs[net].append(x)

    def draw(self):
        for n, xs in self.xs.items():
            if xs:
                y = self.y[n]
                self.d.box("M3", min(xs) - 0.2, y - TRACK_W / 2, max(xs) + 0.2, y + TRACK_W / 2)
                # two landings' 0.4 pads closer than the Metal3 space (M3.b, 0.21) leave a notch in
                # the track: fill between them at the pads' height
                xs = sorted(xs)
                for a, b in zip(xs, xs[1:]):
                    if 0 < b - a < 0.4 + 0.21:
                        self.d.box("M3", a - 0.2, y - 0.2, b + 0.2, y + 0.2)


def join(d, lo, hi, net, x):
    """A Metal4 upright at x from the track of net in channel lo to the one in channel hi."""
    y1, y2 = lo.track_y(net), hi.track_y(net)
    lo.land(net, x, "M4")
    hi.land(net, x, "M4")
    d.box("M4", x - UP_W / 2, min(y1, y2), x + UP_W / 2, max(y1, y2))


class Row:
    """Devices with their activ edge on y = edge facing the channel: side +1 puts the channel
    above (devices hang below the edge, uprights in Metal2), side -1 below (Metal4)."""

    def __init__(self, d, chan, kind, edge, side):
        self.d, self.chan, self.kind, self.edge, self.side = d, chan, kind, edge, side
        self.metal = "M2" if side > 0 else "M4"
        self.x1 = self.x2 = None
        self.wmax = 0.0

    def upright(self, x, y, net):
        self.d.stack(x, y, "M1", self.metal)
        yt = self.chan.track_y(net)
        self.d.box(self.metal, x - UP_W / 2, min(y, yt), x + UP_W / 2, max(y, yt))
        self.chan.land(net, x, self.metal)

    def dev(self, x, w, l, left, gate, right):
        """One single-finger device, its activ's left edge at x; left and right are the nets of
        its two diffusions.  Returns the x right of all it drew."""
        d, e, s = self.d, self.edge, self.side
        name = "nmosHV" if self.kind == "n" else "pmosHV"
        d.pcell(name, x, e - w if s > 0 else e, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        la = l + 0.68                         # activ length (the PCell's)
        yv = e - s * (w / 2 if w < 0.6 else 0.3)
        self.upright(x + 0.15, yv, left)
        self.upright(x + la - 0.15, yv, right)
        gc, yh = x + 0.34 + l / 2, e + s * HEAD
        d.box("GatPoly", x + 0.34, min(e, yh + s * 0.15), x + 0.34 + l, max(e, yh + s * 0.15))
        d.box("Cont", gc - 0.08, yh - 0.08, gc + 0.08, yh + 0.08)
        xend = x + la
        if l >= SHORT_L:
            self.upright(gc, yh, gate)
        else:
            xo = x + la + 0.45
            d.box("M1", gc - 0.15, yh - 0.15, xo, yh + 0.15)
            self.upright(xo, yh, gate)
            xend = xo + 0.2
        self.x1 = x if self.x1 is None else min(self.x1, x)
        self.x2 = xend if self.x2 is None else max(self.x2, xend)
        self.wmax = max(self.wmax, w)
        return xend

    def outer(self):
        """y of the row's outer activ edge (the widest device's)."""
        return self.edge - self.side * self.wmax

    def implants(self, tie_x, margin=1.0, tap_gap=2.0):
        """pSD over a PMOS row's activ, and its n-well over the row and its tie strip (tie_x: the
        strip's ends; the well 0.62 beyond them, NW.e1); returns the strip's bottom y."""
        y_out = self.outer()
        lo, hi = sorted((self.edge, y_out))
        self.d.box("pSD", self.x1 - 0.18, lo - 0.4, self.x2 + 0.18, hi + 0.4)
        ytie = y_out + tap_gap if self.side < 0 else y_out - tap_gap - 1.0
        yfar = y_out - self.side * (tap_gap + 1.0 + 0.8)
        a, b = sorted((self.edge + self.side * margin, yfar))
        self.d.box("NWell", min(self.x1 - margin, tie_x[0] - 0.8), a, max(self.x2 + margin, tie_x[1] + 0.8), b)
        return ytie


def tie(d, chan, kind, x1, x2, y, net, xv, metal):
    """A tie strip 1 um wide (ptap1 for the substrate, ntap1 in an n-well: NBL.a) from x1 to x2,
    its bottom at y, joined to the track of net by an upright in metal at xv."""
    d.pcell("ptap1" if kind == "p" else "ntap1", x1, y, w=f"{x2 - x1:.2f}u", l="1u")
    yc = y + 0.5
    d.stack(xv, yc, "M1", metal)
    yt = chan.track_y(net)
    d.box(metal, xv - UP_W / 2, min(yc, yt), xv + UP_W / 2, max(yc, yt))
    chan.land(net, xv, metal)
    return yc
