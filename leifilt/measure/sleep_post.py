"""Post script of the sleep bench: hold, wake, ready time, restart phase and NA's hold.

Reads sleep_rec.txt that benches/sleep.sp wrote in $SIGNOFF_DIR, with the CLK grid's start tg
beside it; VDD and VDDL from $SIGNOFF_VDD, $SIGNOFF_VDDL.  Times in clock periods from tg; the
schedule is leifilt/gen/stimuli.py's (RUN falls at edge STOP and should rise again at edge RESTART, the
same clock of the frame; restart_slip_periods says where it rose).
  step_mv         VOUT just before the restart less VOUT just after the ladder froze (hold_step).
  settle_us       from SLEEP falling until VOUT stays within 1 mV of its value held before the
                  restart (its mean over the 4 periods before it) (wake_settle).
  ready_us        READY rising (VDDL/2) after SLEEP falling.
  wake_dev_mv     peak frame-mean deviation of VOUT after the restart against the orbit before the
                  sleep: the two frames observed, then the state error at the restart projected
                  through the frame map (or, if the restart slipped against PWM, the last states'
                  own orbit carried on) (leifilt/measure/waves.py, wake_deviation; design review R3, R4).
  na_drift_mv     the anti-alias node NA at the restart less NA at the stop.
  en_asleep_max_v how far the bias and buffer enable is from off while CLK is stopped (once READY
                  fell), read at lf_bias's pins after the EN shifter: the larger of ENH and
                  VDD - ENHB (design review LD2); en_in_asleep_max_v: the 1.2 V EN itself.
  wake_glitch_mv  VOUT's largest excursion outside the band between its value when SLEEP falls and
                  v_frozen (VOUT before the sleep: at STOP + 0.9 T, the ladder frozen and the buffer
                  still on), from SLEEP falling to READY rising; 0 if it stays inside (wake_glitch).
  wake_area_mvus  the integral of |VOUT - v_frozen| dt from SLEEP falling to 10 us after it (wake_area);
                  wake_area_signed_mvus the integral of VOUT - v_frozen over the same window.
  ready_valid_mv  the largest |VOUT - v_frozen| from one clock period after SLEEP falls (the earliest
                  READY) to 10 us after it (ready_valid).
  wake_peak_mv    VOUT - v_frozen at its largest magnitude, with its sign, SLEEP falling to 10 us.
  entry_step_mv   VOUT one clock period after EN falls at sleep entry (EN through VDDL/2, the
                  buffer off), less v_frozen: the fast step is over within 0.1 T and what follows
                  is the slow drift of the held output (design review DL8).
  The wake figures need the record dense over the wake's transient: the post fails if any time
  step over the first microsecond after SLEEP falls is longer than 0.2 us (wake_max_step_ns).
Also: held_n3_mv, bias_ready_us (VDD - VBP within 2 % of its running value), buffer_ready_us
(VOUT - N3 back within 1 mV of its value before sleep), idd_sleep_ua, the restart edge seen.
"""

import os
import pathlib

import numpy as np

from leifilt.design import ladder
from leifilt.gen import stimuli as sched
from leifilt.measure import waves

T = ladder.T_CLK
F = ladder.FRAME
STOP = 52                    # RUN falls at this CLK edge
RESTART = STOP + 18 * F      # and rises again at this one (the same clock of the frame)
EARLY = 0.02                 # boundary states are read this many periods before an edge
FROZEN = STOP + 0.9          # the ladder is frozen, the buffer still on
ASLEEP = (sched.CLK_STOP + 1, sched.CLK_RESUME - 1)     # CLK stopped and READY low
WAKE_WINDOW = 10e-6          # wake_area, ready_valid and wake_peak from SLEEP falling to this after it
DENSE = (1e-6, 0.2e-6)       # over this time after the wake, no record step may be longer than this


def wake_figures(t, vout, v_before, wake, ready, en_fall):
    """The wake's and the entry's figures in volts and volt-seconds (t in clock periods): wake_glitch,
    wake_area, wake_area_signed, ready_valid, wake_peak, entry_step, wake_max_step (seconds).  Fails
    (SystemExit) if the record is too sparse over the wake's first microsecond."""
    end = wake + WAKE_WINDOW / T
    max_step = waves.largest_step(t, wake, wake + DENSE[0] / T) * T
    if max_step > DENSE[1]:
        raise SystemExit(f"sleep: the record steps {1e9 * max_step:.0f} ns within {1e6 * DENSE[0]:g} us "
                         f"of the wake (at most {1e9 * DENSE[1]:.0f} ns): too sparse for the wake's figures")
    if not wake < ready < end:
        raise SystemExit(f"sleep: READY rose {(ready - wake) * T * 1e6:.3f} us after the wake, outside its window")
    v_wake = float(waves.sample_at(t, vout, [wake])[0])
    area, signed = waves.deviation_area(t, vout, v_before, wake, end)
    return {"wake_glitch": waves.band_excursion(t, vout, v_wake, v_before, wake, ready),
            "wake_area": area * T, "wake_area_signed": signed * T,
            "ready_valid": abs(waves.peak_deviation(t, vout, v_before, wake + 1.0, end)),
            "wake_peak": waves.peak_deviation(t, vout, v_before, wake, end),
            "entry_step": float(waves.sample_at(t, vout, [en_fall + 1.0])[0]) - v_before,
            "wake_max_step": max_step}


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    ch = "xana.xch."
    nodes = [f"v({ch}xcore.na)", f"v({ch}n1)", f"v({ch}n2)", f"v({ch}n3)"]
    names = ["v(vout)", *nodes, "v(run)", "v(ready)", "v(en)", "v(xana.vbp)", "v(xana.enh)", "v(xana.enhb)", "i(vdd)", "i(vddl)", "t0v", "latev"]
    rec = waves.read_wrdata(run / "sleep_rec.txt", names)
    t = (rec["time"] - waves.deck_t0(rec)) / T
    vout, n3, na = rec["v(vout)"], rec[f"v({ch}n3)"], rec[f"v({ch}xcore.na)"]
    wake = sched.WAKE_AT
    late = float(rec["latev"][0])      # CLK's edges after the wake come this many periods late (R13 run)
    restart_seen = waves.rising_crossing(t, rec["v(run)"], vddl / 2, wake)
    restart = round(restart_seen - late) + late          # the CLK edge where RUN rose
    if not wake < restart < wake + 2 * F + 8:
        raise SystemExit(f"sleep: RUN rose again at {restart_seen:.3f} T, outside the two frames after the wake")

    def state(edge):
        return np.array([waves.sample_at(t, rec[n], [edge - EARLY])[0] for n in nodes])

    x_pre, x_stop = state(STOP - F), state(STOP)
    x_after = np.array([state(restart + k * F) for k in range(3)])
    mean_pre = waves.frame_mean(t, vout, STOP - F)
    means_after = [waves.frame_mean(t, vout, restart + k * F) for k in range(2)]
    slip = restart - (RESTART + late)
    wake_dev, measured = waves.wake_deviation(ladder.design(), x_pre, x_stop, mean_pre, x_after, means_after,
                                                slipped=abs(slip) > 0.05)

    before = restart - EARLY
    v_frozen, v_held = waves.sample_at(t, vout, [FROZEN, before])
    n3_frozen, n3_held = waves.sample_at(t, n3, [FROZEN, before])
    na_stop, na_restart = waves.sample_at(t, na, [FROZEN, before])
    held = waves.window_mean(t, vout, restart - 4.0, before)
    settle = waves.settle_time(t[t < before], vout[t < before], wake, held, 1e-3) * T
    ready_at = waves.rising_crossing(t, rec["v(ready)"], vddl / 2, wake)
    ready = (ready_at - wake) * T
    en_fall = waves.falling_crossing(t, rec["v(en)"], vddl / 2, STOP)
    if not STOP < en_fall < ASLEEP[0]:
        raise SystemExit(f"sleep: EN fell at {en_fall:.3f} T, not between the stop and the CLK stop")
    wf = wake_figures(t, vout, v_frozen, wake, ready_at, en_fall)
    vbp_gap = vdd - rec["v(xana.vbp)"]
    running = waves.window_mean(t, vbp_gap, restart - 4.0, before)
    bias_ready = waves.settle_time(t[t < before], vbp_gap[t < before], wake, running, 0.02 * running) * T
    buffer_ready = waves.settle_time(t[t < before], (vout - n3)[t < before], wake, v_frozen - n3_frozen, 1e-3) * T
    asleep = (t >= ASLEEP[0]) & (t <= ASLEEP[1])
    en_in_max = float(np.max(rec["v(en)"][asleep]))
    en_max = float(max(np.max(rec["v(xana.enh)"][asleep]), np.max(vdd - rec["v(xana.enhb)"][asleep])))
    idd_sleep = -waves.window_mean(t, rec["i(vdd)"] + rec["i(vddl)"], *ASLEEP)
    print(f"step_mv = {1e3 * (v_held - v_frozen):.4f}")
    print(f"held_n3_mv = {1e3 * (n3_held - n3_frozen):.4f}")
    print(f"settle_us = {1e6 * settle:.4f}")
    print(f"ready_us = {1e6 * ready:.4f}")
    print(f"restart_slip_periods = {slip:.3f}")
    print(f"wake_dev_mv = {1e3 * wake_dev:.4f}")
    print(f"wake_dev_f0_mv = {1e3 * measured[0]:.4f}")
    print(f"wake_dev_f1_mv = {1e3 * measured[1]:.4f}")
    print(f"na_drift_mv = {1e3 * (na_restart - na_stop):.4f}")
    print(f"bias_ready_us = {1e6 * bias_ready:.4f}")
    print(f"buffer_ready_us = {1e6 * buffer_ready:.4f}")
    print(f"en_asleep_max_v = {en_max:.6f}")
    print(f"en_in_asleep_max_v = {en_in_max:.6f}")
    print(f"idd_sleep_ua = {1e6 * idd_sleep:.5f}")
    print(f"wake_glitch_mv = {1e3 * wf['wake_glitch']:.4f}")
    print(f"wake_area_mvus = {1e9 * wf['wake_area']:.4f}")
    print(f"wake_area_signed_mvus = {1e9 * wf['wake_area_signed']:.4f}")
    print(f"ready_valid_mv = {1e3 * wf['ready_valid']:.4f}")
    print(f"wake_peak_mv = {1e3 * wf['wake_peak']:.4f}")
    print(f"entry_step_mv = {1e3 * wf['entry_step']:.4f}")
    print(f"wake_max_step_ns = {1e9 * wf['wake_max_step']:.2f}")


if __name__ == "__main__":
    main()
