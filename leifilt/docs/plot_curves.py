"""The datasheet's curves (small PNGs for doc/):

    python3 -m leifilt.docs.plot_curves step  FUNC_REC.txt VDD RUN_LABEL OUT.png
    python3 -m leifilt.docs.plot_curves dcerr VALUES.csv RUN_LABEL OUT.png
    python3 -m leifilt.docs.plot_curves wake  SLEEP_REC.txt RUN_LABEL OUT.png
    python3 -m leifilt.docs.plot_curves freq  SIM_DIR RUN_LABEL OUT.png

step:  VOUT of the func bench (25 % -> 50 % duty) against the ideal ladder's V3 for the same PWM.
dcerr: the dc_err rows of a values.csv against duty: nominal runs (the *_stretch rows) and every
       mismatch sample, at each corner, with the off-grid row at 40 %.
wake:  SLEEP (from the bench's schedule), EN, READY, RUN and VOUT around the wake of the sleep bench.
freq:  the model's frame-rate response G(f) and clock-rate H(z) with the points that
       leifilt/measure/curve_post.py printed (SIM_DIR/curves.sim.curve_f<F>/spec/curve_f<F>/tt/post.log, as
       `signoff sim curves/curves.toml curve_f<F> --corner tt` leaves them; SIM_DIR is build/signoff).
Each title names the run, the corner and the source.
"""

import csv
import pathlib
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from leifilt.design import freqresp
from leifilt.gen import stimuli as sched
from leifilt.design import ladder
from leifilt.measure import waves

T = ladder.T_CLK
F = ladder.FRAME
FROZEN = 52.9              # the sleep bench's RUN falls at CLK edge 52 (leifilt/measure/sleep_post.py)
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}


def _save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    print(f"wrote {out}")


def step(rec_path, vdd, label, out):
    rec = waves.read_wrdata(rec_path, ["v(vout)", "t0v"])
    t = (rec["time"] - waves.deck_t0(rec)) / T
    keep = t >= 0
    lad = ladder.design()
    p0, p1 = ladder.Pwm(0.25, vdd), ladder.Pwm(0.5, vdd)
    x = ladder.periodic_state(lad, p0)
    t0, v0 = ladder.waveform(lad, p0, x, F, steps=1)
    x1 = ladder.frame_affine(lad, p0)[0] @ x + ladder.frame_affine(lad, p0)[1]
    t1, v1 = ladder.waveform(lad, p1, x1, 8 * F, steps=1)
    tm = np.concatenate([t0[:-1], t1 + F])
    vm = np.concatenate([v0[:-1, 3], v1[:, 3]])
    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    ax.plot(t[keep] * T * 1e3, rec["v(vout)"][keep], lw=0.7, label="VOUT, transistors (drawn blocks extracted)")
    ax.step(tm * T * 1e3, vm, where="post", lw=0.9, ls="--", color="k", label="V3, model (ideal ladder)")
    ax.set_xlabel("time from the first clock (ms)")
    ax.set_ylabel("V")
    ax.set_title(f"Step response, duty 25 % -> 50 % at 0.125 ms, tt\n{label}", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower right")
    _save(fig, out)


def dcerr(values, label, out):
    rows = {}
    with open(values, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise SystemExit(f"{values}: not a signoff values.csv")
        for rec in reader:
            rows.setdefault(rec["row"], []).append((rec["where"], float(rec["value"])))
    duties = {"12p5": 12.5, "25": 25.0, "50": 50.0}
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    found = False
    for corner, colour in COLOURS.items():
        xs, ys = [], []
        for key, duty in duties.items():
            for where, v in rows.get(f"dc_err_{key}", []):
                if where.startswith(corner + " ") and "sample" in where:
                    xs.append(duty + {"tt": -0.6, "ss_cold": 0.0, "ff_hot": 0.6}[corner])
                    ys.append(v)
        ax.scatter(xs, ys, s=9, color=colour, alpha=0.5)
        nx, ny = [], []
        for key, duty in duties.items():
            for where, v in rows.get(f"dc_err_{key}_stretch", []):
                if where.split()[0] == corner:
                    nx.append(duty)
                    ny.append(v)
        for where, v in rows.get("dc_err_offgrid", []):
            if where.split()[0] == corner:
                ax.plot([40.0], [v], marker="D", ms=5, color=colour, mfc="none")
        if nx:
            found = True
            ax.plot(nx, ny, marker="o", color=colour, label=f"{corner}: nominal (line), 8 samples (dots)")
    if not found:
        raise SystemExit(f"{values}: no dc_err rows")
    for lim, style in ((15, "-"), (5, ":")):
        for s in (-1, 1):
            ax.axhline(s * lim, color="grey", lw=0.7, ls=style)
    ax.set_ylim(-16, 16)
    ax.set_xlabel("duty (%)  (open diamonds: 40 %, edges off the clock grid)")
    ax.set_ylabel("DC error (mV)")
    ax.set_title(f"DC error against duty x VDD, states preset, drawn blocks extracted; limits +-15 mV, stretch +-5 mV\n{label}",
                 fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    _save(fig, out)


def wake(rec_path, label, out):
    ch = "xana.xch."
    rec = waves.read_wrdata(rec_path, ["v(vout)", f"v({ch}n3)", "v(run)", "v(ready)", "v(en)", "t0v"])
    t = (rec["time"] - waves.deck_t0(rec)) / T
    wake_at = sched.WAKE_AT
    us = (t - wake_at) * T * 1e6
    before = waves.sample_at(t, rec["v(vout)"], [FROZEN])[0]     # the ladder frozen, the buffer still on
    dv = (rec["v(vout)"] - before) * 1e3
    sleep = np.where(t < wake_at, 1.2, 0.0)
    fig, axes = plt.subplots(2, 2, figsize=(7.2, 4.2), sharex="col", gridspec_kw={"height_ratios": [1, 1.3]})
    # the zoom shows the whole wake (VOUT's step at entry and its drift asleep included), the long
    # view the hold to 3 mV
    for col, (lo, hi, ylim) in enumerate(((-2, 12, (-15, 3)), (-10, 200, (-3, 3)))):
        win = (us >= lo) & (us <= hi)
        ax = axes[0, col]
        for k, (name, v) in enumerate((("SLEEP", sleep), ("EN", rec["v(en)"]), ("READY", rec["v(ready)"]),
                                       ("RUN", rec["v(run)"]))):
            ax.plot(us[win], v[win] / 1.2 * 0.8 + 1.1 * (3 - k), lw=0.9)
            ax.text(lo, 1.1 * (3 - k) + 0.25, name, fontsize=7, va="bottom")
        ax.set_yticks([])
        ax.grid(alpha=0.3)
        ax = axes[1, col]
        ax.plot(us[win], dv[win], lw=0.7)
        ax.set_ylim(*ylim)
        ax.set_xlabel("time from SLEEP falling (us)")
        ax.grid(alpha=0.3)
    axes[1, 0].set_ylabel("VOUT - VOUT at the stop (mV)")
    axes[0, 0].set_title("wake (zoom)", fontsize=8)
    axes[0, 1].set_title("wake to the restart of the clocks", fontsize=8)
    fig.suptitle(f"Wake after 2.1 ms asleep, tt, 85 C, 50 % duty, drawn blocks extracted, sequencer gates\n{label}",
                 fontsize=8)
    _save(fig, out)


def freq(log_dir, label, out):
    points = []
    for path in sorted(pathlib.Path(log_dir).glob("curves.sim.curve_f*/spec/curve_f*/tt/post.log")):
        f_hz = float(re.search(r"curve_f(\d+)", str(path)).group(1))
        vals = dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M))
        try:
            points.append((f_hz, *(float(vals[k]) for k in ("meas_gain_db", "meas_phase_deg",
                                                           "model_gain_db", "model_phase_deg"))))
        except KeyError as exc:
            raise SystemExit(f"{path}: no {exc}") from exc
    if not points:
        raise SystemExit(f"{log_dir}: no curve_f* post.log")
    lad = ladder.design()
    fs = np.logspace(0, np.log10(3000), 200)
    g = freqresp.frame_gain(lad, fs)
    h = ladder.h_of_z(lad, np.exp(2j * np.pi * fs * T))
    corner = ladder.corner_hz(lad)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    a1.semilogx(fs, 20 * np.log10(np.abs(g)), label="model G(f): duty sine -> output frame means")
    a1.semilogx(fs, 20 * np.log10(np.abs(h)), ls=":", color="grey", label="model H(z): input held each clock")
    a2.semilogx(fs, np.unwrap(np.angle(g)) * 180 / np.pi)
    a2.semilogx(fs, np.unwrap(np.angle(h)) * 180 / np.pi, ls=":", color="grey")
    p = np.array(points)
    a1.plot(p[:, 0], p[:, 1], "o", color="tab:red", label="transistors (extracted core), same stimulus")
    a2.plot(p[:, 0], np.where(p[:, 2] > 0, p[:, 2] - 360, p[:, 2]), "o", color="tab:red")
    a1.plot(p[:, 0], p[:, 3], "x", color="k", ms=5, label="model, same stimulus and window (large signal)")
    a2.plot(p[:, 0], np.where(p[:, 4] > 0, p[:, 4] - 360, p[:, 4]), "x", color="k", ms=5)
    a1.axvline(corner, color="k", lw=0.6)
    a1.text(corner * 1.05, -45, f"-3 dB at {corner:.1f} Hz (model)", fontsize=7)
    a1.set_ylabel("gain (dB)")
    a1.set_ylim(-60, 3)
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    for a in (a1, a2):
        a.grid(alpha=0.3, which="both")
    a1.legend(fontsize=7, loc="lower left")
    a1.set_title(f"Frequency response, duty 31.25 % +- 15 %, tt\n{label}", fontsize=8)
    _save(fig, out)


def main():
    args = sys.argv[1:]
    if not args:
        sys.exit(__doc__)
    kind, rest = args[0], args[1:]
    if len(rest) >= 3:                                   # the run's label, wrapped to the plot's width
        rest[-2] = textwrap.fill(rest[-2], 90)
    if kind == "step" and len(rest) == 4:
        step(rest[0], float(rest[1]), rest[2], rest[3])
    elif kind == "dcerr" and len(rest) == 3:
        dcerr(*rest)
    elif kind == "wake" and len(rest) == 3:
        wake(*rest)
    elif kind == "freq" and len(rest) == 3:
        freq(*rest)
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()
