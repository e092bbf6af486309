"""Post script of the bias_start bench: start-up times of the drawn lf_bias against its expected
running current.

Reads bias_start_rec.txt that benches/bias_start.sp wrote in $SIGNOFF_DIR (columns time, ia, ib,
ir: the load currents of the enable-edge copy, the supply-ramp copy and the reference).  The
expected current is the reference's mean over SETTLED; each case is timed from START until its
load current stays at or above 90 % of it through END.  A case that is not there by END - HOLD
gets no time, and then startup_us is not printed, so the row fails.  A missing or garbled record,
or a reference that carries no current, exits non-zero.
"""

import os
import pathlib
import sys

import numpy as np

NAMES = ["ia", "ib", "ir"]
START = 5e-6                  # ENH rises, and the supply ramp begins
END = 30e-6                   # the run's end
SETTLED = (25e-6, 30e-6)
HOLD = 5e-6                   # a case must hold 90 % over at least this before END
FRACTION = 0.9
MIN_EXPECTED = 0.1e-6         # A: a reference below this never ran


def read_rec(path, names=NAMES):
    """{'time': array, name: array} from an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    lines = pathlib.Path(path).read_text().split("\n")
    lines = [ln.split() for ln in lines if ln.strip()]
    if not lines or lines[0] != ["time"] + list(names):
        raise ValueError(f"{path}: header is not 'time {' '.join(names)}'")
    try:
        data = np.array([[float(v) for v in row] for row in lines[1:]])
    except ValueError as exc:
        raise ValueError(f"{path}: a value is not a number ({exc})") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: {data.shape[0] if data.ndim == 2 else 0} rows of the wrong width")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: values not finite or time not increasing")
    rec = {"time": data[:, 0]}
    for k, n in enumerate(names):
        rec[n] = data[:, k + 1]
    return rec


def window_mean(t, y, t1, t2):
    sel = (t >= t1) & (t <= t2)
    if not np.any(sel):
        raise ValueError(f"no samples between {t1} and {t2}")
    return float(np.mean(y[sel]))


def settle_time(t, i, expected, start=START, end=END, hold=HOLD):
    """Seconds from start until i stays >= FRACTION * expected through end, or None when it is
    not there by end - hold.  The crossing is interpolated between samples."""
    level = FRACTION * expected
    sel = (t >= start) & (t <= end)
    ts, xs = t[sel], i[sel]
    below = np.nonzero(xs < level)[0]
    if len(below) == 0:
        t_on = ts[0]
    elif below[-1] == len(xs) - 1:
        return None
    else:
        k = below[-1]
        t_on = ts[k] + (level - xs[k]) * (ts[k + 1] - ts[k]) / (xs[k + 1] - xs[k])
    if t_on > end - hold:
        return None
    return t_on - start


def figures(rec):
    """Figures of one run, as {name: value}; startup_us only when both cases start."""
    t = rec["time"]
    ia, ib, ir = (np.abs(rec[n]) for n in NAMES)
    expected = window_mean(t, ir, *SETTLED)
    if not expected > MIN_EXPECTED:
        raise ValueError(f"the reference carries {expected:.3g} A: no expected current")
    out = {"iref_ua": expected * 1e6, "iload_en_ua": window_mean(t, ia, *SETTLED) * 1e6,
           "iload_ramp_ua": window_mean(t, ib, *SETTLED) * 1e6}
    t_en, t_ramp = settle_time(t, ia, expected), settle_time(t, ib, expected)
    if t_en is not None:
        out["startup_en_us"] = t_en * 1e6
    if t_ramp is not None:
        out["startup_ramp_us"] = t_ramp * 1e6
    if t_en is not None and t_ramp is not None:
        out["startup_us"] = max(t_en, t_ramp) * 1e6
    return out


def main():
    try:
        rec = read_rec(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "bias_start_rec.txt")
        figs = figures(rec)
    except (KeyError, OSError, ValueError) as exc:
        sys.exit(f"bias_start: {exc}")
    for name, value in figs.items():
        print(f"{name} = {value:.4f}")
    if "startup_us" not in figs:
        print("bias_start: a case never reached 90 % of the expected current: no startup_us", file=sys.stderr)


if __name__ == "__main__":
    main()
