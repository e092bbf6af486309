"""Post of the clkgen bench (benches/clkgen.sp): the non-overlap gaps of the drawn lf_clkgen's two
phases, valid only on a whole, clean clock.

Reads clkgen_rec.txt in $SIGNOFF_DIR and VDD from $SIGNOFF_VDD.  RUNH is up over CK rising edges
0-2 and 6-8 (first edge at T/2), so each phase net must show 6 whole pulses; a missing phase, a
runt or a pulse that starts while RUNH is low fails the run (exit 1), and no gap is printed
(leifilt/measure/waves.py, clock_gaps).
"""

import os
import pathlib
import sys

from leifilt.constants import T_CLK
from leifilt.measure import waves

NETS = ("p1", "p1b", "p2", "p2b")
PULSES = 6
MIN_WIDTH = 0.4 * T_CLK / 2
TZ = T_CLK / 2
RUNNING = (TZ, TZ + 3 * T_CLK)


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        rec = waves.read_wrdata(run / "clkgen_rec.txt", [f"v({n})" for n in NETS] + ["v(runh)", "i_cg"])
        g = waves.clock_gaps(rec["time"], {n: rec[f"v({n})"] for n in NETS}, rec["v(runh)"], vdd, PULSES, MIN_WIDTH)
    except ValueError as exc:
        print(f"clkgen: {exc}", file=sys.stderr)
        return 1
    for name in ("gap", "gap_12", "gap_21", "gap_n", "gap_p", "gap_x"):
        print(f"{name}_ns = {g[name] * 1e9:.4f}")
    print(f"i_clkgen_ua = {waves.window_mean(rec['time'], rec['i_cg'], *RUNNING) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
