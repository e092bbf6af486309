"""Post of the clkgen bench (benches/clkgen.sp): the non-overlap gaps of lf_clkgen's two phases,
valid only on a whole, clean clock.

Reads clkgen_rec.txt in $SIGNOFF_DIR (ngspice wrdata, wr_singlescale and wr_vecnames set) and VDD
from $SIGNOFF_VDD.  RUNH is up over CK rising edges 0-2 and 6-8 (first edge at T/2), so each phase
net must show 6 whole pulses; a missing phase, a runt or a pulse that starts while RUNH is low
fails the run (exit 1), and no gap is printed.
"""

import os
import pathlib
import sys

import numpy as np

from leifilt.constants import T_CLK

NETS = ("p1", "p1b", "p2", "p2b")
PULSES = 6
MIN_WIDTH = 0.4 * T_CLK / 2
TZ = T_CLK / 2
RUNNING = (TZ, TZ + 3 * T_CLK)


def read_record(path, names):
    """{name: column} of a wrdata table with a header line; fails on a missing file or column, a
    ragged or non-numeric line, too few rows or a time that does not increase."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no record")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    head = [h.lower() for h in lines[0]]
    try:
        table = np.array([[float(f) for f in ln] for ln in lines[1:]])
    except ValueError as exc:
        raise ValueError(f"{path}: a line that is not numbers") from exc
    if table.ndim != 2 or table.shape[1] != len(head) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: ragged or non-finite table")
    out = {}
    for name in ("time", *names):
        if name.lower() not in head:
            raise ValueError(f"{path}: no column {name}")
        out[name] = table[:, head.index(name.lower())]
    if np.any(np.diff(out["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return out


def pulses(t, v, level, active_low=False):
    """[(start, stop)] of each whole pulse where v is beyond level (below it if active_low),
    crossings interpolated; pulses cut by the record's ends are left out."""
    on = (v < level) if active_low else (v > level)
    k = np.nonzero(on[1:] != on[:-1])[0]
    tc = t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    out, start = [], None
    for i, x in zip(k, tc):
        if on[i + 1]:
            start = x
        elif start is not None:
            out.append((float(start), float(x)))
            start = None
    return out


def gaps(t, nets, run, vdd, expected=PULSES, min_width=MIN_WIDTH):
    """Non-overlap gaps {'gap', 'gap_12', 'gap_21', 'gap_n', 'gap_p', 'gap_x'} (t's unit): from a
    net of one phase going off to a net of the other going on, over every pulse, an overlap
    negative.  p1/p2 are on when high, p1b/p2b when low.  ValueError where a net shows other than
    `expected` whole pulses, a runt under min_width, or a pulse that starts while run is low."""
    if set(nets) != set(NETS):
        raise ValueError(f"nets must be {NETS}")
    on = {n: pulses(t, v, vdd / 2, active_low=n.endswith("b")) for n, v in nets.items()}
    for n, ps in on.items():
        if len(ps) != expected:
            raise ValueError(f"{n}: {len(ps)} whole pulses, {expected} expected")
        for a, b in ps:
            if b - a < min_width:
                raise ValueError(f"{n}: runt of {(b - a) * 1e9:.3g} ns at {a:.6g}")
            if np.interp(a, t, run) < vdd / 2:
                raise ValueError(f"{n}: pulse at {a:.6g} while RUN is low")

    def worst(first, second):
        found = []
        for a2, _ in on[second]:
            before = [b for a, b in on[first] if a < a2]
            if before:
                found.append(a2 - max(before))
        if not found:
            raise ValueError(f"no {first} pulse before a {second} pulse")
        return min(found)

    groups = {"n": [("p1", "p2")], "p": [("p1b", "p2b")], "x": [("p1", "p2b"), ("p1b", "p2")]}
    pairs = [p for g in groups.values() for p in g]
    out = {"gap_12": min(worst(a, b) for a, b in pairs), "gap_21": min(worst(b, a) for a, b in pairs)}
    for g, ps in groups.items():
        out[f"gap_{g}"] = min(min(worst(a, b), worst(b, a)) for a, b in ps)
    out["gap"] = min(out["gap_12"], out["gap_21"])
    return out


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        rec = read_record(run / "clkgen_rec.txt", ["v(p1)", "v(p1b)", "v(p2)", "v(p2b)", "v(runh)", "i_cg"])
        g = gaps(rec["time"], {n: rec[f"v({n})"] for n in NETS}, rec["v(runh)"], vdd)
    except ValueError as exc:
        print(f"clkgen: {exc}", file=sys.stderr)
        return 1
    for name in ("gap", "gap_12", "gap_21", "gap_n", "gap_p", "gap_x"):
        print(f"{name}_ns = {g[name] * 1e9:.4f}")
    t = rec["time"]
    sel = (t >= RUNNING[0]) & (t <= RUNNING[1])
    i_mean = np.trapezoid(rec["i_cg"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    print(f"i_clkgen_ua = {i_mean * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
