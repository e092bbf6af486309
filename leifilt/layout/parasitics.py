"""Design review DR3: each switched node's unshared capacitance and its coupling to N3.

    python3 -m leifilt.layout.parasitics NETLIST        (default: $SIGNOFF_NETLIST, else build/extracted/lf_core.spice)

reads the extracted lf_core (flat, capacitors as C elements) and prints, for S1..S3:
  sK_unshared_ff: every capacitor on the node but its unit cap_cmim (wires, vias, pads; the
                  devices' junctions are in their models, not here);
  sK_n3_ff:       the capacitors between the node and N3;
and the worst of each (unshared_max_ff, n3_max_ff); and for each section k the effective ratio:
  sK_total_ff:    the switched node's unit (cap_cmim) and every capacitor on it;
  nK_unit_ff:     an array unit with its share of its array's wiring: Nk's units and every
                  capacitor on Nk, over Nk's unit count;
  sK_eff_err_pct: 100 (sK_total / nK_unit - 1), and cs_eff_err_pct the one farthest from 0;
and N3's coupling to the louder nodes (the ripple that NA's swing couples onto N3):
  n3_X_coupling_ff: the capacitors between N3 and X, for X in NA, N1, N2 (and N3 to VSS).
Units count at the kit's typical cap_cmim (1.5 fF/um^2 and 40 aF/um of perimeter; the ratio moves
little with the corner).  A missing netlist or node, a node without its units, or a capacitor or
unit line it cannot read, fails.
"""

import os
import pathlib
import re
import sys

SWITCHED = ("S1", "S2", "S3")
HELD = "N3"
ARRAYS = ("N1", "N2", "N3")
LOUD = ("NA", "N1", "N2", "VSS")   # N3's neighbours reported (NA swings at the PWM rate)
CMIM_AREA = 1.5e-15            # F/um^2, typical
CMIM_PERIM = 40e-18            # F/um
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_value(text):
    m = NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE value: {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def logical_lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def capacitors(text):
    """[(node_a, node_b, farad)] of the C elements (node names upper-cased)."""
    caps = []
    for line in logical_lines(text):
        if line[0] not in "cC":
            continue
        f = line.split()
        if len(f) < 4:
            raise ValueError(f"capacitor line too short: {line!r}")
        value = f[3].split("=", 1)[1] if "=" in f[3] else f[3]
        caps.append((f[1].upper(), f[2].upper(), spice_value(value)))
    return caps


def cmim_units(text):
    """[(plus_node, farad)] of the cap_cmim instances at the typical area and perimeter values."""
    units = []
    for line in logical_lines(text):
        f = line.split()
        if line[0] not in "xX" or "cap_cmim" not in (x.lower() for x in f):
            continue
        par = dict(x.lower().split("=", 1) for x in f if "=" in x)
        if "w" not in par or "l" not in par or len(f) < 4:
            raise ValueError(f"cap_cmim line without w or l: {line!r}")
        w, l_ = spice_value(par["w"]) * 1e6, spice_value(par["l"]) * 1e6
        if not (w > 0 and l_ > 0):
            raise ValueError(f"cap_cmim line with a size not above 0: {line!r}")
        units.append((f[1].upper(), CMIM_AREA * w * l_ + CMIM_PERIM * 2 * (w + l_)))
    return units


def nodes_of(text):
    names = set()
    for line in logical_lines(text):
        if line.lower().startswith((".subckt", ".ends", ".end", ".")):
            if line.lower().startswith(".subckt"):
                names.update(x.upper() for x in line.split()[2:] if "=" not in x)
            continue
        names.update(x.upper() for x in line.split()[1:3])
    return names


def dr3_figures(text):
    caps = capacitors(text)
    known = nodes_of(text)
    if not caps:
        raise ValueError("the netlist holds no capacitor: not an extraction with wire capacitance")
    figs = {}
    for s in SWITCHED + (HELD,) + LOUD:
        if s not in known:
            raise ValueError(f"no node {s} in the netlist")
    for s in SWITCHED:
        on = [(a, b, c) for a, b, c in caps if s in (a, b) and a != b]
        figs[f"{s.lower()}_unshared_ff"] = sum(c for _, _, c in on) * 1e15
        figs[f"{s.lower()}_n3_ff"] = sum(c for a, b, c in on if HELD in (a, b)) * 1e15
    figs["unshared_max_ff"] = max(figs[f"{s.lower()}_unshared_ff"] for s in SWITCHED)
    figs["n3_max_ff"] = max(figs[f"{s.lower()}_n3_ff"] for s in SWITCHED)
    for x in LOUD:
        figs[f"n3_{x.lower()}_coupling_ff"] = sum(c for a, b, c in caps if {a, b} == {HELD, x}) * 1e15
    units = cmim_units(text)
    errs = []
    for s, n in zip(SWITCHED, ARRAYS):
        us, un = [c for p, c in units if p == s], [c for p, c in units if p == n]
        if not us or not un:
            raise ValueError(f"no cap_cmim unit on {s if not us else n}")
        wire_n = sum(c for a, b, c in caps if n in (a, b) and a != b)
        s_total = sum(us) + figs[f"{s.lower()}_unshared_ff"] * 1e-15
        n_unit = (sum(un) + wire_n) / len(un)
        figs[f"{s.lower()}_total_ff"] = s_total * 1e15
        figs[f"{n.lower()}_unit_ff"] = n_unit * 1e15
        figs[f"{s.lower()}_eff_err_pct"] = 100 * (s_total / n_unit - 1)
        errs.append(figs[f"{s.lower()}_eff_err_pct"])
    figs["cs_eff_err_pct"] = max(errs, key=abs)
    return figs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = pathlib.Path(argv[0] if argv else os.environ.get("SIGNOFF_NETLIST", "build/extracted/lf_core.spice"))
    if not path.is_file():
        sys.exit(f"parasitics: no netlist {path}")
    try:
        figs = dr3_figures(path.read_text())
    except ValueError as exc:
        sys.exit(f"parasitics: {path}: {exc}")
    for name, value in figs.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
