"""Measurements that the leifilt benches make on ngspice records (product code, tested in tests/).

Every function fails (ValueError) on a missing, empty, non-finite or mis-shaped input rather than
return a number it could not measure.  Times are in clock periods unless a name says otherwise.

- read_wrdata:      the table that ngspice's wrdata writes (one scale, named vectors).
- check_phases:     the two clock phases never overlap (phi1 and phi2 both on), at either polarity.
- deck_t0:          the deck's t0 (its first CK rising edge with RUN up), from the record's t0v column.
- sample_at:        a record's values at given instants (linear interpolation).
- fit_tau1:         the first-section time constant from node 1 after an input step, fitted with the
                    exact ladder equations (anti-alias RC included); rejects overlapping phases.
- frame_mean:       the mean of a record over one frame.
- settled_error:    drift -> settled DC error through the frame map (the plan, section Benches).
- periodic_ripple:  peak-to-peak of the periodic part of a record (design review DR4).
- settle_time:      time after an instant until a record stays within a band of its final value.
- rising_crossing:  the first rising crossing of a level after an instant (release and ready times).
- window_mean:      the time-weighted mean of a record over a window (sleep current).
- step_ratio:       the output step over the ideal ladder's.
- start_time:       time from a start until a current stays above a share of its expected value.
- wake_deviation:   frame-mean deviation after a sleep's restart against the orbit that the ladder
                    followed before it, projected through the frame map (design review R3, R4).
- clock_gaps:       non-overlap gaps of a two-phase clock, valid only with every phase present.
- falling_crossing: the first falling crossing of a level after an instant.
- peak_deviation:   the signed largest deviation of a record from a value over a window.
- band_excursion:   how far a record leaves the band between two values over a window (wake_glitch).
- deviation_area:   the integral of |v - ref| (and of v - ref) over a window (wake_area).
- largest_step:     a record's largest time step over a window (is it dense enough there).
"""

from __future__ import annotations

import dataclasses
import math
import pathlib

import numpy as np

from leifilt.design import ladder


def _finite(*arrays, name="record"):
    out = []
    for a in arrays:
        a = np.asarray(a, float)
        if a.ndim != 1 or a.size == 0 or not np.all(np.isfinite(a)):
            raise ValueError(f"{name}: expected a non-empty finite 1-d array")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise ValueError(f"{name}: arrays of unequal length")
    return out


def _increasing(t, name="time"):
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name} must increase strictly")


# ---- READING

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    Returns {name: array} with 'time' and every name asked for; fails on a missing file, a missing
    column, a garbled line, an empty table or a time that goes back.  Rows of one printed time
    (ngspice's steps of under 1e-13 s at an event, printed with 11 digits) are kept as their last
    row, the value after the event."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such record")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    header = [h.lower() for h in lines[0]]
    rows = []
    for n, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{n}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as exc:
            raise ValueError(f"{path}:{n}: not a number") from exc
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    t = table[:, header.index("time")] if "time" in header else None
    if t is not None:
        if np.any(np.diff(t) < 0):
            raise ValueError(f"{path}: time goes back")
        table = table[np.append(np.diff(t) > 0, True)]       # the last row of each printed time
    out = {}
    for name in ["time", *names]:
        key = name.lower()
        if key not in header:
            raise ValueError(f"{path}: no column {name}")
        out[name] = table[:, header.index(key)]
    _increasing(out["time"], f"{path}: time")
    return out


# ---- CLOCK PHASES

def check_phases(t, p1, p2, vdd, p1b=None, p2b=None):
    """Raise ValueError where phi1 and phi2 are on together: both NMOS gates above VDD/2, or both
    PMOS gates below it (when given), or the NMOS of one phase and the PMOS of the other on."""
    t, p1, p2 = _finite(t, p1, p2, name="phases")
    _increasing(t)
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    half = vdd / 2
    on1, on2 = [p1 > half], [p2 > half]
    if p1b is not None or p2b is not None:
        p1b, p2b = _finite(p1b, p2b, name="phases")
        if p1b.size != t.size:
            raise ValueError("phases: arrays of unequal length")
        on1.append(p1b < half)
        on2.append(p2b < half)
    for a in on1:
        for b in on2:
            both = a & b
            if np.any(both):
                raise ValueError(f"clock phases overlap at t = {t[np.argmax(both)]:.6g}")


def deck_t0(rec):
    """The deck's t0 from the constant column t0v that the deck writes beside its record."""
    if "t0v" not in rec:
        raise ValueError("the record has no t0v column")
    (col,) = _finite(rec["t0v"], name="t0v")
    if not (col[0] > 0 and np.all(col == col[0])):
        raise ValueError("t0v must be one positive constant")
    return float(col[0])


def sample_at(t, v, instants):
    t, v = _finite(t, v)
    _increasing(t)
    instants = np.asarray(instants, float)
    if instants.size == 0 or np.any(instants < t[0]) or np.any(instants > t[-1]):
        raise ValueError("sampling instants outside the record")
    return np.interp(instants, t, v)


# ---- TAU1

def step_response_v1(lad, vstep, periods):
    """V1 at clock boundaries 0..periods after VIN steps from 0 to vstep at boundary 0, states 0."""
    phi, w = ladder.clock_map(lad)
    x = np.zeros(4)
    out = [x[1]]
    for _ in range(periods):
        x = phi @ x + w * vstep
        out.append(x[1])
    return np.array(out)


def fit_tau1(v1, vstep, lad, phases=None):
    """tau1 in clock periods from node 1 sampled at the clock boundaries 0, 1, 2, ... after VIN
    steps to vstep at boundary 0 with every state at 0.

    The fit scales Cs1 of the given ladder (the design) and keeps the rest: the one free parameter
    is the first section's time constant, moved as a parasitic on the switched node moves it (design
    review DR3); an error of C1 instead is read within a fraction of its size (tests/).  phases = (t, p1, p2, vdd[, p1b, p2b]) is checked first: a
    record with overlapping clock phases is rejected."""
    if phases is not None:
        check_phases(*phases)
    (v1,) = _finite(v1, name="v1")
    if v1.size < 8 or not vstep > 0:
        raise ValueError("fit_tau1 needs at least 8 boundary samples and a positive step")
    n = v1.size - 1
    if not 0.05 * vstep < v1[-1] < 0.999 * vstep:
        raise ValueError("node 1 did not move through the step range: no time constant to fit")

    def ladder_at(alpha):
        return dataclasses.replace(lad, cs=(lad.cs[0] * alpha, lad.cs[1], lad.cs[2]))

    def cost(log_alpha):
        r = step_response_v1(ladder_at(math.exp(log_alpha)), vstep, n) - v1
        return float(r @ r)

    lo, hi = math.log(0.25), math.log(4.0)
    g = (math.sqrt(5) - 1) / 2
    a, b = hi - g * (hi - lo), lo + g * (hi - lo)
    fa, fb = cost(a), cost(b)
    for _ in range(80):
        if fa < fb:
            hi, b, fb = b, a, fa
            a = hi - g * (hi - lo)
            fa = cost(a)
        else:
            lo, a, fa = a, b, fb
            b = lo + g * (hi - lo)
            fb = cost(b)
    alpha = math.exp((lo + hi) / 2)
    if not 0.26 < alpha < 3.9:
        raise ValueError("tau1 fit ran to its bound")
    return ladder.tau1_periods(ladder_at(alpha))


# ---- DC ERROR AND RIPPLE

def frame_mean(t, v, start, frame=ladder.FRAME):
    """Mean of v over [start, start + frame) (times in periods), by the trapezoid rule."""
    t, v = _finite(t, v)
    _increasing(t)
    stop = start + frame
    if start < t[0] or stop > t[-1]:
        raise ValueError("the frame is not inside the record")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    vv = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum(np.diff(tt) * (vv[1:] + vv[:-1]) / 2) / frame)


def settled_error(lad, x_k, x_next, mean_k, target, frame=ladder.FRAME):
    """Settled DC error from one frame of a record that is still drifting.

    x_k, x_next: boundary states (VA, V1, V2, V3) at the first CK edge of frame k and k+1; mean_k:
    the output's mean over frame k; target: duty x VDD.  The settled state is
    x_ss = x_k + (I - Phi)^-1 (x_next - x_k), and the settled mean differs from mean_k by the
    homogeneous ladder's frame mean of (x_ss - x_k)."""
    phi = ladder.frame_phi(lad, ladder.Pwm(0.0, 0.0, frame=frame))
    x_ss = ladder.settled_state(phi, x_k, x_next)
    if not (math.isfinite(mean_k) and math.isfinite(target)):
        raise ValueError("mean and target must be finite")
    g = ladder.mean_gain(lad, frame)
    return float(mean_k + g @ (x_ss - np.asarray(x_k, float)) - target), x_ss


def periodic_ripple(lad, t, v, x_k, x_ss, start, frame=ladder.FRAME):
    """Peak-to-peak over one frame of v's periodic part: v over [start, start + frame) less the part
    that decays from the boundary deviation x_k - x_ss at start (design review DR4)."""
    t, v = _finite(t, v)
    _increasing(t)
    inside = (t >= start) & (t < start + frame)
    if np.count_nonzero(inside) < 8 or t[-1] < start + frame - 1:
        raise ValueError("too few samples of the frame")
    e0 = np.asarray(x_k, float) - np.asarray(x_ss, float)
    decay = ladder.decaying_part(lad, e0, t[inside] - start, frame)
    return float(np.ptp(v[inside] - decay))


# ---- WAKE AND STEP

def settle_time(t, v, t0, final, tol):
    """Time from t0 until v stays within +-tol of final to the record's end (same unit as t).

    Fails if the record ends outside the band (never settled)."""
    t, v = _finite(t, v)
    _increasing(t)
    if not (tol > 0 and math.isfinite(final) and t[0] <= t0 < t[-1]):
        raise ValueError("settle_time: bad band or start")
    after = t >= t0
    tt, vv = t[after], v[after]
    out = np.abs(vv - final) > tol
    if out[-1]:
        raise ValueError("the record ends outside the band: not settled")
    if not np.any(out):
        return 0.0
    last = np.nonzero(out)[0][-1]
    # interpolate the last crossing into the band
    a, b = abs(vv[last] - final) - tol, abs(vv[last + 1] - final) - tol
    frac = a / (a - b) if a != b else 0.0
    return float(tt[last] + frac * (tt[last + 1] - tt[last]) - t0)


def rising_crossing(t, v, level, start):
    """First instant after start where v rises through level (linear interpolation between samples).

    A record that is already above level at start crosses only after it has fallen below it.  Fails
    if v never rises through level after start."""
    t, v = _finite(t, v)
    _increasing(t)
    if not (math.isfinite(level) and t[0] <= start < t[-1]):
        raise ValueError("rising_crossing: bad level or start")
    above = v > level
    up = np.nonzero((~above[:-1]) & above[1:] & (t[1:] > start))[0]
    if up.size == 0:
        raise ValueError("no rising crossing after the start")
    i = up[0]
    return float(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))


def falling_crossing(t, v, level, start):
    """First instant after start where v falls through level (rising_crossing of -v)."""
    t, v = _finite(t, v)
    return rising_crossing(t, -v, -level, start)


def window_mean(t, v, lo, hi):
    """Mean of v over [lo, hi] by the trapezoid rule (same time unit as t)."""
    t, v = _finite(t, v)
    _increasing(t)
    if not (lo < hi and t[0] <= lo and hi <= t[-1]):
        raise ValueError("window_mean: the window is not inside the record")
    inside = (t > lo) & (t < hi)
    tt = np.concatenate([[lo], t[inside], [hi]])
    vv = np.concatenate([[np.interp(lo, t, v)], v[inside], [np.interp(hi, t, v)]])
    return float(np.sum(np.diff(tt) * (vv[1:] + vv[:-1]) / 2) / (hi - lo))


def step_ratio(measured_before, measured_after, ideal_before, ideal_after):
    """Output step over the ideal ladder's step (both as frame means)."""
    vals = [measured_before, measured_after, ideal_before, ideal_after]
    if not all(math.isfinite(x) for x in vals):
        raise ValueError("step_ratio takes finite values")
    ideal = ideal_after - ideal_before
    if abs(ideal) < 1e-6:
        raise ValueError("the ideal step is zero")
    return (measured_after - measured_before) / ideal


def ideal_step_means(lad, duty0, duty1, vdd, frames):
    """Model frame means of V3: over the frame at the periodic state of duty0, and over the
    frames-th frame after the duty steps to duty1 at a frame start."""
    p0, p1 = ladder.Pwm(duty0, vdd), ladder.Pwm(duty1, vdd)
    x = ladder.periodic_state(lad, p0)
    before = ladder.frame_mean_v3(lad, p0, x)
    phi, beta = ladder.frame_affine(lad, p1)
    for _ in range(frames - 1):
        x = phi @ x + beta
    return before, ladder.frame_mean_v3(lad, p1, x)


# ---- START-UP

def start_time(t, i, start, stop, expected, share=0.9):
    """Time from start until i stays at or above share x expected up to stop (design review R1).

    expected is the running current the block should deliver (not the record's own end), so a
    block that never starts, or settles low, fails: ValueError if i is below the level at stop."""
    t, i = _finite(t, i)
    _increasing(t)
    if not (expected > 0 and 0 < share <= 1 and t[0] <= start < stop <= t[-1]):
        raise ValueError("start_time: bad expected current, share or window")
    level = share * expected
    inside = (t >= start) & (t <= stop)
    tt, ii = t[inside], i[inside]
    if np.interp(stop, t, i) < level:
        raise ValueError(f"the current ends at {np.interp(stop, t, i):.4g}, below {level:.4g}: not started")
    low = np.nonzero(ii < level)[0]
    if low.size == 0:
        return 0.0
    k = low[-1]
    if k + 1 >= tt.size:
        raise ValueError("the current is below the level at the window's end")
    a, b = ii[k] - level, ii[k + 1] - level
    return float(tt[k] + (-a / (b - a)) * (tt[k + 1] - tt[k]) - start)


# ---- TWO-PHASE CLOCK

def on_pulses(t, v, level, active_low=False):
    """[(start, stop)] of every whole pulse where v is on (above level, or below it if active_low),
    crossings interpolated; a pulse cut by the record's start or end is left out."""
    t, v = _finite(t, v)
    _increasing(t)
    on = (v < level) if active_low else (v > level)
    edges = np.nonzero(on[1:] != on[:-1])[0]
    times = t[edges] + (level - v[edges]) / (v[edges + 1] - v[edges]) * (t[edges + 1] - t[edges])
    pulses, start = [], None
    for k, tc in zip(edges, times):
        if on[k + 1]:
            start = tc
        elif start is not None:
            pulses.append((float(start), float(tc)))
            start = None
    return pulses


def clock_gaps(t, nets, run, vdd, expected, min_width):
    """Non-overlap gaps of a two-phase clock (design review R2).

    nets: {'p1', 'p1b', 'p2', 'p2b'} gate nets (p* on when high, p*b on when low); run: RUN at the
    clock generator (VDD levels); expected: whole pulses each net must show; min_width: the
    shortest legal pulse.  The gap from one phase's net switching off to the other phase's net
    switching on is taken over every pulse and every pair of nets (an overlap is negative).
    Returns {'gap', 'gap_12', 'gap_21', 'gap_n', 'gap_p', 'gap_x'}, in t's unit.  Fails (ValueError)
    where a net shows a pulse count other than expected, a runt (shorter than min_width), or a
    pulse that starts while RUN is low: then no gap is valid."""
    if set(nets) != {"p1", "p1b", "p2", "p2b"} or not vdd > 0 or not expected > 0 or not min_width > 0:
        raise ValueError("clock_gaps takes the four nets p1 p1b p2 p2b, a positive vdd, count and width")
    t, run = _finite(t, run, name="run")
    pulses = {n: on_pulses(t, v, vdd / 2, active_low=n.endswith("b")) for n, v in nets.items()}
    for n, ps in pulses.items():
        if len(ps) != expected:
            raise ValueError(f"{n}: {len(ps)} whole pulses, {expected} expected")
        for a, b in ps:
            if b - a < min_width:
                raise ValueError(f"{n}: runt of {b - a:.3g} at {a:.6g}")
            if np.interp(a, t, run) < vdd / 2:
                raise ValueError(f"{n}: a pulse starts at {a:.6g} while RUN is low")

    def worst(first, second):
        gaps = []
        for a0, _ in pulses[second]:
            before = [(a, b) for a, b in pulses[first] if a < a0]
            if before:
                gaps.append(a0 - max(before)[1])
        if not gaps:
            raise ValueError(f"no {first} pulse before a {second} pulse")
        return min(gaps)

    out = {}
    pairs = {"n": [("p1", "p2")], "p": [("p1b", "p2b")], "x": [("p1", "p2b"), ("p1b", "p2")]}
    every = [pair for group in pairs.values() for pair in group]
    out["gap_12"] = min(worst(a, b) for a, b in every)
    out["gap_21"] = min(worst(b, a) for a, b in every)
    for name, group in pairs.items():
        out[f"gap_{name}"] = min(min(worst(a, b), worst(b, a)) for a, b in group)
    out["gap"] = min(out["gap_12"], out["gap_21"])
    return out


# ---- WAKE DEVIATION

def wake_deviation(lad, x_pre, x_stop, mean_pre, x_after, means_after, slipped=False, frames=200, frame=ladder.FRAME):
    """Peak frame-mean deviation of the output after a sleep, against the orbit before it (R3, R4).

    Boundaries are taken at the clock of the frame where the ladder stopped: x_pre one frame before
    the stop and x_stop at the stop, mean_pre the output's mean over the frame between them; x_after
    the states at the restart and k = 1, 2, ... frames after it, means_after the output's means over
    the frames between them (k of them).  The ladder is linear and its input periodic, so two
    successive boundary states fix the orbit they head for (settled_state), and a frame from x has
    the mean m + g . (x - x_m) against a measured frame (m from x_m; g: the mean gain).
    Reference: the orbit before the sleep, continued from x_stop.  After the restart: the measured
    frames, then `frames` more.  A restart at the stop's clock (slipped False) leaves the input's
    phase as it was, so the only lasting difference is the state error at the restart, e0 =
    x_after[0] - x_stop, and frame k deviates by g . Phi^k e0 (no extrapolation of an orbit); then
    k may be 0 (x_after the restart's state alone, means_after empty, x_pre and mean_pre unused and
    may be None): the deviation is the projection alone, which leaves out what the circuit does in
    the frames after the restart that the ladder's frame map does not (the measured frames show
    that).  A slipped restart changes the orbit itself: then the last two states' own orbit is
    carried on (k >= 2), an extrapolation through (I - Phi)^-1 that magnifies any difference
    between the circuit's frame map and the ladder's.  Returns (peak deviation with its sign, the
    measured frames' deviations)."""
    x_after = np.asarray(x_after, float)
    means_after = np.asarray(means_after, float).reshape(-1)
    n = means_after.size
    if x_after.ndim != 2 or x_after.shape[1] != 4 or x_after.shape[0] != n + 1 or (slipped and n < 2) \
            or not np.all(np.isfinite(x_after)) or not np.all(np.isfinite(means_after)):
        raise ValueError("wake_deviation takes k+1 finite states after the restart and k frame means "
                         "(k >= 2 for a slipped restart)")
    x_stop = np.asarray(x_stop, float)
    if x_stop.shape != (4,) or not np.all(np.isfinite(x_stop)):
        raise ValueError("wake_deviation takes a finite state at the stop")
    phi = ladder.frame_phi(lad, ladder.Pwm(0.0, 0.0, frame=frame))
    g = ladder.mean_gain(lad, frame)
    devs = []
    if n > 0:
        if x_pre is None or mean_pre is None or not math.isfinite(mean_pre):
            raise ValueError("measured frames need the state and the frame mean before the stop")
        x_pre = np.asarray(x_pre, float)
        ref_ss = ladder.settled_state(phi, x_pre, x_stop)

        def reference(k):        # the mean of the k-th frame from the stop, had there been no sleep
            x = ref_ss + np.linalg.matrix_power(phi, k) @ (x_stop - ref_ss)
            return mean_pre + g @ (x - x_pre)

        devs = [float(m - reference(k)) for k, m in enumerate(means_after)]
    measured = list(devs)
    if not slipped:
        e = np.linalg.matrix_power(phi, n) @ (x_after[0] - x_stop)
        for _ in range(frames):
            devs.append(float(g @ e))
            e = phi @ e
        return max(devs, key=abs), measured
    new_ss = ladder.settled_state(phi, x_after[-2], x_after[-1])
    x = x_after[-1]
    for k in range(n, n + frames):
        devs.append(float(means_after[-1] + g @ (x - x_after[-2]) - reference(k)))
        x = new_ss + phi @ (x - new_ss)
    return max(devs, key=abs), measured


# ---- WAKE TRANSIENT (DESIGN REVIEW DL8, W1)

def _window(t, v, lo, hi):
    """The samples of v over [lo, hi], with v at lo and hi interpolated (same time unit as t)."""
    t, v = _finite(t, v)
    _increasing(t)
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi and t[0] <= lo and hi <= t[-1]):
        raise ValueError("the window is not inside the record")
    inside = (t > lo) & (t < hi)
    tt = np.concatenate([[lo], t[inside], [hi]])
    vv = np.concatenate([[np.interp(lo, t, v)], v[inside], [np.interp(hi, t, v)]])
    return tt, vv


def _value(x, name):
    if not math.isfinite(x):
        raise ValueError(f"{name} must be finite")
    return float(x)


def peak_deviation(t, v, ref, lo, hi):
    """v - ref at the sample of [lo, hi] farthest from ref (the window's ends interpolated), with
    its sign; the first such sample if two are as far."""
    ref = _value(ref, "ref")
    _, vv = _window(t, v, lo, hi)
    d = vv - ref
    return float(d[np.argmax(np.abs(d))])


def band_excursion(t, v, a, b, lo, hi):
    """How far v goes outside the band between the values a and b (either order) over [lo, hi]:
    the largest of v - max(a, b) and min(a, b) - v over the samples (the ends interpolated), and
    0 if v stays inside.  The largest over samples: a record must be dense enough to show the
    peak (the caller checks its steps)."""
    a, b = _value(a, "a"), _value(b, "b")
    _, vv = _window(t, v, lo, hi)
    return float(max(0.0, np.max(vv - max(a, b)), np.max(min(a, b) - vv)))


def deviation_area(t, v, ref, lo, hi):
    """(integral of |v - ref| dt, integral of (v - ref) dt) over [lo, hi], in the units of v times
    those of t, for v linear between its samples: a segment that crosses ref is split where it
    crosses, so the absolute integral is exact for the piecewise-linear record."""
    ref = _value(ref, "ref")
    tt, vv = _window(t, v, lo, hi)
    d = vv - ref
    d0, d1, dt = d[:-1], d[1:], np.diff(tt)
    signed = float(np.sum(dt * (d0 + d1) / 2))
    a0, a1 = np.abs(d0), np.abs(d1)
    cross = d0 * d1 < 0
    whole = dt * (a0 + a1) / 2
    split = dt * (d0 ** 2 + d1 ** 2) / (2 * np.where(cross, a0 + a1, 1.0))
    return float(np.sum(np.where(cross, split, whole))), signed


def largest_step(t, lo, hi):
    """The longest stretch of [lo, hi] without a sample: the largest gap between successive points
    of lo, the samples inside (lo, hi), and hi (same time unit as t)."""
    (t,) = _finite(t, name="time")
    _increasing(t)
    if not (lo < hi and t[0] <= lo and hi <= t[-1]):
        raise ValueError("the window is not inside the record")
    points = np.concatenate([[lo], t[(t > lo) & (t < hi)], [hi]])
    return float(np.max(np.diff(points)))
