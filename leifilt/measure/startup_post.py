"""Post script of the startup bench: start-up times against the expected running current.

Reads startup_rec.txt that benches/startup.sp wrote in $SIGNOFF_DIR.  The current of each copy is
its OTA's supply current (tail and output stage, 9 units of the bias reference).  The expected
running current is the reference copy's (r), started by a bench current pulse; (a) is timed from
ENH rising at 5 us, (b) from the start of its supply ramp at 5 us, each until its current stays
above 90 % of the expected current (leifilt/measure/waves.py, start_time).  The settled current of
(a) over the expected current is printed first (row bias_itail); a copy that never starts gets no
start-up time, so the row bias_startup is not measured and fails.
"""

import os
import pathlib
import sys

import numpy as np

from leifilt.measure import waves

START = 5e-6
ON_END = 30e-6                 # (a) is switched off at 35 us
SETTLED = (28e-6, 30e-6)
OFF = (45e-6, 50e-6)


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    rec = waves.read_wrdata(run / "startup_rec.txt", ["ita", "itb", "itr", "iba", "ioa"])
    t = rec["time"]
    ita, itb, itr = (np.abs(rec[n]) for n in ("ita", "itb", "itr"))
    expected = waves.window_mean(t, itr, *SETTLED)
    if not expected > 0.1e-6:
        raise SystemExit(f"startup: the reference copy carries {expected:.3g} A: no expected current")
    itail = waves.window_mean(t, ita, *SETTLED)
    print(f"itail_ua = {itail * 1e6:.4f}")
    print(f"itail_ref_ua = {expected * 1e6:.4f}")
    print(f"itail_ratio = {itail / expected:.4f}")
    print(f"ibias_ua = {waves.window_mean(t, rec['iba'], *SETTLED) * 1e6:.4f}")
    print(f"iota_ua = {waves.window_mean(t, rec['ioa'], *SETTLED) * 1e6:.4f}")
    print(f"ibias_off_na = {waves.window_mean(t, rec['iba'], *OFF) * 1e9:.4f}")
    print(f"iota_off_na = {waves.window_mean(t, rec['ioa'], *OFF) * 1e9:.4f}")
    try:
        t_en = waves.start_time(t, ita, START, ON_END, expected)
        t_ramp = waves.start_time(t, itb, START, ON_END, expected)
    except ValueError as exc:
        # no start-up time is printed, so the row bias_startup is not measured and fails
        print(f"startup: no start-up time: {exc}", file=sys.stderr)
        return
    print(f"startup_en_us = {t_en * 1e6:.4f}")
    print(f"startup_ramp_us = {t_ramp * 1e6:.4f}")
    print(f"startup_us = {max(t_en, t_ramp) * 1e6:.4f}")


if __name__ == "__main__":
    main()
