"""Post script of the 25 ms sleep bench (benches/sleep_long.sp): the hold, NA and the restart's
frame-mean deviation after 25 ms asleep at 85 C with CLK and PWM stopped (design review W4, W5),
and the datasheet's figures of the long sleep.

Reads sleep_long_rec.txt that the deck wrote in $SIGNOFF_DIR, with the CLK grid's start t0 beside
it; VDDL from $SIGNOFF_VDDL.  The deck runs two copies of the analog part, each with its VSS below
ngspice's ground by the level of the nodes it is judged on (copy a: NA; copy b: N1-N3 and VOUT), and
every voltage here is read against its copy's VSS.  Times in clock periods from t0; the schedule is
leifilt/gen/stimuli.py's LONG_* (RUN falls at edge LONG_STOP and rises again at edge LONG_RESTART,
the same clock of the frame; EN falls at LONG_EN_OFF and rises at the wake, LONG_WAKE_AT; the run
ends just after the restart).  Read as the 2 ms bench's post reads its figures
(leifilt/measure/sleep_post.py):
  hold_long_mv      copy b: VOUT just before the restart (0.02 T before its edge) less VOUT just
                    after the ladder froze (LONG_STOP + 0.9 T, the buffer still on), as hold_step
                    (hold_long).
  na_drift_long_mv  copy a: NA at the same two instants, as na_hold (na_hold_long).
  wake_dev_long_mv  the peak frame-mean deviation of VOUT after the restart: the state error
                    (NA from copy a, N1, N2, N3 from copy b) at the restart less the same at the
                    frozen instant, with the switched units' own drift folded in (units_error),
                    projected through the ladder's frame map over 200 frames (waves.wake_deviation
                    with no frame observed; the restart must come at the stop's clock, else the
                    post fails) (wake_phase_long).  It leaves out what the circuit does in the
                    frames after the restart beyond the ladder's equations.
  <node>_drift_mv_per_ms  NA (copy a), N1, N2, N3, the units S1..S3 and VOUT (the buffer off; copy
                    b): the change over the second half of the span with CLK stopped and EN low
                    (LONG_CLK_STOP + 1 to LONG_CLK_RESUME - 1) over its length, the steady drift.
  hold_max_sleep_ms the longest sleep (EN low) that keeps VOUT within 5 mV, from hold_long and
                    N3's steady drift: hold(t) = hold_long + r3 (t - t_asleep), t_asleep the run's
                    EN low time; a hold_long beyond 5 mV gives the t where the line crossed 5 mV (or 0).
  wake_glitch_long_mv, wake_area_long_mvus, wake_area_signed_long_mvus, ready_valid_long_mv,
  wake_peak_long_mv, entry_step_long_mv: the 2 ms bench's wake figures after 25 ms, copy b
                    (sleep_post.wake_figures, the same definitions and density check), with READY
                    taken where the sequencer would raise it, at the second CLK edge after the wake
                    (LONG_WAKE_AT + 1.75; this bench has no sequencer).
"""

import math
import os
import pathlib

import numpy as np

from leifilt.design import ladder
from leifilt.gen import stimuli as sched
from leifilt.measure import sleep_post, waves

T = ladder.T_CLK
STOP = sched.LONG_STOP       # RUN falls at this CLK edge
EARLY = sleep_post.EARLY
FROZEN = STOP + 0.9
ASLEEP = (sched.LONG_CLK_STOP + 1, sched.LONG_CLK_RESUME - 1)     # CLK stopped and EN low
READY_AFTER = 1.75           # the sequencer's READY: its second CLK edge after a wake 0.25 T past an edge
HOLD_MV = 5.0                # hold_long's bar, for hold_max_sleep_ms
CH = "xana.xch."
# each node from the copy whose VSS sits at its level (column, the copy's VSS column)
NODES = {"na": ("v(xa.xana.xch.xcore.na)", "v(vssa)"), "n1": ("v(xb.xana.xch.n1)", "v(vssb)"),
         "n2": ("v(xb.xana.xch.n2)", "v(vssb)"), "n3": ("v(xb.xana.xch.n3)", "v(vssb)")}
UNITS = {f"s{k}": (f"v(xb.xana.xch.xcore.s{k})", "v(vssb)") for k in (1, 2, 3)}
OTHER = {"vout": ("v(voutb)", "v(vssb)"), "run": ("v(xb.run)", "v(vssb)"), "run_a": ("v(xa.run)", "v(vssa)"),
         "en": ("v(xb.en)", "v(vssb)")}


def units_error(lad, d):
    """The boundary state error (NA, V1, V2, V3) that the switched units' own errors d = (d1, d2, d3)
    amount to, d_k the change of S_k - V_k from the stop to the restart.  At the end of phi2 each
    unit holds its node's voltage, so the state is (NA, V1..V3) alone; a unit off by d_k at the first
    phi1 shares with its phi1 partner (S1 with NA, S2 with node 1, S3 with node 2) as that partner
    would with its own error Cs_k d_k / C_partner and the unit exact, and then carries the shared
    value on to its node at phi2 as an exact unit would: the error is exactly that, to every order."""
    d = np.asarray(d, float)
    if d.shape != (3,) or not np.all(np.isfinite(d)):
        raise ValueError("units_error takes three finite unit errors")
    partners = (lad.caa, lad.c[0], lad.c[1])
    return np.array([lad.cs[0] * d[0] / partners[0], lad.cs[1] * d[1] / partners[1],
                     lad.cs[2] * d[2] / partners[2], 0.0])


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
    cols = {**NODES, **UNITS, **OTHER}
    names = sorted({c for pair in cols.values() for c in pair}) + ["t0v"]
    raw = waves.read_wrdata(run / "sleep_long_rec.txt", names)
    t = (raw["time"] - waves.deck_t0(raw)) / T
    rec = {k: raw[node] - raw[vss] for k, (node, vss) in cols.items()}
    vout = rec["vout"]
    wake, restart = sched.LONG_WAKE_AT, sched.LONG_RESTART
    for name in ("run", "run_a"):
        stop_seen = waves.falling_crossing(t, rec[name], vddl / 2, STOP - 0.5)
        restart_seen = waves.rising_crossing(t, rec[name], vddl / 2, wake)
        if abs(stop_seen - STOP) > 0.05 or abs(restart_seen - restart) > 0.05:
            raise SystemExit(f"sleep_long: RUN fell at {stop_seen:.3f} T and rose at {restart_seen:.3f} T, not at "
                             f"edges {STOP} and {restart}: the projection from the restart state needs the stop's clock")
    before = restart - EARLY

    x_stop = np.array([waves.sample_at(t, rec[n], [FROZEN])[0] for n in NODES])
    x_restart = np.array([waves.sample_at(t, rec[n], [before])[0] for n in NODES])
    # each unit against the node it dumps into at phi2 (S_k against V_k), both from copy b
    lad = ladder.design()
    gap = [np.subtract(*waves.sample_at(t, rec[f"s{k}"] - rec[f"n{k}"], [before, FROZEN])) for k in (1, 2, 3)]
    x_eff = x_restart + units_error(lad, gap)
    wake_dev, _ = waves.wake_deviation(lad, None, x_stop, None, x_eff[None, :], [])
    v_frozen, v_held = waves.sample_at(t, vout, [FROZEN, before])
    na_stop, na_restart = x_stop[0], x_restart[0]

    en_fall = waves.falling_crossing(t, rec["en"], vddl / 2, STOP)
    if not STOP < en_fall < ASLEEP[0]:
        raise SystemExit(f"sleep_long: EN fell at {en_fall:.3f} T, not between the stop and the CLK stop")
    en_rise = waves.rising_crossing(t, rec["en"], vddl / 2, ASLEEP[1])
    if abs(en_rise - wake) > 0.05:
        raise SystemExit(f"sleep_long: EN rose at {en_rise:.3f} T, not at the wake ({wake} T)")
    if not wake + sleep_post.WAKE_WINDOW / T < restart:
        raise SystemExit("sleep_long: the restart falls inside the wake's window")
    ready_at = wake + READY_AFTER
    wf = sleep_post.wake_figures(t, vout, v_frozen, wake, ready_at, en_fall)

    steady = ((ASLEEP[0] + ASLEEP[1]) / 2, ASLEEP[1])
    span_ms = (steady[1] - steady[0]) * T * 1e3
    drift = {}
    for name in [*NODES, *UNITS, "vout"]:
        a, b = waves.sample_at(t, rec[name], list(steady))
        drift[name] = 1e3 * (b - a) / span_ms
    asleep_ms = (wake - en_fall) * T * 1e3
    hold = v_held - v_frozen
    longest = longest_sleep(1e3 * hold, drift["n3"], asleep_ms, HOLD_MV)

    print(f"hold_long_mv = {1e3 * hold:.4f}")
    print(f"na_drift_long_mv = {1e3 * (na_restart - na_stop):.4f}")
    print(f"wake_dev_long_mv = {1e3 * wake_dev:.4f}")
    wake_dev_nodes, _ = waves.wake_deviation(lad, None, x_stop, None, x_restart[None, :], [])
    print(f"wake_dev_nodes_long_mv = {1e3 * wake_dev_nodes:.4f}")
    for k in (1, 2, 3):
        print(f"s{k}_gap_long_mv = {1e3 * gap[k - 1]:.4f}")
    for k, name in enumerate(NODES):
        print(f"{name}_held_long_mv = {1e3 * (x_restart[k] - x_stop[k]):.4f}")
    for name, value in drift.items():
        print(f"{name}_drift_mv_per_ms = {value:.5f}")
    print(f"asleep_ms = {asleep_ms:.4f}")
    print(f"hold_max_sleep_ms = {longest:.3f}")
    print(f"wake_glitch_long_mv = {1e3 * wf['wake_glitch']:.4f}")
    print(f"wake_area_long_mvus = {1e9 * wf['wake_area']:.4f}")
    print(f"wake_area_signed_long_mvus = {1e9 * wf['wake_area_signed']:.4f}")
    print(f"ready_valid_long_mv = {1e3 * wf['ready_valid']:.4f}")
    print(f"wake_peak_long_mv = {1e3 * wf['wake_peak']:.4f}")
    print(f"entry_step_long_mv = {1e3 * wf['entry_step']:.4f}")
    print(f"wake_max_step_long_ns = {1e9 * wf['wake_max_step']:.2f}")


if __name__ == "__main__":
    main()
