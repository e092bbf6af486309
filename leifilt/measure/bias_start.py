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

from leifilt.measure import waves

NAMES = ["ia", "ib", "ir"]
START = 5e-6                  # ENH rises, and the supply ramp begins
END = 30e-6                   # the run's end
SETTLED = (25e-6, 30e-6)
HOLD = 5e-6                   # a case must hold 90 % over at least this before END
FRACTION = 0.9
MIN_EXPECTED = 0.1e-6         # A: a reference below this never ran


def read_rec(path):
    """The bench's record (leifilt/measure/waves.py, read_wrdata)."""
    return waves.read_wrdata(path, NAMES)


def settle_time(t, i, expected):
    """Seconds from START until i stays at or above FRACTION x expected through END (waves.start_time),
    or None when it is not there by END - HOLD."""
    try:
        t_on = waves.start_time(t, i, START, END, expected, FRACTION)
    except ValueError:
        return None
    return t_on if START + t_on <= END - HOLD else None


def figures(rec):
    """Figures of one run, as {name: value}; startup_us only when both cases start."""
    t = rec["time"]
    ia, ib, ir = (np.abs(rec[n]) for n in NAMES)
    expected = waves.window_mean(t, ir, *SETTLED)
    if not expected > MIN_EXPECTED:
        raise ValueError(f"the reference carries {expected:.3g} A: no expected current")
    out = {"iref_ua": expected * 1e6, "iload_en_ua": waves.window_mean(t, ia, *SETTLED) * 1e6,
           "iload_ramp_ua": waves.window_mean(t, ib, *SETTLED) * 1e6}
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
