"""Post script of the tau1 bench: the first-section time constant against its design value.

Reads tau1_rec.txt that benches/tau1.sp wrote in $SIGNOFF_DIR; VDD from $SIGNOFF_VDD.  The phases
are checked for overlap from the end of the power-up on (a record with overlapping phases fails),
node 1 is sampled just before each CK rising edge, and tau1 is fitted with the exact ladder
equations (leifilt/measure/waves.py, fit_tau1: Cs1 is the one free parameter) on the ladder with this
corner's R_aa C.  The bench measures a copy of R_aa and one Cu unit beside the core (R = 1 V / I,
C = I / ramp slope), and R_aa is scaled by (R / R_design)(C / Cu_design), which moves every R_aa C
product as the corner does (second review, case 1); holding R_aa C at its design value read the
corners' 20 % move of R_aa C_aa as a 5 % error of tau1.  tau1 includes R_aa C1.
err_pct = 100 (tau1 / design tau1 - 1), against the design ladder's tau1.
"""

import os
import pathlib

import numpy as np

from leifilt import constants
from leifilt.design import ladder
from leifilt.measure import waves

# end of the bench's power-up (benches/presets.inc): supplies ramp to 0.2 us, presets fade by 1 us;
# the phases are checked from here on (during the ramp their gates are below VDD / 2 by design)
POWERUP_END = 1e-6
PERIODS = 64
EARLY = 0.02
R_WINDOW = (100e-6, 250e-6)     # the resistor copy's current is averaged here (1 V from 0.2 us)
C_WINDOW = (50e-6, 240e-6)      # the unit's current while its ramp runs (10 us .. 250 us)
C_SLOPE = 3.0 / 240e-6          # V/s of that ramp


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rec = waves.read_wrdata(run / "tau1_rec.txt", ["v(n1)", "v(p1)", "v(p2)", "v(p1b)", "v(p2b)", "i(vrm)", "i(vcm)", "t0v"])
    t = (rec["time"] - waves.deck_t0(rec)) / ladder.T_CLK
    v1 = waves.sample_at(t, rec["v(n1)"], np.arange(PERIODS + 1) - EARLY)
    r_aa = 1.0 / -waves.window_mean(rec["time"], rec["i(vrm)"], *R_WINDOW)
    cu = -waves.window_mean(rec["time"], rec["i(vcm)"], *C_WINDOW) / C_SLOPE
    rc_scale = (r_aa / constants.RAA) * (cu / constants.CU)
    if not 0.5 < rc_scale < 2.0:
        raise SystemExit(f"tau1: the corner's R_aa ({r_aa:.4g} ohm) or Cu ({cu:.4g} F) is not plausible")
    lad = ladder.design(raa=constants.RAA * rc_scale)
    design_lad = ladder.design()
    up = rec["time"] >= POWERUP_END
    phases = (t[up], rec["v(p1)"][up], rec["v(p2)"][up], vdd, rec["v(p1b)"][up], rec["v(p2b)"][up])
    tau1 = waves.fit_tau1(v1, vdd, lad, phases=phases)
    design = ladder.tau1_periods(design_lad)
    print(f"raa_kohm = {r_aa / 1e3:.3f}")
    print(f"cu_pf = {cu * 1e12:.4f}")
    print(f"raa_c_scale = {rc_scale:.4f}")
    print(f"tau1_periods = {tau1:.4f}")
    print(f"tau1_design_periods = {design:.4f}")
    print(f"err_pct = {100 * (tau1 / design - 1):.4f}")


if __name__ == "__main__":
    main()
