"""The leifilt ladder by its exact charge-conservation equations.

The ladder is an anti-alias RC (R_aa into C_aa at node NA) followed by three parallel
switched-capacitor resistors Cs_k between node k-1 and node k (node 0 is NA), each node k held by
an integrating capacitor C_k (the plan, section "Ladder").  One clock period T:

    phi1 (CK high, first half):  Cs1 joins NA and shares with C_aa, then NA and Cs1 follow VIN
                                 through R_aa; Cs2 joins node 1, Cs3 joins node 2 (charge sharing).
    phi2 (CK low, second half):  Cs_k joins node k and shares with C_k; NA alone follows VIN
                                 through R_aa with C_aa.

The state is s = (VA, V1, V2, V3, q1, q2, q3): the node voltages and the voltage on each switched
unit.  Every step is affine in s, so a step is an 8 x 8 matrix acting on (s, 1).  At the end of phi2
each q_k equals V_k, so the state at a clock boundary is x = (VA, V1, V2, V3).

Everything here is the ideal circuit: capacitors are what the caller gives (Cs_eff and C_eff when
parasitics are counted), switches are ideal, the input is 0 or VDD.
"""

from __future__ import annotations

import dataclasses
import math

import numpy as np

from leifilt import constants

T_CLK = constants.T_CLK    # clock period, s
FRAME = constants.FRAME    # clock periods in one PWM frame
NS = 7                     # state size
X = [0, 1, 2, 3]           # indices of the boundary state x in s


@dataclasses.dataclass(frozen=True)
class Ladder:
    """Capacitors in F, R_aa in ohm (0: no anti-alias RC, NA is VIN itself), times in s."""

    cs: tuple
    c: tuple
    caa: float = 0.0
    raa: float = 0.0
    period: float = T_CLK

    def __post_init__(self):
        if len(self.cs) != 3 or len(self.c) != 3:
            raise ValueError("the ladder has three sections: give three Cs and three C")
        if min(*self.cs, *self.c) <= 0 or self.raa < 0 or self.period <= 0 or (self.raa > 0) != (self.caa > 0):
            raise ValueError("capacitors and the period must be positive; R_aa and C_aa come together")

    @property
    def tau_aa(self):
        return self.raa * self.caa


# ---- AFFINE STEPS ON (s, 1)

def _eye():
    return np.eye(NS + 1)


def _share(m, node, unit, c_node, c_unit):
    """Charge sharing between a node of capacitance c_node and a switched unit."""
    step = _eye()
    total = c_node + c_unit
    for row in (node, unit):
        step[row, :] = 0
        step[row, node] = c_node / total
        step[row, unit] = c_unit / total
    return step @ m


def _share_na(lad, m):
    """Cs1 joins NA. Without the RC, NA is the source itself and Cs1 just takes its voltage."""
    if lad.raa == 0:
        step = _eye()
        step[4, :] = 0
        step[4, 0] = 1
        return step @ m
    return _share(m, 0, 4, lad.caa, lad.cs[0])


def _follow(lad, m, dt, vin, phase1):
    """NA (with Cs1 during phi1) follows the input through R_aa for dt seconds."""
    step = _eye()
    if lad.raa == 0:
        step[0, :] = 0
        step[0, NS] = vin
        if phase1:
            step[4, :] = 0
            step[4, NS] = vin
    else:
        tau = lad.raa * (lad.caa + (lad.cs[0] if phase1 else 0))
        e = math.exp(-dt / tau)
        step[0, 0] = e
        step[0, NS] = (1 - e) * vin
        if phase1:  # Cs1 is tied to NA
            step[4, :] = step[0, :]
    return step @ m


def _phi1_start(lad, m):
    m = _share_na(lad, m)
    m = _share(m, 1, 5, lad.c[0], lad.cs[1])
    return _share(m, 2, 6, lad.c[1], lad.cs[2])


def _phi2_start(lad, m):
    for k in range(3):
        m = _share(m, 1 + k, 4 + k, lad.c[k], lad.cs[k])
    return m


# ---- INPUTS

@dataclasses.dataclass(frozen=True)
class Pwm:
    """A PWM input: high from `rise` for `duty` of each frame, level `vdd`; times in clock periods.

    The frame is FRAME periods long; rise may be anywhere (an edge off the clock grid)."""

    duty: float
    vdd: float
    rise: float = 0.0
    frame: float = FRAME

    def __post_init__(self):
        if not 0 <= self.duty <= 1 or self.frame <= 0 or self.vdd < 0:
            raise ValueError("duty lies in 0..1, the frame and vdd are positive")

    def edges(self, start, stop):
        """[(time, level)] of every level change in [start, stop), in periods, and the level at start."""
        high = self.duty * self.frame
        changes = []
        first = math.floor((start - self.rise) / self.frame) - 1
        for n in range(first, first + int((stop - start) / self.frame) + 3):
            base = self.rise + n * self.frame
            changes += [(base, self.vdd), (base + high, 0.0)]
        changes.sort()
        level = 0.0
        for time, value in changes:
            if time <= start:
                level = value
        return [(t, v) for t, v in changes if start < t < stop], level


# ---- MAPS

def period_map(lad, pwm, n):
    """The affine map over clock period n (from the CK rising edge at n*T to the next)."""
    m = _eye()
    segments = [(n, "phi1"), (n + 0.5, "phi2"), (n + 1, None)]
    for (start, phase), (stop, _) in zip(segments, segments[1:]):
        m = (_phi1_start if phase == "phi1" else _phi2_start)(lad, m)
        changes, level = pwm.edges(start, stop)
        now = start
        for time, value in changes + [(stop, None)]:
            m = _follow(lad, m, (time - now) * lad.period, level, phase == "phi1")
            now, level = time, value if value is not None else level
    return m


def frame_map(lad, pwm, frames=1):
    """The affine map over whole frames, from the first CK rising edge of a frame."""
    m = _eye()
    for n in range(int(round(pwm.frame * frames))):
        m = period_map(lad, pwm, n) @ m
    return m


def embed(x):
    """s at a clock boundary from x: every switched unit holds its node's voltage (end of phi2)."""
    x = np.asarray(x, float)
    return np.array([x[0], x[1], x[2], x[3], x[1], x[2], x[3]])


def _boundary(m):
    """A map on s, restricted to x at clock boundaries: (Phi, beta) with x' = Phi x + beta."""
    e = np.zeros((NS, 4))
    for i in range(4):
        e[i, i] = 1
    for k in range(3):
        e[4 + k, 1 + k] = 1
    return m[np.ix_(X, range(NS))] @ e, m[X, NS]


def frame_phi(lad, pwm=None):
    """The frame map Phi of the boundary state (homogeneous part; it does not depend on the duty)."""
    return _boundary(frame_map(lad, pwm or Pwm(0.0, 0.0)))[0]


def frame_affine(lad, pwm):
    """(Phi, beta): the boundary state over one frame of pwm, x' = Phi x + beta."""
    return _boundary(frame_map(lad, pwm))


def periodic_state(lad, pwm):
    """The periodic steady state x at the first CK rising edge of a frame: the bench's preset."""
    phi, beta = _boundary(frame_map(lad, pwm))
    return np.linalg.solve(np.eye(4) - phi, beta)


def waveform(lad, pwm, x0, periods, steps=4):
    """Node voltages (VA, V1, V2, V3) from x0 at the first CK edge: times in periods and values.

    VA is sampled `steps` times a half period; V1..V3 are piecewise constant."""
    s = np.append(embed(x0), 1.0)
    times, values = [], []
    for n in range(int(periods)):
        for half in (0, 1):
            start = n + 0.5 * half
            s = (_phi1_start if half == 0 else _phi2_start)(lad, _eye()) @ s
            for j in range(steps):
                a, b = start + 0.5 * j / steps, start + 0.5 * (j + 1) / steps
                times.append(a)
                values.append(s[:4].copy())
                changes, level = pwm.edges(a, b)
                m, now = _eye(), a
                for time, value in changes + [(b, None)]:
                    m = _follow(lad, m, (time - now) * lad.period, level, half == 0)
                    now, level = time, value if value is not None else level
                s = m @ s
    times.append(float(periods))
    values.append(s[:4].copy())
    return np.array(times), np.array(values)


def frame_mean_v3(lad, pwm, x0):
    """Mean of V3 over one frame from x0 (V3 is piecewise constant between phi2 starts)."""
    t, v = waveform(lad, pwm, x0, pwm.frame, steps=1)
    return float(np.sum(np.diff(t) * v[:-1, 3]) / pwm.frame)


def mean_gain(lad, frame=FRAME):
    """g with (frame mean of V3) = g . x0 for the homogeneous ladder (no input)."""
    zero = Pwm(0.0, 0.0, frame=frame)
    return np.array([frame_mean_v3(lad, zero, np.eye(4)[i]) for i in range(4)])


def dc_error(lad, pwm):
    """The ideal ladder's settled frame-mean V3 against duty x VDD, in V."""
    return frame_mean_v3(lad, pwm, periodic_state(lad, pwm)) - pwm.duty * pwm.vdd


def ripple_pp(lad, pwm, steps=1):
    """Peak-to-peak of V3 over a frame at the periodic state, in V."""
    _, v = waveform(lad, pwm, periodic_state(lad, pwm), pwm.frame, steps=steps)
    return float(np.ptp(v[:, 3]))


# ---- TRANSFER FUNCTION AND CORNER

def clock_map(lad):
    """(M, w): the map of one period on x with the input held constant over that period."""
    m = period_map(lad, Pwm(1.0, 1.0, rise=-1, frame=1e9), 0)  # input 1 for the whole period
    phi, beta = _boundary(m)
    return phi, beta


def h_of_z(lad, z):
    """H(z) from VIN (held over each period) to V3 at the clock boundaries."""
    phi, w = clock_map(lad)
    z = np.atleast_1d(np.asarray(z, complex))
    return np.array([np.linalg.solve(one * np.eye(4) - phi, w)[3] for one in z])


def dc_gain(lad):
    return float(h_of_z(lad, 1.0)[0].real)


def corner_hz(lad, low=1.0, high=None):
    """The -3 dB frequency of |H(e^{j w T})|, by bisection on a falling response."""
    high = high or 0.25 / lad.period

    def gain(f):
        return abs(h_of_z(lad, np.exp(2j * np.pi * f * lad.period))[0])

    target = abs(h_of_z(lad, 1.0)[0]) / math.sqrt(2)      # normalised to the DC gain
    if not gain(low) > target > gain(high):
        raise ValueError("the response does not cross -3 dB between the bounds")
    for _ in range(80):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if gain(mid) > target else (low, mid)
    return math.sqrt(low * high)


def section_pole(c_int, c_s):
    """Pole (per period) of one SC section alone, from the same charge equations: a ladder whose
    other sections are decoupled is not needed; the clock map of a lone section is built directly."""
    lad = Ladder(cs=(c_s, c_s * 1e-9, c_s * 1e-9), c=(c_int, 1.0, 1.0))
    phi, _ = clock_map(lad)
    return float(phi[1, 1])


def eigen_frame(lad):
    """Eigenvalues of the frame map, largest first (the slow modes of the ladder)."""
    return sorted(np.abs(np.linalg.eigvals(frame_phi(lad))), reverse=True)


def tau_periods(pole):
    return -1.0 / math.log(pole)


def first_section(lad):
    """The first section alone behind the anti-alias node: R_aa, C_aa, Cs1 and C1, with sections 2
    and 3 cut off (their switched units made negligible)."""
    return dataclasses.replace(lad, cs=(lad.cs[0], 1e-30, 1e-30), c=(lad.c[0], 1.0, 1.0))


def tau1_periods(lad):
    """First-section time constant in clock periods: the slow mode of the first section behind the
    exact anti-alias node, from its frame map (design review R7): tau1 = -FRAME / ln(lambda_max) of
    the (VA, V1) block.  With R_aa = 0 it is the lone section's -1/ln(C1/(C1+Cs1))."""
    sub = frame_phi(first_section(lad))[:2, :2]
    lam = max(abs(np.linalg.eigvals(sub)))
    if not 0 < lam < 1:
        raise ValueError("the first section has no decaying slow mode")
    return -FRAME / math.log(lam)


# ---- DESIGN: THE RATIO ROUTINE

def design(cu=constants.CU, raa=constants.RAA, period=T_CLK):
    """The ladder as built, from the unit counts of leifilt/constants.py (Cu and R_aa may be a corner's)."""
    return Ladder(cs=tuple(n * cu for n in constants.CS_UNITS), c=tuple(n * cu for n in constants.C_UNITS),
                  caa=constants.CAA_UNITS * cu, raa=raa, period=period)


def design_units(target_hz=100.0, stagger=(1, 1, 1), cs_units=(1, 1, 1), cu=constants.CU, raa=0.0, caa=0.0):
    """Integer unit counts N*stagger_k of C_k whose corner is nearest target_hz (equal Cs units)."""
    best = None
    for n in range(10, 400):
        units = tuple(int(round(n * s)) for s in stagger)
        lad = Ladder(cs=tuple(u * cu for u in cs_units), c=tuple(u * cu for u in units), caa=caa, raa=raa)
        f = corner_hz(lad)
        if best is None or abs(f - target_hz) < abs(best[1] - target_hz):
            best = (units, f)
        if f < target_hz * 0.8:
            break
    return best


# ---- MEASUREMENT HELPERS USED BY THE BENCHES

def settled_state(phi, x_k, x_next):
    """Settled boundary state from two successive frame states: x_ss = x_k + (I-Phi)^-1 (x_next - x_k)."""
    phi = np.asarray(phi, float)
    x_k, x_next = np.asarray(x_k, float), np.asarray(x_next, float)
    if phi.shape != (4, 4) or x_k.shape != (4,) or x_next.shape != (4,) or not np.all(np.isfinite([*x_k, *x_next])):
        raise ValueError("settled_state takes a 4x4 frame map and two finite 4-vectors")
    return x_k + np.linalg.solve(np.eye(4) - phi, x_next - x_k)


def decaying_part(lad, e0, times, frame=FRAME):
    """V3 of the homogeneous ladder from the boundary deviation e0 at times (periods from the frame's
    first CK edge): the part of a record that the frame map predicts will die away."""
    t, v = waveform(lad, Pwm(0.0, 0.0, frame=frame), e0, int(math.ceil(max(times))) + 1, steps=8)
    index = np.searchsorted(t, np.asarray(times, float), side="right") - 1
    return v[np.clip(index, 0, len(t) - 1), 3]


def stop_window_deviation(lad, pwm, clocks=2, frames=20):
    """Worst frame-mean deviation of V3 (V) after a restart when the input stops `clocks` clock
    periods before the ladder does, at either level, against the same run with the input running
    (the ladder stopped and restarted at the same clock of the frame, its state frozen between).
    Worst over the clock of the frame where it stops and over both stuck levels, the frame means
    taken over `frames` frames after the restart from V3 at each CK rising edge."""
    if clocks < 0 or frames < 1:
        raise ValueError("clocks >= 0 and frames >= 1")
    frame = int(round(pwm.frame))
    start = np.append(embed(periodic_state(lad, pwm)), 1.0)
    stuck = {level: Pwm(1.0 if level else 0.0, pwm.vdd, frame=pwm.frame) for level in (0, 1)}
    worst = 0.0
    for stop in range(frame):
        ref = start.copy()
        for n in range(stop):
            ref = period_map(lad, pwm, n) @ ref
        for level in (0, 1):
            s = start.copy()
            for n in range(stop):
                s = period_map(lad, stuck[level] if n >= stop - clocks else pwm, n) @ s
            a, b = ref.copy(), s
            for _ in range(frames):
                diff = 0.0
                for n in range(stop, stop + frame):
                    m = period_map(lad, pwm, n % frame)
                    a, b = m @ a, m @ b
                    diff += b[3] - a[3]
                worst = max(worst, abs(diff / frame))
    return worst


def main():
    """Print the design figures for the chosen sizes (the model: ideal ladder)."""
    import argparse

    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.parse_args()
    lad = design()
    print(f"units C_k = {constants.C_UNITS}, Cs = {constants.CS_UNITS}, C_aa = {constants.CAA_UNITS} Cu, R_aa = {constants.RAA/1e3:.1f} kohm")
    print(f"corner_hz = {corner_hz(lad):.3f}")
    print(f"dc_gain = {dc_gain(lad):.6f}")
    print(f"tau1_periods = {tau1_periods(lad):.3f}")
    print(f"tau_aa_periods = {lad.tau_aa / lad.period:.3f}")
    print("frame_eigenvalues = " + " ".join(f"{e:.4f}" for e in eigen_frame(lad)[:4]))
    for vdd in (3.0, 3.3, 3.6):
        print(f"ripple_50_{vdd:g}V_mv = {1e3 * ripple_pp(lad, Pwm(0.5, vdd, rise=0.25)):.3f}")
    for duty in (0.125, 0.25, 0.5):
        print(f"err_{duty:g}_mv = {1e3 * dc_error(lad, Pwm(duty, 3.3, rise=0.25)):.3f}")
    # a PWM that stops at SLEEP: the ladder runs two more clocks (RUN falls at the second CLK edge)
    for vdd in (3.3, 3.6):
        dev = max(stop_window_deviation(lad, Pwm(d, vdd, rise=0.4)) for d in (0.125, 0.25, 0.5))
        print(f"stop_at_sleep_dev_{vdd:g}V_mv = {1e3 * dev:.2f}")


if __name__ == "__main__":
    main()
