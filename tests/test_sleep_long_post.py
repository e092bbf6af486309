"""leifilt.measure.sleep_long_post, the 25 ms sleep bench's post: a two-copy record (each copy's VSS
below ground by its own offset) with known drifts, hold and held-state error (the restart's deviation
against the ideal ladder's frames), NA taken from copy a and N1-N3 from copy b, the longest sleep in
both drift directions, and records that must fail (a restart off the stop's clock, an EN off its
schedule, garbled, missing)."""

import math

import numpy as np
import pytest

import postrun
from postrun import write_record

from leifilt.design import ladder
from leifilt.gen import stimuli as sched
from leifilt.measure import sleep_long_post as post

T = ladder.T_CLK
TG = sched.LONG_T0
VDD, VDDL = 3.3, 1.2
US = 1e-6 / T
STOP, FROZEN = post.STOP, post.FROZEN
WAKE, RESTART = sched.LONG_WAKE_AT, sched.LONG_RESTART
EN_FALL = sched.LONG_EN_OFF
READY = WAKE + 1.75
LAD = ladder.design()
X0 = ladder.periodic_state(LAD, ladder.Pwm(0.125, VDD, rise=4.25))
VSSA, VSSB = -0.025 * VDD, -0.125 * VDD           # the copies' VSS against ngspice's ground
MS = 1e-3 / T                      # a millisecond in clock periods
DRIFT = np.array([0.5, -0.02, 0.04, 0.06])       # mV/ms of NA, N1, N2, N3 from the ladder's freeze
KICK = [(0.0, -6.0), (0.1, 10.0), (0.4, -3.0), (1.0, 0.0)]    # VOUT - (held N3 offset) after the wake, mV


def record(path, drift=DRIFT, restart=RESTART, garble=False, wake=WAKE):
    t = np.unique(np.concatenate([np.arange(0.0, RESTART + 0.3, 0.5), [STOP - 1e-4, STOP, STOP + 0.5, FROZEN, EN_FALL - 1e-4, EN_FALL],
                                  WAKE + np.arange(0.0, 1.5, 0.002) * US, [READY - 1e-4, READY, restart - 1e-4, restart],
                                  [wake - 1e-4, wake], [RESTART + 0.3]]))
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

    run = level([(0, STOP), (restart, 1e9)])
    # copy b's NA sits far from its ground: a drift the post must not read
    na_b = nodes[:, 0] + 0.1 * frozen
    cols = {"v(vssa)": np.full_like(t, VSSA), "v(xa.xana.xch.xcore.na)": VSSA + nodes[:, 0], "v(xa.run)": VSSA + run,
            "v(vssb)": np.full_like(t, VSSB), "v(voutb)": VSSB + vout, "v(xb.xana.xch.xcore.na)": VSSB + na_b,
            "v(xb.xana.xch.n1)": VSSB + nodes[:, 1], "v(xb.xana.xch.n2)": VSSB + nodes[:, 2], "v(xb.xana.xch.n3)": VSSB + n3,
            "v(xb.xana.xch.xcore.s1)": VSSB + nodes[:, 1], "v(xb.xana.xch.xcore.s2)": VSSB + nodes[:, 2],
            "v(xb.xana.xch.xcore.s3)": VSSB + n3, "v(xb.run)": VSSB + run,
            "v(xb.en)": VSSB + level([(0, EN_FALL), (wake, 1e9)]), "t0v": np.full_like(t, TG)}
    write_record(path, TG + t * T, cols, 50 if garble else None)


def run_post(tmp_path, monkeypatch, capsys):
    return postrun.run_post(post, tmp_path, monkeypatch, capsys, VDD, VDDL)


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
    asleep = (WAKE - EN_FALL) / MS
    assert f["asleep_ms"] == pytest.approx(asleep, rel=1e-4)
    assert f["hold_max_sleep_ms"] == pytest.approx(asleep + (5.0 - f["hold_long_mv"]) / DRIFT[3], rel=1e-3)


def test_a_falling_output_and_na(tmp_path, monkeypatch, capsys):
    record(tmp_path / "sleep_long_rec.txt", drift=-DRIFT)
    f = run_post(tmp_path, monkeypatch, capsys)
    assert f["hold_long_mv"] < 0 and f["na_drift_long_mv"] < 0 and f["wake_dev_long_mv"] < 0
    asleep = (WAKE - EN_FALL) / MS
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


def test_an_en_off_its_schedule_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path / "sleep_long_rec.txt", wake=WAKE - 1.0)
    with pytest.raises(SystemExit, match="EN rose"):
        run_post(tmp_path, monkeypatch, capsys)


def test_garbled_or_missing_record_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path / "sleep_long_rec.txt", garble=True)
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys)
    (tmp_path / "sleep_long_rec.txt").unlink()
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys)


def one_clock(lad, x, s):
    """One clock of the ladder's charge equations from the boundary state x = (NA, V1, V2, V3) with the
    switched units at s = (S1, S2, S3): phi1 shares S1 with NA, S2 with node 1, S3 with node 2; phi2
    dumps each unit into its node (the anti-alias RC left out: it acts on NA and S1 as one node)."""
    na, v1, v2, v3 = x
    (cs1, cs2, cs3), (c1, c2, c3), caa = lad.cs, lad.c, lad.caa
    na = (caa * na + cs1 * s[0]) / (caa + cs1)
    n1 = (c1 * v1 + cs2 * s[1]) / (c1 + cs2)
    n2 = (c2 * v2 + cs3 * s[2]) / (c2 + cs3)
    s1, s2, s3 = na, n1, n2
    return np.array([na, (c1 * n1 + cs1 * s1) / (c1 + cs1), (c2 * n2 + cs2 * s2) / (c2 + cs2),
                     (c3 * v3 + cs3 * s3) / (c3 + cs3)])


def test_units_error_is_exact_and_scaled():
    rng = np.random.default_rng(7)
    x = rng.uniform(0.2, 1.5, 4)
    d = np.array([0.05, -0.03, 0.08])
    with_units = one_clock(LAD, x, x[1:] + d)
    equivalent = one_clock(LAD, x + post.units_error(LAD, d), x[1:])
    assert np.allclose(with_units, equivalent, rtol=0, atol=1e-15)
    e = post.units_error(LAD, [1.0, 0.0, 0.0])
    assert e[0] == pytest.approx(LAD.cs[0] / LAD.caa) and not np.any(e[1:])
    e = post.units_error(LAD, [0.0, -1.0, 0.0])
    assert e[1] == pytest.approx(-LAD.cs[1] / LAD.c[0]) and e[0] == 0 and e[2] == 0
    with pytest.raises(ValueError):
        post.units_error(LAD, [0.0, float("nan"), 0.0])


def test_units_drift_enters_the_restart_deviation(tmp_path, monkeypatch, capsys):
    # S2 and S3 drift 2 mV/ms more than their nodes: the deviation is the projection of the
    # nodes' error plus the units' equivalent error
    rec = tmp_path / "sleep_long_rec.txt"
    record(rec)
    lines = rec.read_text().splitlines()
    head = lines[0].split()
    i2, i3 = head.index("v(xb.xana.xch.xcore.s2)"), head.index("v(xb.xana.xch.xcore.s3)")
    out = [lines[0]]
    for ln in lines[1:]:
        v = ln.split()
        tt = (float(v[0]) - TG) / T
        extra = 2e-3 * max(0.0, tt - (STOP + 0.5)) / MS
        v[i2] = f"{float(v[i2]) + extra:.14g}"
        v[i3] = f"{float(v[i3]) + extra:.14g}"
        out.append(" ".join(v))
    rec.write_text("\n".join(out) + "\n")
    f = run_post(tmp_path, monkeypatch, capsys)
    span = (RESTART - post.EARLY - FROZEN) / MS
    assert f["s2_gap_long_mv"] == pytest.approx(2.0 * span, rel=1e-4)
    assert f["s1_gap_long_mv"] == pytest.approx(0.0, abs=1e-6)
    e = 1e-3 * DRIFT * span + post.units_error(LAD, [0.0, 2e-3 * span, 2e-3 * span])
    assert 1e-3 * f["wake_dev_long_mv"] == pytest.approx(true_deviation(e), rel=2e-3)
    assert abs(f["wake_dev_long_mv"] - f["wake_dev_nodes_long_mv"]) > 0.1
