"""Post script of the frequency-response decks (curves/curve_f<F>.sp): the sine of node 3's frame
means against the model's for the same stimulus.

    python3 -m leifilt.measure.curve_post FREQ_HZ FRAMES

Reads curve_rec.txt in $SIGNOFF_DIR, VDD from $SIGNOFF_VDD.  Prints the measured response (gain in
dB and phase in degrees of the frame means' sine over VDD x the duty's), the ideal ladder's for the
same duty sequence from the same preset (model_*), and the linearised model G(f) (lin_*).
"""

import os
import pathlib
import sys

from leifilt.design import freqresp
from leifilt.design import ladder
from leifilt.gen import curves as gen_curves
from leifilt.measure import waves


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    freq, frames = float(sys.argv[1]), int(sys.argv[2])
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rec = waves.read_wrdata(run / "curve_rec.txt", ["v(n3)", "t0v"])
    t = (rec["time"] - waves.deck_t0(rec)) / ladder.T_CLK
    means = [waves.frame_mean(t, rec["v(n3)"], k * ladder.FRAME) for k in range(frames)]
    lad = ladder.design()
    duties = freqresp.modulated_duties(gen_curves.D0, gen_curves.AMP, freq, frames)
    model = freqresp.model_frame_means(lad, duties, vdd, vdd * freqresp.orbit_state(lad, duties))
    u = freqresp.input_phasor(gen_curves.AMP, vdd)
    meas, mod = freqresp.fit_sine(means, freq) / u, freqresp.fit_sine(model, freq) / u
    lin = freqresp.frame_gain(lad, [freq], gen_curves.D0)[0]
    for name, z in (("meas", meas), ("model", mod), ("lin", lin)):
        print(f"{name}_gain_db = {freqresp.gain_db(z):.4f}")
        print(f"{name}_phase_deg = {freqresp.phase_deg(z):.3f}")
    print("frame_means_mv = " + " ".join(f"{1e3 * m:.4f}" for m in means))


if __name__ == "__main__":
    main()
