"""Post script of the 25 ms sleep bench (benches/sleep_long.sp): the hold, NA and the restart's
frame-mean deviation after 25 ms asleep at 85 C with CLK and PWM stopped (design review W4, W5),
and the datasheet's figures of the long sleep.

Reads sleep_long_rec.txt that the deck wrote in $SIGNOFF_DIR, with the CLK grid's start tg beside
it; VDDL from $SIGNOFF_VDDL.  Times in clock periods from tg; the schedule is leifilt/gen/stimuli.py's
LONG_* (RUN falls at edge STOP, 7, and must rise again at edge LONG_RESTART, the same clock of the
frame; the run ends just after it).  Read as the 2 ms bench's post reads its figures
(leifilt/measure/sleep_post.py):
  hold_long_mv      VOUT just before the restart (0.02 T before its edge) less VOUT just after the
                    ladder froze (STOP + 0.9 T, the buffer still on), as hold_step (hold_long).
  na_drift_long_mv  NA at the same two instants, as na_hold (na_hold_long).
  wake_dev_long_mv  the peak frame-mean deviation of VOUT after the restart: the state error at the
                    restart, (NA, N1, N2, N3) 0.02 T before its edge less the same at STOP + 0.9 T
                    (the ladder frozen: NA is read once isolated, since with PWM high it still
                    climbs about 3 mV in the last 0.02 T before the stop), projected through the ladder's
                    frame map over 200 frames (waves.wake_deviation with no frame observed; the
                    restart must come at the stop's clock, else the post fails) (wake_phase_long).
                    It leaves out the switched units' own drift (s*_drift_mv_per_ms shows it) and
                    what the circuit does in the frames after the restart.
  <node>_drift_mv_per_ms  NA, N1, N2, N3, the units S1..S3 and VOUT (the buffer off): the change over
                    the second half of the span with CLK stopped and READY low (LONG_CLK_STOP + 1 to
                    LONG_CLK_RESUME - 1) over its length, the steady drift: N3 and VOUT relax for
                    milliseconds after the buffer turns off (about -1 mV/ms at first at tt).
  hold_max_sleep_ms the longest sleep (SLEEP high) that keeps VOUT within 5 mV, from hold_long and
                    N3's steady drift: hold(t) = hold_long + r3 (t - t_asleep), t_asleep the run's SLEEP high
                    time; a hold_long beyond 5 mV gives the t where the line crossed 5 mV (or 0).
  wake_glitch_long_mv, wake_area_long_mvus, wake_area_signed_long_mvus, ready_valid_long_mv,
  wake_peak_long_mv, entry_step_long_mv, ready_long_us: the 2 ms bench's wake figures after 25 ms
                    (sleep_post.wake_figures, the same definitions and density check).
"""

import math
import os
import pathlib

import numpy as np

from leifilt.design import ladder
from leifilt.gen import stimuli as sched
from leifilt.measure import sleep_post, waves

T = ladder.T_CLK
STOP = 7                     # RUN falls at this CLK edge (stop phase 2)
EARLY = sleep_post.EARLY
FROZEN = STOP + 0.9
ASLEEP = (sched.LONG_CLK_STOP + 1, sched.LONG_CLK_RESUME - 1)     # CLK stopped and READY low
HOLD_MV = 5.0                # hold_long's bar, for hold_max_sleep_ms
CH = "xana.xch."
NODES = {"na": f"v({CH}xcore.na)", "n1": f"v({CH}n1)", "n2": f"v({CH}n2)", "n3": f"v({CH}n3)"}
UNITS = {f"s{k}": f"v({CH}xcore.s{k})" for k in (1, 2, 3)}


def longest_sleep(hold, rate, asleep, bar):
    """The sleep length (same unit as asleep) at which hold + rate (t - asleep) reaches +-bar, where
    the drift leads (hold and bar in V, rate in V per unit); inf if the drift is 0 and hold is inside."""
    if not all(math.isfinite(x) for x in (hold, rate, asleep)) or not (asleep > 0 and bar > 0):
        raise ValueError("longest_sleep takes finite figures and positive lengths")
    if rate == 0:
        return math.inf if abs(hold) <= bar else 0.0
    edge = math.copysign(bar, rate)
    return max(0.0, asleep + (edge - hold) / rate)


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    names = ["v(vout)", *NODES.values(), *UNITS.values(), "v(run)", "v(ready)", "v(en)", "t0v"]
    rec = waves.read_wrdata(run / "sleep_long_rec.txt", names)
    t = (rec["time"] - waves.deck_t0(rec)) / T
    vout = rec["v(vout)"]
    wake, restart = sched.LONG_WAKE_AT, sched.LONG_RESTART
    stop_seen = waves.falling_crossing(t, rec["v(run)"], vddl / 2, STOP - 0.5)
    restart_seen = waves.rising_crossing(t, rec["v(run)"], vddl / 2, wake)
    if abs(stop_seen - STOP) > 0.05 or abs(restart_seen - restart) > 0.05:
        raise SystemExit(f"sleep_long: RUN fell at {stop_seen:.3f} T and rose at {restart_seen:.3f} T, not at "
                         f"edges {STOP} and {restart}: the projection from the restart state needs the stop's clock")
    before = restart - EARLY

    def state(edge):
        return np.array([waves.sample_at(t, rec[n], [edge - EARLY])[0] for n in NODES.values()])

    x_stop = np.array([waves.sample_at(t, rec[n], [FROZEN])[0] for n in NODES.values()])
    x_restart = state(restart)
    wake_dev, _ = waves.wake_deviation(ladder.design(), None, x_stop, None, x_restart[None, :], [])
    v_frozen, v_held = waves.sample_at(t, vout, [FROZEN, before])
    na_stop, na_restart = waves.sample_at(t, rec[NODES["na"]], [FROZEN, before])

    ready_at = waves.rising_crossing(t, rec["v(ready)"], vddl / 2, wake)
    en_fall = waves.falling_crossing(t, rec["v(en)"], vddl / 2, STOP)
    if not STOP < en_fall < ASLEEP[0]:
        raise SystemExit(f"sleep_long: EN fell at {en_fall:.3f} T, not between the stop and the CLK stop")
    if not wake + sleep_post.WAKE_WINDOW / T < restart:
        raise SystemExit("sleep_long: the restart falls inside the wake's window")
    wf = sleep_post.wake_figures(t, vout, v_frozen, wake, ready_at, en_fall)

    steady = ((ASLEEP[0] + ASLEEP[1]) / 2, ASLEEP[1])
    span_ms = (steady[1] - steady[0]) * T * 1e3
    drift = {}
    for name, col in {**NODES, **UNITS, "vout": "v(vout)"}.items():
        a, b = waves.sample_at(t, rec[col], list(steady))
        drift[name] = 1e3 * (b - a) / span_ms
    asleep_ms = (wake - sched.LONG_SLEEP_AT) * T * 1e3
    hold = v_held - v_frozen
    longest = longest_sleep(1e3 * hold, drift["n3"], asleep_ms, HOLD_MV)

    print(f"hold_long_mv = {1e3 * hold:.4f}")
    print(f"na_drift_long_mv = {1e3 * (na_restart - na_stop):.4f}")
    print(f"wake_dev_long_mv = {1e3 * wake_dev:.4f}")
    for name, col in NODES.items():
        print(f"{name}_held_long_mv = {1e3 * (x_restart[list(NODES).index(name)] - x_stop[list(NODES).index(name)]):.4f}")
    for name, value in drift.items():
        print(f"{name}_drift_mv_per_ms = {value:.5f}")
    print(f"asleep_ms = {asleep_ms:.4f}")
    print(f"hold_max_sleep_ms = {longest:.3f}")
    print(f"ready_long_us = {1e6 * (ready_at - wake) * T:.4f}")
    print(f"wake_glitch_long_mv = {1e3 * wf['wake_glitch']:.4f}")
    print(f"wake_area_long_mvus = {1e9 * wf['wake_area']:.4f}")
    print(f"wake_area_signed_long_mvus = {1e9 * wf['wake_area_signed']:.4f}")
    print(f"ready_valid_long_mv = {1e3 * wf['ready_valid']:.4f}")
    print(f"wake_peak_long_mv = {1e3 * wf['wake_peak']:.4f}")
    print(f"entry_step_long_mv = {1e3 * wf['entry_step']:.4f}")
    print(f"wake_max_step_long_ns = {1e9 * wf['wake_max_step']:.2f}")


if __name__ == "__main__":
    main()
