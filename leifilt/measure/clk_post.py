"""Post script of the clk bench: the non-overlap gap, valid only on a whole, clean clock.

Reads clk_rec.txt that benches/clk.sp wrote in $SIGNOFF_DIR; VDD from $SIGNOFF_VDD.  RUN is up
over CLK rising edges 0-2 and 6-8 (9.5 periods from the first edge at T/2), so each of the four
phase nets must show 6 whole pulses; leifilt/measure/waves.py (clock_gaps) fails the run on a missing
phase, a runt or a pulse while RUN is low (design review R2).
"""

import os
import pathlib

from leifilt.design import ladder
from leifilt.measure import waves

T = ladder.T_CLK
TZ = T / 2
PULSES = 6
RUNNING = (TZ, TZ + 3 * T)          # RUN up: three whole periods
ASLEEP = (TZ + 3 * T + 0.1e-6, TZ + 6 * T)


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rec = waves.read_wrdata(run / "clk_rec.txt", ["v(p1)", "v(p1b)", "v(p2)", "v(p2b)", "v(runh)", "i_cg", "i_ls"])
    t = rec["time"]
    nets = {n: rec[f"v({n})"] for n in ("p1", "p1b", "p2", "p2b")}
    gaps = waves.clock_gaps(t, nets, rec["v(runh)"], vdd, PULSES, 0.4 * T / 2)
    for name in ("gap", "gap_12", "gap_21", "gap_n", "gap_p", "gap_x"):
        print(f"{name}_ns = {gaps[name] * 1e9:.4f}")
    print(f"i_clkgen_ua = {waves.window_mean(t, rec['i_cg'], *RUNNING) * 1e6:.4f}")
    print(f"i_ls_ua = {waves.window_mean(t, rec['i_ls'], *RUNNING) * 1e6:.4f}")
    print(f"i_clkgen_sleep_ua = {waves.window_mean(t, rec['i_cg'], *ASLEEP) * 1e6:.4f}")


if __name__ == "__main__":
    main()
