"""Post script of the dcerr and dcoff benches: settled DC errors, ripple, and the off-grid error.

    python3 -m leifilt.measure.dcerr_post dcerr|dcoff

Reads dcerr_rec.txt (channels 1-3: 12.5, 25, 50 %) or dcoff_rec.txt (channel 4: 40 % off the
clock grid) that benches/dcerr.sp or benches/dcoff.sp wrote in $SIGNOFF_DIR, with the deck's t0
beside it; VDD from $SIGNOFF_VDD.  For each channel, the boundary states (VA, V1, V2, V3 just before the CK rising
edges 12 and 44 periods after t0) and VOUT's mean over that 32-period window give the settled DC
error through the frame map (leifilt/measure/waves.py, settled_error; the frame map of 32 periods is the
same from any clock of the frame).  The 50 % channel's ripple is the peak-to-peak of VOUT's
periodic part over the window (design review DR4).
"""

import os
import pathlib
import sys

import numpy as np

from leifilt.design import ladder
from leifilt.measure import waves

START = 12                  # periods from t0 to the window whose drift is converted (fast modes gone)
EARLY = 0.02                # sample the state this many periods before the CK edge (end of phi2)
BENCHES = {"dcerr": [("err_12p5_mv", 1, 0.125), ("err_25_mv", 2, 0.25), ("err_50_mv", 3, 0.5)],
           "dcoff": [("err_offgrid_mv", 4, 0.4)]}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit("usage: dcerr_post.py dcerr|dcoff")
    bench = sys.argv[1]
    cases = BENCHES[bench]
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    lad = ladder.design()
    names = []
    for _, i, _ in cases:
        names += [f"v(vout{i})", f"v(x{i}.xch.xcore.na)", f"v(x{i}.xch.n1)", f"v(x{i}.xch.n2)", f"v(x{i}.xch.n3)"]
    rec = waves.read_wrdata(run / f"{bench}_rec.txt", names + ["t0v"])
    t = (rec["time"] - waves.deck_t0(rec)) / ladder.T_CLK
    f = ladder.FRAME
    for figure, i, duty in cases:
        nodes = [f"v(x{i}.xch.xcore.na)", f"v(x{i}.xch.n1)", f"v(x{i}.xch.n2)", f"v(x{i}.xch.n3)"]
        x_k = np.array([waves.sample_at(t, rec[n], [START - EARLY])[0] for n in nodes])
        x_n = np.array([waves.sample_at(t, rec[n], [START + f - EARLY])[0] for n in nodes])
        vout = rec[f"v(vout{i})"]
        mean_k = waves.frame_mean(t, vout, START)
        err, x_ss = waves.settled_error(lad, x_k, x_n, mean_k, duty * vdd)
        print(f"{figure.replace('_mv', '')}_raw_mv = {1e3 * (mean_k - duty * vdd):.4f}")
        print(f"{figure.replace('_mv', '')}_drift_mv = {1e3 * (x_n[3] - x_k[3]):.4f}")
        print(f"{figure} = {1e3 * err:.4f}")
        if duty == 0.5:
            ripple = waves.periodic_ripple(lad, t, vout, x_k, x_ss, START)
            print(f"ripple_raw_mv = {1e3 * np.ptp(vout[(t >= START) & (t < START + f)]):.4f}")
            print(f"ripple_mv = {1e3 * ripple:.4f}")


if __name__ == "__main__":
    main()
