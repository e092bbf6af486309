"""Post script of the leak bench: the held nodes' leakage asleep, in pA.

Reads leak_rec.txt that benches/leak.sp wrote in $SIGNOFF_DIR: NA, N1, N2, N3 of the two stops (hi:
PWM stopped high; lo: stopped low), each against a ground at its own level, VIN against the copy's
VSS, and Cu at the corner.  A node's leakage is its capacitance (180 units at NA, 76 at each N;
leifilt/constants.py) times its mean slope from the holds' release to the end of the 25 ms,
positive into the node.  Printed: na_leak_pa and n_leak_pa (the rows; each the larger magnitude,
signed, of the two stops, and for n_leak of N1-N3), n1/n2/n3_leak_pa, each stop's figure, NA's
drift in mV, and where VIN floated to.
"""

import os
import pathlib

import numpy as np

from leifilt import constants
from leifilt.measure import waves

RELEASE = 2.1e-6          # the holds are gone (benches/leak.sp)
END = 25e-3               # the plan's long idle (Integration data)
NODES = ("na", "n1", "n2", "n3")
STOPS = ("hi", "lo")


def units(node):
    """Unit capacitors on a held node: C_aa's at NA, C_k's at Nk."""
    if node == "na":
        return constants.CAA_UNITS
    k = int(node[1:])
    return constants.C_UNITS[k - 1]


def leak_pa(t, v, c, start=RELEASE, stop=END):
    """C x (v(stop) - v(start)) / (stop - start) in pA; fails on a record that does not span
    [start, stop] or a capacitance that is not positive."""
    if not (np.isfinite(c) and c > 0):
        raise ValueError(f"capacitance {c!r} is not positive")
    if not stop > start:
        raise ValueError("the window must have stop after start")
    t, v = waves._finite(t, v)
    if t[-1] < stop * (1 - 1e-9):
        raise ValueError(f"the record ends at {t[-1]:.6g} s, before {stop:.6g} s")
    v0, v1 = waves.sample_at(t, v, [start, min(stop, t[-1])])
    return c * (v1 - v0) / (stop - start) * 1e12


def worst(values):
    """The value of largest magnitude, sign kept (the first one on a tie)."""
    values = [float(x) for x in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("worst: no finite values")
    return max(values, key=abs)


def figures(rec):
    """Every printed figure from a record {name: array} with time, NODE_STOP, vin_STOP and cu."""
    t = rec["time"]
    cu = float(np.median(rec["cu"]))
    out = {}
    for node in NODES:
        for stop in STOPS:
            out[f"{node}_{stop}_pa"] = leak_pa(t, rec[f"{node}_{stop}"], units(node) * cu)
    for node in NODES:
        out[f"{node}_leak_pa"] = worst(out[f"{node}_{s}_pa"] for s in STOPS)
    out["n_leak_pa"] = worst(out[f"n{k}_leak_pa"] for k in (1, 2, 3))
    for stop in STOPS:
        v = rec[f"na_{stop}"]
        out[f"na_{stop}_mv"] = float(np.diff(waves.sample_at(t, v, [RELEASE, END]))[0]) * 1e3
        out[f"vin_{stop}_end_v"] = float(rec[f"vin_{stop}"][-1])
    out["cu_ff"] = cu * 1e15
    return out


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    names = [f"{n}_{s}" for s in STOPS for n in NODES] + [f"vin_{s}" for s in STOPS] + ["cu"]
    rec = waves.read_wrdata(run / "leak_rec.txt", names)
    for name, value in figures(rec).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
