"""Post script of the func bench: the output step over the ideal ladder's (row func_tt / func).

Reads func_rec.txt (VOUT, N3) that benches/func.sp wrote in $SIGNOFF_DIR; VDD from $SIGNOFF_VDD.
Frame 0 (25 %) starts at the first CK rising edge t0; frames 1..8 run at 50 %; the deck
writes t0 beside its record.  Prints step_ratio = (mean VOUT over frame 8 - over frame 0) / the same for the ideal ladder.
"""

import os
import pathlib

from leifilt.design import ladder
from leifilt.measure import waves

FRAMES = 8


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rec = waves.read_wrdata(run / "func_rec.txt", ["v(vout)", "t0v"])
    t = (rec["time"] - waves.deck_t0(rec)) / ladder.T_CLK
    v = rec["v(vout)"]
    before = waves.frame_mean(t, v, 0.0)
    after = waves.frame_mean(t, v, FRAMES * ladder.FRAME)
    ideal_before, ideal_after = waves.ideal_step_means(ladder.design(), 0.25, 0.5, vdd, FRAMES)
    print(f"vout_25_mean_v = {before:.6f}")
    print(f"vout_50_f{FRAMES}_mean_v = {after:.6f}")
    print(f"ideal_step_v = {ideal_after - ideal_before:.6f}")
    print(f"step_ratio = {waves.step_ratio(before, after, ideal_before, ideal_after):.5f}")


if __name__ == "__main__":
    main()
