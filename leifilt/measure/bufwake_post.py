"""Post script of the buffer wake bench (benches/bufwake.sp): VOUT's sleep entry, drift and wake.

Reads bufwake_rec.txt in $SIGNOFF_DIR (VOUT, N3, ENH); the deck's schedule is fixed here: EN falls
at ENTRY and rises at WAKE.  VOUT before the sleep is read 0.5 us before the entry.
  entry_step_mv    VOUT 3 us after the entry less VOUT before the sleep.
  drift_mv_per_ms  VOUT's change from 100 us after the entry to 1 us before the wake, per ms.
  wake_offset_mv   VOUT at the wake less VOUT before the sleep.
  excursion_mv     VOUT's largest excursion outside the band between its values at the wake and
                   before the sleep, from the wake to WINDOW after it (wake_glitch's measure, to a
                   fixed window: the deck has no READY).
  area_mvus        integral of |VOUT - VOUT before the sleep| over the same window (wake_area's).
  ready_valid_mv   the largest |VOUT - VOUT before the sleep| from one clock period after the wake
                   to the window's end (ready_valid's).
"""

import os
import pathlib

from leifilt.design import ladder
from leifilt.measure import waves

ENTRY, WAKE = 40e-6, 2040e-6
WINDOW = 10e-6


def figures(t, vout):
    """The figures above, in V, V/s and V s, from a record t (s), vout (V)."""
    before, after3, d0, d1, at_wake = waves.sample_at(t, vout, [ENTRY - 0.5e-6, ENTRY + 3e-6, ENTRY + 100e-6,
                                                               WAKE - 1e-6, WAKE])
    area, _ = waves.deviation_area(t, vout, before, WAKE, WAKE + WINDOW)
    return {"entry_step": after3 - before,
            "drift": (d1 - d0) / (WAKE - 1e-6 - ENTRY - 100e-6),
            "wake_offset": at_wake - before,
            "excursion": waves.band_excursion(t, vout, at_wake, before, WAKE, WAKE + WINDOW),
            "area": area,
            "ready_valid": abs(waves.peak_deviation(t, vout, before, WAKE + ladder.T_CLK, WAKE + WINDOW))}


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    rec = waves.read_wrdata(run / "bufwake_rec.txt", ["v(vout)", "v(n3)", "v(enh)"])
    f = figures(rec["time"], rec["v(vout)"])
    print(f"entry_step_mv = {1e3 * f['entry_step']:.4f}")
    print(f"drift_mv_per_ms = {f['drift']:.5f}")
    print(f"wake_offset_mv = {1e3 * f['wake_offset']:.4f}")
    print(f"excursion_mv = {1e3 * f['excursion']:.4f}")
    print(f"area_mvus = {1e9 * f['area']:.4f}")
    print(f"ready_valid_mv = {1e3 * f['ready_valid']:.4f}")


if __name__ == "__main__":
    main()
