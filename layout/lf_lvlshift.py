"""Draw lf_lvlshift, the 1.2 V to VDD level shifter, with klayout.db and the kit's PCells.

    bash layout/draw.sh lf_lvlshift
    (-rd out=PATH for another file)

writes build/gds/lf_lvlshift.gds.  The plan ("Drawn blocks"): the VDDL input side (lv devices, their
n-well on VDDL) on the left, the hv core (its n-well on VDD, under the thick-oxide marker) beside it;
one cell serves every instance (CLK, RUN, EN, PWM).
"""

import os

from leifilt.layout.kit import Drawer
from leifilt.layout.tworows import Mos, TwoRows, place

# ---- DEVICES (as ip/lf_lvlshift.spice; left contact, gate, right contact)
LV_N = [Mos("XMN1", "n", False, 0.5, 0.13, "VSS", "IN", "INB"),
        Mos("XMN2", "n", False, 0.5, 0.13, "VSS", "INB", "INT")]
LV_P = [Mos("XMP1", "p", False, 1.0, 0.13, "VDDL", "IN", "INB"),
        Mos("XMP2", "p", False, 1.0, 0.13, "VDDL", "INB", "INT")]
HV_N = [Mos("XMNA", "n", True, 2.0, 0.45, "VSS", "INB", "XA"),
        Mos("XMNB", "n", True, 2.0, 0.45, "VSS", "INT", "XB"),
        Mos("XMNO", "n", True, 0.6, 0.45, "VSS", "XB", "OUT"),
        Mos("XMNOB", "n", True, 0.6, 0.45, "VSS", "XA", "OUTB")]
HV_P = [Mos("XMPA", "p", True, 0.3, 0.45, "VDD", "XB", "XA"),
        Mos("XMPB", "p", True, 0.3, 0.45, "VDD", "XA", "XB"),
        Mos("XMPO", "p", True, 1.2, 0.45, "VDD", "XB", "OUT"),
        Mos("XMPOB", "p", True, 1.2, 0.45, "VDD", "XA", "OUTB")]
TRACKS = ["IN", "INB", "INT", "XA", "XB", "OUT", "OUTB"]
WELL_GAP = 5.5                # lv devices to hv devices: the two n-wells 2.5 um apart, TGO clear of lv


def main():
    out = globals().get("out") or os.path.join("build", "gds", "lf_lvlshift.gds")
    d = Drawer("lf_lvlshift")
    x_lv = 1.5
    lv_end = max(place(LV_N, x_lv), place(LV_P, x_lv))
    x_hv = lv_end + WELL_GAP
    hv_end = max(place(HV_N, x_hv), place(HV_P, x_hv))
    devs = LV_N + LV_P + HV_N + HV_P
    rows = TwoRows(d, devs, "VSS", lambda m: "VDD" if m.hv else "VDDL", tracks=TRACKS)
    rows.draw_devices()
    rows.draw_tracks()
    x1, x2 = 0.0, hv_end + 1.5
    rows.draw_taps(x1, x2, [(x1, lv_end + 1.0), (x_hv - 1.0, x2)])
    rows.draw_tgo(x_hv - 1.5, x2 + 0.5)
    # ---- PORTS
    d.label("M1", "VSS", x1 + 0.5, rows.y_tap_n + 0.5)
    d.label("M1", "VDDL", x1 + 0.5, rows.y_tap_p + 0.5)
    d.label("M1", "VDD", x2 - 0.5, rows.y_tap_p + 0.5)
    for net in ("IN", "OUT", "OUTB"):
        a, b = rows.span[net]
        d.label("M3", net, a if net == "IN" else b, rows.y_track[net])
    d.write(out)
    print(f"lf_lvlshift.py: wrote {out}")


main()
