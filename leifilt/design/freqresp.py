"""Frequency response of leifilt to a sine-modulated PWM duty: the model's curve and its measurement.

The phase detector's PWM carries its signal as the duty of each 8 kHz frame.  A duty that moves as
d_n = d0 + a sin(2 pi f n Tf) (frame n, Tf = 32 T) drives the ladder, and the output's frame means
follow as a sine of the same frequency.  The ladder is linear and the frame map Phi does not depend
on the duty, so for a small modulation the frame means obey

    x_{n+1} = Phi x_n + b delta_n,      y_n = g . x_n + e delta_n,

with b = d(beta)/d(duty), g the mean gain and e the duty's own share of its frame's mean (all per
volt of VDD).  G(z) = g (zI - Phi)^-1 b + e at z = exp(j 2 pi f Tf) is the model's response to the
stimulus the transistor runs get, beside the clock-rate H(z) of leifilt/design/ladder.py.

- frame_gain:         G at given frequencies (complex, output frame mean per VDD x duty).
- modulated_duties:   the duty of each frame of a sine-modulated PWM.
- orbit_state:        the state at the first frame of the periodic orbit of a repeating duty sequence.
- frame_mean_v3:      the mean of V3 over a frame (any PWM edge position).
- model_frame_means:  the ideal ladder's frame means of V3 from a state for a duty sequence.
- fit_sine:           least-squares sine (with offset and drift) of a frame-mean sequence at a known
                      frequency: its phasor.
"""

from __future__ import annotations

import math

import numpy as np

from leifilt.design import ladder

FRAME_S = ladder.FRAME * ladder.T_CLK          # one PWM frame, 125 us


def frame_mean_v3(lad, pwm, x0):
    """Mean of V3 over one frame from the boundary state x0, by the period maps.  V3 changes only
    where phi2 begins (Cs3 dumps into node 3), so over [n + 0.5, n + 1.5) it holds the boundary
    state after period n.  (ladder.waveform, which ladder.frame_mean_v3 uses, applies the part of a
    sub-step before a PWM edge inside it twice, so it is not used for off-grid edges here.)"""
    x = np.asarray(x0, float)
    if x.shape != (4,) or not np.all(np.isfinite(x)):
        raise ValueError("frame_mean_v3 takes a finite 4-vector")
    frame = int(round(pwm.frame))
    total = 0.5 * x[3]
    for n in range(frame):
        phi, beta = ladder._boundary(ladder.period_map(lad, pwm, n))
        x = phi @ x + beta
        total += x[3] if n < frame - 1 else 0.5 * x[3]
    return float(total / frame)


def _linear(lad, d0, step=1e-3):
    phi, bp = ladder.frame_affine(lad, ladder.Pwm(d0 + step, 1.0))
    _, bm = ladder.frame_affine(lad, ladder.Pwm(d0 - step, 1.0))
    zero = np.zeros(4)
    ep = frame_mean_v3(lad, ladder.Pwm(d0 + step, 1.0), zero)
    em = frame_mean_v3(lad, ladder.Pwm(d0 - step, 1.0), zero)
    return phi, (bp - bm) / (2 * step), ladder.mean_gain(lad), (ep - em) / (2 * step)


def frame_gain(lad, freqs, d0=0.3125):
    """G(f): the output frame mean's phasor over the input's (VDD x duty), PWM rising at each frame's
    first CK edge, linearised at duty d0.  Fails for a frequency outside (0, 4 kHz)."""
    freqs = np.atleast_1d(np.asarray(freqs, float))
    if freqs.size == 0 or not np.all((freqs > 0) & (freqs < 0.5 / FRAME_S)) or not 0 < d0 < 1:
        raise ValueError("frequencies lie between 0 and half the frame rate; d0 in (0, 1)")
    phi, b, g, e = _linear(lad, d0)
    out = []
    for f in freqs:
        z = np.exp(2j * np.pi * f * FRAME_S)
        out.append(g @ np.linalg.solve(z * np.eye(4) - phi, b) + e)
    return np.array(out)


def modulated_duties(d0, amp, freq, frames):
    """Duty of frames 0 .. frames-1: d0 + amp sin(2 pi freq n Tf); every duty within 0..1."""
    if not (frames > 0 and freq > 0 and amp >= 0):
        raise ValueError("frames, frequency positive, amplitude not negative")
    n = np.arange(int(frames))
    d = d0 + amp * np.sin(2 * np.pi * freq * n * FRAME_S)
    if np.any(d <= 0) or np.any(d >= 1):
        raise ValueError("a duty leaves 0..1")
    return d


def orbit_state(lad, duties, vdd=1.0):
    """State x (VA, V1, V2, V3) at the first CK edge of frame 0 of the periodic orbit that the duty
    sequence, repeated, settles to (per volt when vdd = 1)."""
    duties = np.asarray(duties, float)
    if duties.ndim != 1 or duties.size == 0:
        raise ValueError("orbit_state takes a non-empty sequence of duties")
    m, c = np.eye(4), np.zeros(4)
    for d in duties:
        phi, beta = ladder.frame_affine(lad, ladder.Pwm(float(d), vdd))
        m, c = phi @ m, phi @ c + beta
    return np.linalg.solve(np.eye(4) - m, c)


def model_frame_means(lad, duties, vdd, x0):
    """Frame means of V3 for the duty sequence from state x0 at frame 0's first CK edge."""
    x = np.asarray(x0, float)
    out = []
    for d in duties:
        pwm = ladder.Pwm(float(d), vdd)
        out.append(frame_mean_v3(lad, pwm, x))
        phi, beta = ladder.frame_affine(lad, pwm)
        x = phi @ x + beta
    return np.array(out)


def fit_sine(y, freq, drift=True):
    """Phasor Y of y_n = c + Re(Y exp(j 2 pi freq n Tf)) (+ k n with drift), least squares over
    frames n = 0 .. len(y)-1.  Needs two more frames than unknowns and at least one whole period."""
    y = np.asarray(y, float)
    if y.ndim != 1 or not np.all(np.isfinite(y)):
        raise ValueError("fit_sine takes a finite 1-d sequence")
    if not 0 < freq < 0.5 / FRAME_S:
        raise ValueError("the frequency lies between 0 and half the frame rate")
    n = np.arange(y.size)
    cols = [np.ones(y.size), np.cos(2 * np.pi * freq * n * FRAME_S), np.sin(2 * np.pi * freq * n * FRAME_S)]
    if drift:
        cols.append(n - n.mean())
    if y.size < len(cols) + 2 or y.size * freq * FRAME_S < 1 - 1e-9:
        raise ValueError("too few frames for the fit (at least one whole period)")
    coef, *_ = np.linalg.lstsq(np.array(cols).T, y, rcond=None)
    return complex(coef[1], -coef[2])


def input_phasor(amp, vdd):
    """Phasor of VDD x duty for the modulation amp sin(...): -j amp VDD."""
    return -1j * amp * vdd


def gain_db(z):
    return 20 * math.log10(abs(z))


def phase_deg(z):
    return math.degrees(math.atan2(z.imag, z.real))
