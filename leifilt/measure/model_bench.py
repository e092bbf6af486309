"""The model bench: the real-number model (model/lf_filter.sv) against the extracted core.

The model's part (this file, product code tested in tests/test_model*.py):
- write_params:   a parameter file for lf_filter's +lf_params (lines "name value", SI units).
- run_model:      model/tb_lf_filter.sv in Icarus; node 1 and node 3 at every clock boundary.
- sine_fit:       offset and amplitude of a record at a known frequency (harmonics 2 and 3 fitted
                  beside it, so a distorted record is read at its fundamental).
- corner_search:  the -3 dB frequency of a falling response, by bisection on a log scale.
- model_corner:   the model's -3 dB corner from its own response: PWM pulses of duty
                  d_n = d0 + a sin(2 pi f n T) in clock period n, V3's amplitude over a x VDD,
                  normalised to the model's own DC gain (the same drive at constant duty d0 +- a),
                  as leifilt/design/ladder.py's corner_hz is normalised to H(1).
- model_tau1:     the model's first-section time constant from its own step response, fitted as the
                  transistors' (leifilt/measure/waves.py, fit_tau1).

The extracted core's part (main() runs it once for each corner and sample under signoff):
- benches/model_caps.sp: every switch open, each node held at 0.3125 VDD by a source and lifted
  by 0.2 V in turn: Cs_eff (s1..s3), C_eff (n1..n3) and C_aa (NA, isolation gate open) are each
  node's whole capacitance to everything held (units, switch junctions and overlaps, route and its
  coupling to the other nodes); R_aa is the PWM driver (pull-up, then pull-down), R_aa's strips
  and the closed isolation gate into NA held at 0.3125 VDD, the mean of up and down.
- the model with those values: corner_hz, and on nominal runs tau1_model_periods.
- benches/model_tau1.sp (nominal runs only; tau1_agree has no samples): node 1 of the extracted
  core after an input step, 64 periods (as the tau1 bench), fitted on the same measured ladder: tau1_tran_periods,
  and tau1_agree_pct = 100 (tau1_model / tau1_tran - 1).
"""

from __future__ import annotations

import math
import pathlib
import subprocess

import numpy as np

from leifilt import ROOT
from leifilt.design import ladder
from leifilt.measure import waves
from leifilt.measure.ngspice import place_deck, run_ngspice, spiceinit

MODEL_SOURCES = [ROOT / "model" / "lf_filter.sv", ROOT / "model" / "tb_lf_filter.sv"]
PARAM_NAMES = ("vdd", "raa", "caa", "cs1", "cs2", "cs3", "c1", "c2", "c3", "vos")

# the model's drive
DUTY = 0.25                 # mean duty of the sine drive: every pulse stays inside phi1
AMP = 0.2                   # duty amplitude
SETTLE_PERIODS = 6000       # 15 slowest time constants of the design ladder (400 periods)
MIN_FIT_PERIODS = 1000      # at least this many boundaries and one whole cycle are fitted
CORNER_BOUNDS = (20.0, 500.0)   # Hz
CORNER_REL_TOL = 1e-5


# ---- RUNNING THE MODEL

def compile_model(out_dir):
    """Compile the model bench into out_dir/tb_lf_filter.vvp; fails if Icarus fails."""
    out = pathlib.Path(out_dir) / "tb_lf_filter.vvp"
    cmd = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(out), *map(str, MODEL_SOURCES)]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0 or not out.is_file():
        raise RuntimeError(f"iverilog failed: {res.stderr.strip()}")
    return out


def write_params(path, lad, vdd, vos=0.0):
    """The parameter file of a ladder (leifilt/design/ladder.py's Ladder) at supply vdd."""
    values = dict(vdd=vdd, raa=lad.raa, caa=lad.caa, cs1=lad.cs[0], cs2=lad.cs[1], cs3=lad.cs[2],
                  c1=lad.c[0], c2=lad.c[1], c3=lad.c[2], vos=vos)
    if not all(math.isfinite(v) for v in values.values()):
        raise ValueError("model parameters must be finite")
    path = pathlib.Path(path)
    path.write_text("".join(f"{k} {values[k]:.12e}\n" for k in PARAM_NAMES))
    return path


def parse_model_output(text):
    """(n, v1, v3) arrays from the bench's "v n V1 V3" lines; it must end with "done", and the
    boundaries must follow one another."""
    rows, done = [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "v":
            if done or len(fields) != 4:
                raise ValueError(f"model output: garbled line '{line}'")
            try:
                rows.append((int(fields[1]), float(fields[2]), float(fields[3])))
            except ValueError as exc:
                raise ValueError(f"model output: garbled line '{line}'") from exc
        elif fields[0] == "done":
            done = True
    if not done or len(rows) < 2:
        raise ValueError("model output: no record or no 'done' (the run did not finish)")
    a = np.array(rows)
    if not np.all(np.isfinite(a)) or np.any(np.diff(a[:, 0]) != 1):
        raise ValueError("model output: non-finite values or missing boundaries")
    return a[:, 0].astype(int), a[:, 1], a[:, 2]


def run_model(vvp, params, *args):
    """Run the compiled bench with a parameter file and plusargs; (n, v1, v3)."""
    cmd = ["vvp", "-n", str(vvp), f"+lf_params={params}", *args]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0 or "FATAL" in res.stdout or "FATAL" in res.stderr:
        raise RuntimeError(f"model run failed: {(res.stdout + res.stderr).strip()[-400:]}")
    return parse_model_output(res.stdout)


# ---- MEASUREMENTS

def sine_fit(n, y, cycles_per_period):
    """(offset, amplitude) of y(n) at the frequency cycles_per_period (cycles a sample), least
    squares with harmonics 2 and 3 beside the fundamental.  At least one whole cycle is needed."""
    n, y = waves._finite(n, y, name="sine_fit")
    f = float(cycles_per_period)
    if not 0 < f < 1 / 6:
        raise ValueError("sine_fit: the frequency must lie in 0 .. 1/6 cycle a sample")
    if (n[-1] - n[0]) * f < 1 or n.size < 8:
        raise ValueError("sine_fit: less than one whole cycle")
    cols = [np.ones_like(n)]
    for k in (1, 2, 3):
        cols += [np.cos(2 * np.pi * k * f * n), np.sin(2 * np.pi * k * f * n)]
    coef, *_ = np.linalg.lstsq(np.stack(cols, axis=1), y, rcond=None)
    return float(coef[0]), float(math.hypot(coef[1], coef[2]))


def corner_search(gain, lo, hi, rel_tol=CORNER_REL_TOL):
    """f where gain(f) (normalised to 1 at DC) crosses 1/sqrt(2), by bisection on a log scale;
    gain must fall through the target between lo and hi, else ValueError."""
    if not 0 < lo < hi or not rel_tol > 0:
        raise ValueError("corner_search: need 0 < lo < hi and a positive tolerance")
    target = 1 / math.sqrt(2)
    g_lo, g_hi = gain(lo), gain(hi)
    if not (math.isfinite(g_lo) and math.isfinite(g_hi) and g_lo > target > g_hi):
        raise ValueError(f"corner_search: the gain ({g_lo:.4g} at {lo:g}, {g_hi:.4g} at {hi:g}) "
                         "does not fall through -3 dB between the bounds")
    while hi / lo > 1 + rel_tol:
        mid = math.sqrt(lo * hi)
        g = gain(mid)
        if not math.isfinite(g):
            raise ValueError("corner_search: non-finite gain")
        lo, hi = (mid, hi) if g > target else (lo, mid)
    return math.sqrt(lo * hi)


def model_dc_gain(vvp, params, vdd, duty=DUTY, amp=AMP):
    """The model's small-signal DC gain: settled V3 at constant duty duty+amp and duty-amp."""
    settled = []
    for d in (duty + amp, duty - amp):
        _, _, v3 = run_model(vvp, params, "+mode=sine", f"+periods={SETTLE_PERIODS}", f"+skip={SETTLE_PERIODS - 1}",
                             "+freq=0", f"+duty={d}", "+amp=0")
        if abs(v3[-1] - v3[-2]) > 1e-9 * vdd:
            raise ValueError("model DC run did not settle")
        settled.append(v3[-1])
    return (settled[0] - settled[1]) / (2 * amp * vdd)


def model_gain(vvp, params, vdd, freq, period=ladder.T_CLK, duty=DUTY, amp=AMP):
    """|V3| / (amp x VDD) at freq (Hz) of the model's sine-duty drive."""
    f = freq * period
    fit = max(MIN_FIT_PERIODS, int(math.ceil(1.0 / f)) + 1)
    n, _, v3 = run_model(vvp, params, "+mode=sine", f"+periods={SETTLE_PERIODS + fit}", f"+skip={SETTLE_PERIODS}",
                         f"+freq={freq!r}", f"+duty={duty}", f"+amp={amp}")
    _, a = sine_fit(n, v3, f)
    return a / (amp * vdd)


def model_corner(vvp, params, vdd, bounds=CORNER_BOUNDS):
    """The model's -3 dB corner in Hz (normalised to its DC gain)."""
    dc = model_dc_gain(vvp, params, vdd)
    if not dc > 0:
        raise ValueError("model DC gain is not positive")
    return corner_search(lambda f: model_gain(vvp, params, vdd, f) / dc, *bounds)


def model_tau1(vvp, params, vdd, lad, periods):
    """tau1 (periods) of the model's step response, fitted on lad as the transistors' is."""
    _, v1, _ = run_model(vvp, params, "+mode=step", f"+periods={periods}")
    return waves.fit_tau1(v1, vdd, lad)


# ---- THE EXTRACTED CORE: capacitances, R_aa, tau1 (benches/model_caps.sp, benches/model_tau1.sp)

CAPS_DECK = ROOT / "benches" / "model_caps.sp"
TAU1_DECK = ROOT / "benches" / "model_tau1.sp"
CAP_NODES = ("na", "s1", "s2", "s3", "n1", "n2", "n3")    # window k from (1 + k) us
CAP_RISE = 0.2e-6           # s, each node's rise (and fall) in model_caps.sp
CAP_DV = 0.2                # V
VH_SHARE = 0.3125           # nodes held at this share of VDD
R_UP_WINDOW = (8.5e-6, 8.99e-6)     # driver high, NA held at vh
R_DN_WINDOW = (9.5e-6, 9.99e-6)     # driver low
TAU1_PERIODS = 64           # model_tau1.sp runs t0 + 64 T + 1 us (the tau1 bench's 64 periods)
TAU1_T0 = 4e-6              # s, the first CK rising edge (RUN and VIN rise)
EARLY = 0.02                # node 1 is sampled this many periods before each CK rising edge
VDDL_EDGE = 1e-9


def ramp_capacitance(t, i, start, rise=CAP_RISE, dv=CAP_DV):
    """C of a node that a source at its node lifts by dv in `rise` from `start` and brings back in
    the next `rise`: C = I / (dV/dt) over the middle 60 % of each slope (the source's current runs
    out of its + terminal while it charges the node).  The two slopes must agree within 1 %."""
    slope = dv / rise
    up = -window_mean(t, i, start + 0.2 * rise, start + 0.8 * rise) / slope
    down = window_mean(t, i, start + 1.2 * rise, start + 1.8 * rise) / slope
    if not (up > 0 and down > 0) or abs(up / down - 1) > 0.01:
        raise ValueError(f"ramp_capacitance: rise and fall disagree ({up:.4g} F, {down:.4g} F)")
    return (up + down) / 2


def window_mean(t, v, lo, hi):
    return waves.window_mean(t, v, lo, hi)


def drive_resistance(i_up, i_down, vdd, vh):
    """(R up, R down) of the driver and R_aa into a node held at vh: the current into the holding
    source is (VDD - vh) / R_up with the driver high and -vh / R_down with it low."""
    if not (0 < vh < vdd) or not (i_up > 0 and i_down < 0):
        raise ValueError("drive_resistance: the driver's currents have the wrong sign")
    return (vdd - vh) / i_up, vh / -i_down


def clock_pwl(vddl, t0=TAU1_T0, periods=TAU1_PERIODS + 1, period=ladder.T_CLK, edge=VDDL_EDGE):
    """The CK source of model_tau1.sp: low until t0, then rising at t0 + n T and falling at
    t0 + (n + 1/2) T, edges of `edge`."""
    pts = [(0.0, 0.0)]
    for n in range(periods):
        r = t0 + n * period
        f = r + period / 2
        pts += [(r, 0.0), (r + edge, vddl), (f, vddl), (f + edge, 0.0)]
    body = " ".join(f"{a:.10g} {b:.6g}" for a, b in pts)
    return f"* written by leifilt/measure/model_bench.py\nVCLK clk_s 0 pwl({body})\n"


def measure_core(rec, vdd):
    """{cs1..cs3, c1..c3, caa (F), raa, r_up, r_dn (ohm)} from model_caps.sp's record."""
    t = rec["time"]
    caps = {}
    for k, node in enumerate(CAP_NODES):
        caps[node] = ramp_capacitance(t, rec[f"i(v{node})"], (1 + k) * 1e-6)
    vh = VH_SHARE * vdd
    r_up, r_dn = drive_resistance(window_mean(t, rec["i(vna)"], *R_UP_WINDOW),
                                  window_mean(t, rec["i(vna)"], *R_DN_WINDOW), vdd, vh)
    return dict(caa=caps["na"], cs1=caps["s1"], cs2=caps["s2"], cs3=caps["s3"], c1=caps["n1"],
                c2=caps["n2"], c3=caps["n3"], r_up=r_up, r_dn=r_dn, raa=(r_up + r_dn) / 2)


def ladder_of(m):
    """The model's ladder from measured values; fails on values far from the design (a broken run)."""
    lad = ladder.Ladder(cs=(m["cs1"], m["cs2"], m["cs3"]), c=(m["c1"], m["c2"], m["c3"]), caa=m["caa"], raa=m["raa"])
    ref = ladder.design()
    pairs = list(zip(lad.cs + lad.c + (lad.caa, lad.raa), ref.cs + ref.c + (ref.caa, ref.raa)))
    if not all(0.5 < a / b < 2 for a, b in pairs):
        raise ValueError(f"measured ladder not plausible: {lad}")
    return lad


def transistor_v1(rec, vdd, periods=TAU1_PERIODS):
    """Node 1 just before each CK rising edge 0..periods of model_tau1.sp, phases checked first."""
    t = (rec["time"] - TAU1_T0) / ladder.T_CLK
    up = rec["time"] >= 1e-6
    waves.check_phases(t[up], rec["v(p1)"][up], rec["v(p2)"][up], vdd, rec["v(p1b)"][up], rec["v(p2b)"][up])
    return waves.sample_at(t, rec["v(n1)"], np.arange(periods + 1) - EARLY)


def main():
    """The model bench at one corner and sample (signoff sets SIGNOFF_*); prints name = number."""
    import os

    env = os.environ
    run = pathlib.Path(env["SIGNOFF_DIR"])
    vdd, vddl = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDL"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    (run / ".spiceinit").write_text(spiceinit(env.get("PDK_ROOT", "")))

    # capacitances and R_aa
    run_ngspice(run, "model_caps.sp", place_deck(CAPS_DECK, header, netlist))
    names = [f"i(v{n})" for n in CAP_NODES]
    m = measure_core(waves.read_wrdata(run / "model_caps_rec.txt", names), vdd)
    lad = ladder_of(m)

    # the model with them
    vvp = compile_model(run)
    params = write_params(run / "lf_params.txt", lad, vdd)
    corner = model_corner(vvp, params, vdd)

    for k in (1, 2, 3):
        print(f"cs{k}_ff = {m[f'cs{k}'] * 1e15:.3f}")
    for k in (1, 2, 3):
        print(f"c{k}_pf = {m[f'c{k}'] * 1e12:.4f}")
    print(f"caa_pf = {m['caa'] * 1e12:.4f}")
    print(f"raa_kohm = {m['raa'] / 1e3:.3f}")
    print(f"raa_up_kohm = {m['r_up'] / 1e3:.3f}")
    print(f"raa_dn_kohm = {m['r_dn'] / 1e3:.3f}")
    print(f"corner_hz = {corner:.4f}")
    print(f"corner_exact_hz = {ladder.corner_hz(lad):.4f}")
    if env.get("SIGNOFF_SEED", "").strip():
        # a mismatch sample: tau1_agree has no samples and is judged at nominal only
        return
    # the first section: the model, and the transistors
    tau_model = model_tau1(vvp, params, vdd, lad, TAU1_PERIODS)
    (run / "model_clk.inc").write_text(clock_pwl(vddl))
    run_ngspice(run, "model_tau1.sp", place_deck(TAU1_DECK, header, netlist))
    rec = waves.read_wrdata(run / "model_tau1_rec.txt", ["v(n1)", "v(p1)", "v(p2)", "v(p1b)", "v(p2b)"])
    tau_tran = waves.fit_tau1(transistor_v1(rec, vdd), vdd, lad)
    print(f"tau1_model_periods = {tau_model:.4f}")
    print(f"tau1_tran_periods = {tau_tran:.4f}")
    print(f"tau1_agree_pct = {100 * (tau_model / tau_tran - 1):.4f}")


if __name__ == "__main__":
    main()
