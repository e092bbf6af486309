"""Post script of the sleep bench: hold step, wake settling, release and ready times.

Reads sleep_rec.txt that benches/sleep.sp wrote in $SIGNOFF_DIR; VDD from $SIGNOFF_VDD, VDDL from
$SIGNOFF_VDDL.  Times of the bench in clock periods from t0 = 1 us + T (see the deck).
  step_mv       VOUT just before the first phi1 after wake (544.95 T; the ladder is still frozen)
                less VOUT after the ladder froze before sleep (33.9 T; the buffer still on).
  settle_us     from SLEEP falling (543.5 T) until VOUT stays within 1 mV of its settled value, the
                mean over the 8 periods from 553 T (8 clocks after the first phi1) to 561 T.
  release_us    RUN rising (VDDL/2) after SLEEP falling; ready_us: READY rising likewise.
  bias_ready_us VDD - VBP within 2 % of its settled value; buffer_ready_us: VOUT - N3 back within
                1 mV of its value before sleep.  Both from SLEEP falling.
Also: held_n3_mv, the drift of the held node N3 over the sleep; en_asleep_max_v, the highest EN
while CLK is stopped (second review, case 3: CLK stops after READY falls, so EN must be low), and
idd_sleep_ua, the mean current of VDD and VDDL together over that time.
"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "design"))
import ladder  # noqa: E402
import measure  # noqa: E402

T = ladder.T_CLK
T0 = 1e-6 + T
WAKE = 543.5
FROZEN = 33.9
BEFORE_PHI1 = 544.95
SETTLED = (553.0, 561.0)
# asleep with CLK stopped: from 1 period after CLK stops (34.75 T) to 1 period before it runs again
ASLEEP = (35.75, 540.75)


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    names = ["v(vout)", "v(xdut.xana.xch.n3)", "v(xdut.run)", "v(ready)", "v(xdut.en)", "v(xdut.xana.xch.vbp)",
             "i(vdd)", "i(vddl)"]
    rec = measure.read_wrdata(run / "sleep_rec.txt", names)
    t = (rec["time"] - T0) / T
    vout, n3 = rec["v(vout)"], rec["v(xdut.xana.xch.n3)"]
    v_before, v_after = measure.sample_at(t, vout, [FROZEN, BEFORE_PHI1])
    n3_before, n3_after = measure.sample_at(t, n3, [FROZEN, BEFORE_PHI1])
    inside = (t >= SETTLED[0]) & (t <= SETTLED[1])
    settled = float(np.mean(vout[inside]))
    settle = measure.settle_time(t, vout, WAKE, settled, 1e-3) * T
    release = (measure.rising_crossing(t, rec["v(xdut.run)"], vddl / 2, WAKE) - WAKE) * T
    ready = (measure.rising_crossing(t, rec["v(ready)"], vddl / 2, WAKE) - WAKE) * T
    vbp_gap = vdd - rec["v(xdut.xana.xch.vbp)"]
    vbp_final = float(np.mean(vbp_gap[inside]))
    bias_ready = measure.settle_time(t, vbp_gap, WAKE, vbp_final, 0.02 * vbp_final) * T
    offset_before = v_before - n3_before
    buffer_ready = measure.settle_time(t, vout - n3, WAKE, offset_before, 1e-3) * T
    asleep = (t >= ASLEEP[0]) & (t <= ASLEEP[1])
    en_max = float(np.max(rec["v(xdut.en)"][asleep]))
    idd_sleep = -measure.window_mean(t, rec["i(vdd)"] + rec["i(vddl)"], *ASLEEP)
    print(f"held_n3_mv = {1e3 * (n3_after - n3_before):.4f}")
    print(f"step_mv = {1e3 * (v_after - v_before):.4f}")
    print(f"settle_us = {1e6 * settle:.4f}")
    print(f"release_us = {1e6 * max(release, ready):.4f}")
    print(f"run_up_us = {1e6 * release:.4f}")
    print(f"ready_us = {1e6 * ready:.4f}")
    print(f"bias_ready_us = {1e6 * bias_ready:.4f}")
    print(f"buffer_ready_us = {1e6 * buffer_ready:.4f}")
    print(f"en_asleep_max_v = {en_max:.4f}")
    print(f"idd_sleep_ua = {1e6 * idd_sleep:.5f}")


if __name__ == "__main__":
    main()
