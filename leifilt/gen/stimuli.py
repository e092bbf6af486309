"""Write benches/stim_<bench>.inc: the clock and PWM sources of the whole-circuit benches as
explicit piecewise-linear waveforms, one breakpoint per edge.

Why: with ngspice's PULSE source (and PWL with repeat) the whole circuit stopped with "timestep too
small" exactly at some CLK edges (the 4th, 10th, 13th ... after the start, with either
integration method), while the same edges typed out as explicit PWL points ran through.  It is not
a cure for every case: tau1 at ff_hot failed so later, until its inputs got their wire
capacitance (doc/failures.md).  Every edge here is 1 ns long and starts at the instant the bench's timing
names; levels are {vddl} (the 1.2 V domain).  Times in the files are in seconds.
Run from the project root:  python3 -m leifilt.gen.stimuli [--check]
"""

from leifilt import ROOT
from leifilt.design import ladder
from leifilt.gen import generated

T = ladder.T_CLK          # 3.90625 us
FRAME = ladder.FRAME      # 32 clock periods
EDGE = 1e-9
BENCHES = ROOT / "benches"


def pulses(highs):
    """PWL points of a 0/{vddl} waveform that is high over each (start, stop) in highs (seconds):
    it starts rising at start, is high 1 ns later, starts falling at stop."""
    pts = [(0.0, "0")]
    for start, stop in highs:
        if start <= pts[-1][0] or stop <= start + EDGE:
            raise ValueError("pulses must be ordered, apart and longer than an edge")
        pts += [(start, "0"), (start + EDGE, "{vddl}"), (stop, "{vddl}"), (stop + EDGE, "0")]
    return pts


def clock(first_rise, periods, skip=(), late=0.0, late_from=None):
    """CLK high in the first half of each period n = 0 .. periods-1 from first_rise, except n in skip;
    from period late_from on, every edge comes `late` periods later."""
    def start(n):
        return first_rise + (n + (late if late_from is not None and n >= late_from else 0.0)) * T
    return pulses([(start(n), start(n) + T / 2) for n in range(periods) if n not in skip])


def pwm(t0, frames, high_periods, rise=0.0):
    """PWM high for high_periods(k) clock periods in frame k, rising rise periods after the frame's
    first CK rising edge t0 + 32 k T."""
    out = []
    for k in range(frames):
        h = high_periods(k)
        if h > 0:
            start = t0 + (k * FRAME + rise) * T
            out.append((start, start + h * T))
    return pulses(out)


def source(name, node, pts, ref="0"):
    lines, cur = [], f"{name} {node} {ref} pwl("
    for t, v in pts:
        item = f"{t:.12g} {v} "
        if len(cur) + len(item) > 100:
            lines.append(cur.rstrip())
            cur = "+ "
        cur += item
    lines.append(cur.rstrip() + ")")
    return "\n".join(lines)


# The sleep bench, in clock periods of the CLK grid (rising edges at 1 us + n T); the sequencer
# restarts RUN 4 edges after the CLK edge before a PWM rise (two synchroniser flops, the history
# flop, the counter), so with PWM rising 0.25 T after edge 4 RUN first rises at edge 8 (t0).
SEQ_PWM_RISE = 4.25          # first PWM rising edge; frames every 32 T after it
SLEEP_AT = 50.5              # SLEEP rises (PWM's high half): RUN falls at edge 52 (stop phase 12)
CLK_STOP = 55                # last CLK rising edge 54: CLK stops in the low half after READY fell
CLK_RESUME = 582             # CLK runs again from edge 582
WAKE_AT = SEQ_PWM_RISE + 18 * FRAME + 4     # 584.25: SLEEP falls in PWM's high half, 533.75 T asleep
SLEEP_END = 693              # RUN rises again at edge 628; two frames observed to edge 692
R13_LATE = 0.9               # design review R13's case: CLK resumed this many periods late


def sleep_pwm(t_grid, first_rise=SEQ_PWM_RISE, sleep_at=SLEEP_AT, wake_at=WAKE_AT, end=SLEEP_END):
    """PWM of a sleep bench: 50 %, stopped high from SLEEP, resumed at its old phase before the
    wake (one long high pulse from the rise before SLEEP to the natural fall of the wake's frame)."""
    highs = []
    for k in range(int(end // FRAME) + 1):
        rise = first_rise + k * FRAME
        if sleep_at < rise < wake_at:
            continue                               # stuck high: the pulse of SLEEP's frame goes on
        if rise < sleep_at < rise + FRAME:         # SLEEP's frame: high until the wake frame's fall
            wake_frame = first_rise + ((wake_at - first_rise) // FRAME) * FRAME
            highs.append((rise, wake_frame + FRAME / 2))
        elif rise < end:
            highs.append((rise, rise + FRAME / 2))
    return pulses([(t_grid + a * T, t_grid + b * T) for a, b in highs])


# The 25 ms sleep bench (design review W4, W5): EN and RUN from bench sources through the real level
# shifters (as func and dcerr), no sequencer, as few clocked periods as the rows need, on a CLK grid
# from t0 = 4 us (edge 0).  12.5 % duty, PWM rising 4.25 T after edge 0 + 32 k T: the states are
# preset to that phase's periodic state (lf_state(g)_p125e) and RUN rises at edge 0; RUN falls at
# edge 2, 2.25 T before the frame's PWM rise, where NA sits lowest (0.024 VDD), and PWM stays low
# from there (stopped low: the isolation gate's worst leakage, design review W4); EN falls at edge 3
# (the sequencer's one clock); CLK's last edge 4.  201 frames on, CLK runs again from edge 6428, EN
# rises (the wake) at 6430.25 T (0.75 T before a CLK edge, as the 2 ms bench's wake), and RUN rises
# again at edge 6434, the stop's clock of the frame; PWM's next rise, at its old phase, would come
# at 6436.25 T, after the run's end.  Nothing after the restart is simulated.
LONG_T0 = 4e-6
LONG_STOP = 2                # RUN falls at this CLK edge
LONG_EN_OFF = 3              # EN falls (the buffer and the bias off)
LONG_CLK_STOP = 5            # last CLK rising edge 4
LONG_FRAMES = 201
LONG_RESTART = LONG_STOP + LONG_FRAMES * FRAME         # 6434: RUN rises again
LONG_WAKE_AT = LONG_RESTART - 3.75                     # 6430.25: EN rises, 6427.25 T = 25.106 ms after it fell
LONG_CLK_RESUME = LONG_RESTART - 6                     # 6428
LONG_END = LONG_RESTART + 1                            # CLK's periods to edge 6434 (the source's last)
LONG_EDGE = 0.3e-9           # RUN and EN change this long after their CLK edge (a flop's clock-to-output)


def steps(t0, changes, start=None):
    """PWL points of a 0/{vddl} level that starts low (or rises to high over the supplies' 0.2 us
    ramp, start="high") and toggles at each time in changes (periods from t0, a 1 ns edge each)."""
    pts, level = [(0.0, "0")], "0"
    if start == "high":
        pts, level = [(0.0, "0"), (0.2e-6, "{vddl}")], "{vddl}"
    for c in changes:
        t = t0 + c * T
        new = "{vddl}" if level == "0" else "0"
        pts += [(t, level), (t + EDGE, new)]
        level = new
    return pts


def long_sources(copy):
    """CLK, RUN and EN of one copy of the 25 ms bench, against the copy's own VSS (vss<copy>)."""
    ref = f"vss{copy}"
    t0 = LONG_T0
    return [source(f"VCLK{copy.upper()}", f"clk_s{copy}", clock(t0, LONG_END, skip=range(LONG_CLK_STOP, LONG_CLK_RESUME)), ref),
            source(f"VRUN{copy.upper()}", f"run_s{copy}",
                   steps(t0 + LONG_EDGE, [0, LONG_STOP, LONG_RESTART]), ref),
            source(f"VEN{copy.upper()}", f"en_s{copy}",
                   steps(t0 + LONG_EDGE, [LONG_EN_OFF, LONG_WAKE_AT], start="high"), ref)]


def stimuli():
    t_a = 4e-6               # func, dcerr, tau1: first CK rising edge (t0), where RUN rises
    t_b = 1e-6               # sleep, idd: CLK grid from 1 us; RUN rises at edge 8 (t0 = 1 us + 8 T)
    return {
        "func": [source("VCLK", "clk_s", clock(t_a, 9 * FRAME + 2)),
                 source("VPWM", "pwm_s", pwm(t_a, 10, lambda k: 8 if k == 0 else 16))],
        "dcerr": [source("VCLK", "clk_s", clock(t_a, 46))]
                 + [source(f"VP{i}", f"pwm{i}", pwm(t_a, 2, lambda k, h=h: h))
                    for i, h in enumerate((4, 8, 16), start=1)],
        # the off-grid duty alone (its row is judged on nominal runs, so the 24 mismatch runs of
        # dcerr carry three channels, not four): 12.8 periods high, rising 0.37 T after a CK edge
        "dcoff": [source("VCLK", "clk_s", clock(t_a, 46)),
                  source("VP4", "pwm4", pwm(t_a, 2, lambda k: 12.8, rise=0.37))],
        "tau1": [source("VCLK", "clk_s", clock(t_a, 66))],
        "sleep": [source("VCLK", "clk_s", clock(t_b, SLEEP_END, skip=range(CLK_STOP, CLK_RESUME))),
                  source("VPWM", "pwm_s", sleep_pwm(t_b))],
        "sleep_long": long_sources("a") + long_sources("b"),
        # design review R13, run once outside CI (make sleep-r13): CLK comes back 0.9 T late against PWM
        "sleep_r13": [source("VCLK", "clk_s", clock(t_b, SLEEP_END - 1, skip=range(CLK_STOP, CLK_RESUME),
                                                    late=R13_LATE, late_from=CLK_RESUME)),
                      source("VPWM", "pwm_s", sleep_pwm(t_b))],
        "idd": [source("VCLK", "clk_s", clock(t_b, 8 + FRAME + 4)),
                source("VPWM", "pwm_s", pwm(t_b, 2, lambda k: 16, rise=SEQ_PWM_RISE))],
    }


DECKS = {"idd": "benches/idd_vdd.sp and benches/idd_seq.sp"}     # a stimulus shared by two decks


def text(bench, sources):
    head = [f"* GENERATED by leifilt/gen/stimuli.py for {DECKS.get(bench, f'benches/{bench}.sp')}; do not edit.",
            "* Clock and PWM sources as explicit PWL (one breakpoint an edge, 1 ns edges, 0/{vddl})."]
    return "\n".join(head + sources) + "\n"


def main():
    generated.write_or_check(
        "leifilt/gen/stimuli.py", __doc__.splitlines()[0],
        lambda: {BENCHES / f"stim_{bench}.inc": text(bench, sources) for bench, sources in stimuli().items()})


if __name__ == "__main__":
    main()
