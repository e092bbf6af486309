"""leifilt.measure.sleep_post, the sleep bench's post: a record with a known hold, entry step and wake
(the wake's glitch, area, peak and ready_valid), the worse side of the band in both orders, and
records that must fail (too sparse over the wake, garbled, missing)."""

import numpy as np
import pytest

import postrun
from postrun import write_record

from leifilt.design import ladder
from leifilt.gen import stimuli as sched
from leifilt.measure import sleep_post as post

T = ladder.T_CLK
TG = 1e-6
VDD, VDDL = 3.3, 1.2
V0 = 1.65
US = 1e-6 / T                      # a microsecond in clock periods
EN_FALL = post.STOP + 1.0          # EN falls at the edge after the stop
WAKE = sched.WAKE_AT
RESTART = post.RESTART
READY = WAKE + 6.84 * US          # READY rises
# VOUT - V0 after the wake (us, mV), linear between the points; 0 after the last
KICK = [(0.0, -9.0), (0.1, 20.0), (0.3, -12.0), (0.6, 0.5), (1.0, 0.0), (4.5, 0.7), (6.0, 0.0)]


def vout_at(t, kick, entry=-9.0):
    """VOUT: V0, then V0 + entry (mV) from EN falling to the wake, then the kick (t in periods)."""
    v = np.full_like(t, V0)
    v[(t >= EN_FALL) & (t < WAKE)] = V0 + 1e-3 * entry
    after = t >= WAKE
    ku, kv = zip(*kick)
    v[after] = V0 + 1e-3 * np.interp((t[after] - WAKE) / US, ku, kv, right=0.0)
    return v


def grid(kick, dense_step_us=0.001):
    """Time points in periods: coarse, with every edge of the schedule and the kick's corners, and
    dense_step_us over the first 1.2 us after the wake."""
    coarse = np.arange(0.0, sched.SLEEP_END - 0.5, 0.1)
    marks = [EN_FALL - 1e-4, EN_FALL, WAKE - 1e-4, READY - 1e-4, READY] + [WAKE + u * US for u, _ in kick]
    dense = WAKE + np.arange(0.0, 1.2, dense_step_us) * US
    t = np.unique(np.concatenate([coarse, marks, dense]))
    return t


def level(t, highs):
    v = np.zeros_like(t)
    for a, b in highs:
        v[(t >= a) & (t < b)] = VDDL
    return v


def record(path, kick=KICK, entry=-9.0, dense_step_us=0.001, garble=False):
    t = grid(kick, dense_step_us)
    vout = vout_at(t, kick, entry)
    x = ladder.periodic_state(ladder.design(), ladder.Pwm(0.5, VDD, rise=28.25))
    cols = {"v(vout)": vout, "v(xana.xch.xcore.na)": np.full_like(t, x[0]),
            "v(xana.xch.n1)": np.full_like(t, x[1]), "v(xana.xch.n2)": np.full_like(t, x[2]),
            "v(xana.xch.n3)": np.full_like(t, V0),
            "v(run)": level(t, [(8, post.STOP), (RESTART, 1e9)]),
            "v(ready)": level(t, [(1, post.STOP + 1), (READY, 1e9)]),
            "v(en)": level(t, [(0, EN_FALL), (WAKE, 1e9)]),
            "v(xana.vbp)": np.full_like(t, VDD - 1.0), "v(xana.enh)": np.zeros_like(t),
            "v(xana.enhb)": np.full_like(t, VDD), "i(vdd)": np.full_like(t, -1e-9),
            "i(vddl)": np.zeros_like(t), "t0v": np.full_like(t, TG), "latev": np.zeros_like(t)}
    write_record(path, TG + t * T, cols, 100 if garble else None)


def run_post(tmp_path, monkeypatch, capsys):
    return postrun.run_post(post, tmp_path, monkeypatch, capsys, VDD, VDDL)


def abs_area(kick, lo_us, hi_us, n=2_000_001):
    """|VOUT - V0| integrated by brute force on a fine grid (mV us)."""
    u = np.linspace(lo_us, hi_us, n)
    ku, kv = zip(*kick)
    d = np.abs(np.interp(u, ku, kv, right=0.0))
    return float(np.sum((d[1:] + d[:-1]) / 2 * np.diff(u)))


def test_known_wake_and_entry(tmp_path, monkeypatch, capsys):
    record(tmp_path / "sleep_rec.txt")
    f = run_post(tmp_path, monkeypatch, capsys)
    assert f["step_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["entry_step_mv"] == pytest.approx(-9.0, abs=1e-3)
    # the band is [-9, 0] mV: 20 mV above it (the undershoot to -12 is 3 mV below it)
    assert f["wake_glitch_mv"] == pytest.approx(20.0, abs=1e-3)
    assert f["wake_peak_mv"] == pytest.approx(20.0, abs=1e-3)
    assert f["wake_area_mvus"] == pytest.approx(abs_area(KICK, 0, 10), rel=1e-5)
    ku, kv = zip(*KICK)
    signed = float(np.trapezoid(kv, ku))
    assert f["wake_area_signed_mvus"] == pytest.approx(signed, abs=1e-4)
    # from one period (3.9 us) on: the 0.7 mV bump at 4.5 us
    assert f["ready_valid_mv"] == pytest.approx(0.7, abs=1e-3)
    assert f["ready_us"] == pytest.approx(6.84, abs=0.01)


def test_the_worse_side_of_the_band_in_both_orders(tmp_path, monkeypatch, capsys):
    below = [(0.0, -9.0), (0.1, 2.0), (0.3, -15.0), (0.8, 0.0)]      # 2 mV above, 6 mV below the band
    record(tmp_path / "sleep_rec.txt", kick=below)
    f = run_post(tmp_path, monkeypatch, capsys)
    assert f["wake_glitch_mv"] == pytest.approx(6.0, abs=1e-3)
    assert f["wake_peak_mv"] == pytest.approx(-15.0, abs=1e-3)
    # the entry step up instead: the band is [0, +4] mV, so the 2 mV overshoot is inside it
    above = [(0.0, 4.0), (0.1, 2.0), (0.3, -15.0), (0.8, 0.0)]
    record(tmp_path / "sleep_rec.txt", kick=above, entry=4.0)
    f = run_post(tmp_path, monkeypatch, capsys)
    assert f["wake_glitch_mv"] == pytest.approx(15.0, abs=1e-3)
    assert f["entry_step_mv"] == pytest.approx(4.0, abs=1e-3)


def test_a_quiet_wake_inside_the_band_reads_zero(tmp_path, monkeypatch, capsys):
    quiet = [(0.0, -9.0), (0.5, -3.0), (1.5, 0.0)]
    record(tmp_path / "sleep_rec.txt", kick=quiet)
    f = run_post(tmp_path, monkeypatch, capsys)
    assert f["wake_glitch_mv"] == 0.0
    assert f["wake_area_mvus"] == pytest.approx(abs_area(quiet, 0, 10), rel=1e-5)
    assert f["ready_valid_mv"] == pytest.approx(0.0, abs=1e-6)


def test_a_sparse_record_over_the_wake_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path / "sleep_rec.txt", dense_step_us=0.25)
    with pytest.raises(SystemExit, match="too sparse"):
        run_post(tmp_path, monkeypatch, capsys)


def test_garbled_or_missing_record_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path / "sleep_rec.txt", garble=True)
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys)
    (tmp_path / "sleep_rec.txt").unlink()
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys)
