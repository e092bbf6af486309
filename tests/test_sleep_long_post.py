"""leifilt.measure.sleep_long_post, the 25 ms sleep bench's post: a record with known drifts, hold and
held-state error (the restart's deviation against the ideal ladder's frames), the longest sleep in
both drift directions, and records that must fail (a restart off the stop's clock, garbled, missing)."""

import math

import numpy as np
import pytest

from leifilt.design import ladder
from leifilt.gen import stimuli as sched
from leifilt.measure import sleep_long_post as post

T = ladder.T_CLK
TG = 1e-6
VDD, VDDL = 3.3, 1.2
US = 1e-6 / T
STOP, FROZEN = post.STOP, post.FROZEN
WAKE, RESTART = sched.LONG_WAKE_AT, sched.LONG_RESTART
EN_FALL = STOP + 1.0
READY = WAKE + 1.75
LAD = ladder.design()
X0 = ladder.periodic_state(LAD, ladder.Pwm(0.5, VDD, rise=28.25))
MS = 1e-3 / T                      # a millisecond in clock periods
DRIFT = np.array([0.5, -0.02, 0.04, 0.06])       # mV/ms of NA, N1, N2, N3 from the ladder's freeze
KICK = [(0.0, -6.0), (0.1, 10.0), (0.4, -3.0), (1.0, 0.0)]    # VOUT - (held N3 offset) after the wake, mV


def record(path, drift=DRIFT, restart=RESTART, garble=False):
    t = np.unique(np.concatenate([np.arange(0.0, RESTART + 0.3, 0.5), [STOP - 1e-4, STOP, STOP + 0.5, FROZEN, EN_FALL - 1e-4, EN_FALL],
                                  WAKE + np.arange(0.0, 1.5, 0.002) * US, [READY - 1e-4, READY, restart - 1e-4, restart],
                                  [RESTART + 0.3]]))
    frozen = np.clip(t - (STOP + 0.5), 0.0, None) / MS          # ms since the ladder froze
    nodes = X0[None, :] + 1e-3 * drift[None, :] * frozen[:, None]
    n3 = nodes[:, 3]
    vout = n3.copy()
    vout[(t >= EN_FALL) & (t < WAKE)] -= 6e-3                   # the buffer off: 6 mV below N3
    after = t >= WAKE
    ku, kv = zip(*KICK)
    vout[after] = n3[after] + 1e-3 * np.interp((t[after] - WAKE) / US, ku, kv, right=0.0)

    def level(highs):
        v = np.zeros_like(t)
        for a, b in highs:
            v[(t >= a) & (t < b)] = VDDL
        return v

    cols = {"v(vout)": vout, "v(xana.xch.xcore.na)": nodes[:, 0], "v(xana.xch.n1)": nodes[:, 1],
            "v(xana.xch.n2)": nodes[:, 2], "v(xana.xch.n3)": n3,
            "v(xana.xch.xcore.s1)": nodes[:, 1], "v(xana.xch.xcore.s2)": nodes[:, 2], "v(xana.xch.xcore.s3)": n3,
            "v(run)": level([(5, STOP), (restart, 1e9)]), "v(ready)": level([(1, EN_FALL), (READY, 1e9)]),
            "v(en)": level([(0, EN_FALL), (WAKE, 1e9)]), "i(vdd)": np.full_like(t, -1e-9),
            "i(vddl)": np.zeros_like(t), "t0v": np.full_like(t, TG)}
    lines = ["time " + " ".join(cols)]
    lines += [" ".join(f"{a:.14g}" for a in row) for row in zip(TG + t * T, *cols.values())]
    if garble:
        lines[50] = lines[50].replace(" ", " x ", 1)
    path.write_text("\n".join(lines) + "\n")


def run_post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    post.main()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {k: float(v) for k, v in out.items()}


def true_deviation(e, frames=200):
    """The ideal ladder's peak frame-mean deviation from the state error e at a frame boundary, by
    running both orbits (50 % duty) frame by frame."""
    pwm = ladder.Pwm(0.5, VDD, rise=16)
    phi, beta = ladder.frame_affine(LAD, pwm)
    a = ladder.periodic_state(LAD, pwm)
    b = a + e
    worst = 0.0
    for _ in range(frames):
        d = ladder.frame_mean_v3(LAD, pwm, b) - ladder.frame_mean_v3(LAD, pwm, a)
        worst = d if abs(d) > abs(worst) else worst
        a, b = phi @ a + beta, phi @ b + beta
    return worst


def test_known_hold_drifts_and_restart_deviation(tmp_path, monkeypatch, capsys):
    record(tmp_path / "sleep_long_rec.txt")
    f = run_post(tmp_path, monkeypatch, capsys)
    held_ms = (RESTART - post.EARLY - (STOP + 0.5)) / MS
    frozen_ms = (FROZEN - (STOP + 0.5)) / MS
    span = held_ms - frozen_ms
    assert f["hold_long_mv"] == pytest.approx(DRIFT[3] * span, rel=1e-4)
    assert f["na_drift_long_mv"] == pytest.approx(DRIFT[0] * span, rel=1e-4)
    for k, name in enumerate(["na", "n1", "n2", "n3"]):
        assert f[f"{name}_drift_mv_per_ms"] == pytest.approx(DRIFT[k], rel=1e-6)
    assert f["vout_drift_mv_per_ms"] == pytest.approx(DRIFT[3], rel=1e-6)
    truth = true_deviation(1e-3 * DRIFT * span)
    assert abs(truth) > 5e-4
    assert 1e-3 * f["wake_dev_long_mv"] == pytest.approx(truth, rel=2e-3)
    # the wake against VOUT before the sleep: the kick's 10 mV on top of N3's hold
    assert f["wake_peak_long_mv"] == pytest.approx(10.0 + f["hold_long_mv"], abs=2e-3)
    assert f["entry_step_long_mv"] == pytest.approx(-6.0 + DRIFT[3] * (EN_FALL + 1 - FROZEN) / MS, abs=1e-3)
    # 5 mV reached where N3's drift leads: hold + r3 (t - t_asleep) = 5
    asleep = (WAKE - sched.LONG_SLEEP_AT) / MS
    assert f["asleep_ms"] == pytest.approx(asleep, rel=1e-6)
    assert f["hold_max_sleep_ms"] == pytest.approx(asleep + (5.0 - f["hold_long_mv"]) / DRIFT[3], rel=1e-3)


def test_a_falling_output_and_na(tmp_path, monkeypatch, capsys):
    record(tmp_path / "sleep_long_rec.txt", drift=-DRIFT)
    f = run_post(tmp_path, monkeypatch, capsys)
    assert f["hold_long_mv"] < 0 and f["na_drift_long_mv"] < 0 and f["wake_dev_long_mv"] < 0
    asleep = (WAKE - sched.LONG_SLEEP_AT) / MS
    assert f["hold_max_sleep_ms"] == pytest.approx(asleep + (-5.0 - f["hold_long_mv"]) / -DRIFT[3], rel=1e-3)


def test_longest_sleep_both_ways_and_bounds():
    assert post.longest_sleep(1.0, 0.1, 25.0, 5.0) == pytest.approx(65.0)
    assert post.longest_sleep(-1.0, -0.1, 25.0, 5.0) == pytest.approx(65.0)
    assert post.longest_sleep(1.0, -0.1, 25.0, 5.0) == pytest.approx(85.0)     # drifting back first
    assert post.longest_sleep(6.0, 0.1, 25.0, 5.0) == pytest.approx(15.0)      # already past at 25 ms
    assert post.longest_sleep(1.0, 0.0, 25.0, 5.0) == math.inf
    assert post.longest_sleep(9.0, 1.0, 2.0, 5.0) == 0.0
    with pytest.raises(ValueError):
        post.longest_sleep(float("nan"), 0.1, 25.0, 5.0)


def test_a_restart_off_the_stop_clock_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path / "sleep_long_rec.txt", restart=RESTART + 1)
    with pytest.raises(SystemExit, match="stop's clock"):
        run_post(tmp_path, monkeypatch, capsys)


def test_garbled_or_missing_record_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path / "sleep_long_rec.txt", garble=True)
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys)
    (tmp_path / "sleep_long_rec.txt").unlink()
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys)
