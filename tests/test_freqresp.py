"""Tests of leifilt/design/freqresp.py: the sine fit on known signals, the model's frame gain, the orbit."""

import math

import numpy as np
import pytest

from leifilt.design import freqresp
from leifilt.design import ladder
from leifilt.gen import curves as gen_curves


def test_fit_sine_known_phasor_and_drift():
    f = 1000.0
    n = np.arange(16)
    w = 2 * math.pi * f * freqresp.FRAME_S
    for amp, ph in ((0.02, 30.0), (0.01, -120.0)):
        y = 1.0 + amp * np.cos(w * n + math.radians(ph)) + 1e-4 * n          # with a drift
        z = freqresp.fit_sine(y, f)
        assert abs(z) == pytest.approx(amp, rel=1e-9) and freqresp.phase_deg(z) == pytest.approx(ph, abs=1e-6)
    # a sine of the modulation's own form: phasor -j a
    z = freqresp.fit_sine(0.5 * np.sin(w * n), f)
    assert z == pytest.approx(-0.5j)
    with pytest.raises(ValueError):
        freqresp.fit_sine(np.ones(3), f)                                      # too short
    with pytest.raises(ValueError):
        freqresp.fit_sine([1.0, float("nan")] * 8, f)


def test_frame_gain_low_and_high():
    lad = ladder.design()
    g = freqresp.frame_gain(lad, [1.0, 100.0, 2000.0])
    assert abs(g[0]) == pytest.approx(1.0, abs=0.01)                        # unity at DC, near enough
    assert 0.65 < abs(g[1]) < 0.75                                          # about -3 dB at the corner
    assert abs(g[2]) < 0.02 and freqresp.gain_db(g[2]) < -30
    assert -70 < freqresp.phase_deg(g[1]) < -45                             # lags, not leads
    with pytest.raises(ValueError):
        freqresp.frame_gain(lad, [5000.0])


def test_orbit_is_periodic_and_model_matches_linear_gain():
    lad = ladder.design()
    f, frames = 1000.0, 8
    duties = freqresp.modulated_duties(0.3125, 0.02, f, frames)
    x0 = freqresp.orbit_state(lad, duties, 3.3)
    x = x0
    for d in duties:
        phi, beta = ladder.frame_affine(lad, ladder.Pwm(float(d), 3.3))
        x = phi @ x + beta
    assert np.allclose(x, x0, atol=1e-9)
    means = freqresp.model_frame_means(lad, duties, 3.3, x0)
    z = freqresp.fit_sine(means, f) / freqresp.input_phasor(0.02, 3.3)
    lin = freqresp.frame_gain(lad, [f])[0]
    assert abs(z) == pytest.approx(abs(lin), rel=0.01)
    assert freqresp.phase_deg(z) == pytest.approx(freqresp.phase_deg(lin), abs=1.0)
    with pytest.raises(ValueError):
        freqresp.modulated_duties(0.3125, 0.4, f, frames)                    # duty leaves 0..1


def test_frame_mean_off_grid_edge():
    lad = ladder.design()
    # at the periodic state the frame mean of V3 is duty x VDD, the PWM edge on or off the grid
    for duty, rise in ((0.125, 0.25), (0.5, 0.25), (0.25, 0.0)):
        pwm = ladder.Pwm(duty, 3.3, rise=rise)
        x = ladder.periodic_state(lad, pwm)
        assert freqresp.frame_mean_v3(lad, pwm, x) == pytest.approx(duty * 3.3, abs=1e-9)
    # on the grid it is the ladder's own frame mean, from any state
    pwm = ladder.Pwm(0.25, 3.3)
    x = 1.02 * ladder.periodic_state(lad, pwm)
    assert freqresp.frame_mean_v3(lad, pwm, x) == pytest.approx(ladder.frame_mean_v3(lad, pwm, x), abs=1e-12)
    with pytest.raises(ValueError):
        freqresp.frame_mean_v3(lad, pwm, [1.0, 2.0])


def test_committed_decks_are_generated():
    for freq, frames in gen_curves.POINTS.items():
        assert (gen_curves.OUT / f"curve_f{freq}.sp").read_text() == gen_curves.deck(freq, frames)
