"""Post script of the core_tau1 bench: the drawn core's first-section time constant.

Reads core_tau1_rec.txt that benches/core_tau1.sp wrote in $SIGNOFF_DIR; VDD from $SIGNOFF_VDD.
The same fit as the tau1 bench's (leifilt/measure/waves.py, fit_tau1, on the design ladder with this
corner's R_aa C product from the copies beside the core), with the input's 1 kohm source counted
in R_aa.  err_pct = 100 (tau1 / design tau1 - 1), the design value from leifilt/design/ladder.py.
"""

import os
import pathlib

import numpy as np

from leifilt import constants
from leifilt.design import ladder
from leifilt.measure import waves

R_SRC = 1e3                     # the bench's input source impedance, in series with R_aa
POWERUP_END = 1e-6              # supplies ramp to 0.2 us, presets fade by 1 us
PERIODS = 64
EARLY = 0.02                    # sample 2 % of a period before each boundary (end of phi2)
R_WINDOW = (100e-6, 250e-6)
C_WINDOW = (50e-6, 240e-6)
C_SLOPE = 3.0 / 240e-6
COLUMNS = ["v(n1)", "v(p1)", "v(p2)", "v(p1b)", "v(p2b)", "i(vrm)", "i(vcm)", "t0v"]


def tau1_figures(rec, vdd):
    """{name: value} from a record of the bench (read_wrdata columns)."""
    t = (rec["time"] - waves.deck_t0(rec)) / ladder.T_CLK
    v1 = waves.sample_at(t, rec["v(n1)"], np.arange(PERIODS + 1) - EARLY)
    r_aa = 1.0 / -waves.window_mean(rec["time"], rec["i(vrm)"], *R_WINDOW)
    cu = -waves.window_mean(rec["time"], rec["i(vcm)"], *C_WINDOW) / C_SLOPE
    rc_scale = ((r_aa + R_SRC) / constants.RAA) * (cu / constants.CU)
    if not 0.5 < rc_scale < 2.0:
        raise ValueError(f"core_tau1: the corner's R_aa ({r_aa:.4g} ohm) or Cu ({cu:.4g} F) is not plausible")
    up = rec["time"] >= POWERUP_END
    phases = (t[up], rec["v(p1)"][up], rec["v(p2)"][up], vdd, rec["v(p1b)"][up], rec["v(p2b)"][up])
    tau1 = waves.fit_tau1(v1, vdd, ladder.design(raa=constants.RAA * rc_scale), phases=phases)
    design = ladder.tau1_periods(ladder.design())
    return {"raa_kohm": r_aa / 1e3, "cu_pf": cu * 1e12, "raa_c_scale": rc_scale,
            "tau1_periods": tau1, "tau1_design_periods": design, "err_pct": 100 * (tau1 / design - 1)}


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rec = waves.read_wrdata(run / "core_tau1_rec.txt", COLUMNS)
    for name, value in tau1_figures(rec, vdd).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
