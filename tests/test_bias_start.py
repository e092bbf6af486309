"""leifilt.measure.bias_start: start-up times against a known answer, the worse case, and bad input."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

import leifilt.measure.bias_start as bs

T = np.arange(0.0, 30e-6 + 1e-12, 10e-9)
I_RUN = 12e-6


def rise(delay, tau):
    """A load current that starts delay after START and rises with time constant tau."""
    x = np.clip(T - bs.START - delay, 0.0, None)
    return I_RUN * (1.0 - np.exp(-x / tau))


def write(path, ia, ib, ir):
    lines = ["time ia ib ir"] + [f"{t:.9e} {a:.6e} {b:.6e} {r:.6e}" for t, a, b, r in zip(T, ia, ib, ir)]
    path.write_text("\n".join(lines) + "\n")


def run_main(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "leifilt.measure.bias_start"], env=env,
                          capture_output=True, text=True)


def printed(res):
    return {ln.split(" = ")[0] for ln in res.stdout.splitlines() if " = " in ln}


def test_known_rise():
    # 90 % of the settled current at delay + tau ln 10 = 0.5 + 2.3026 us after START
    t90 = bs.settle_time(T, rise(0.5e-6, 1e-6), I_RUN)
    assert t90 == pytest.approx(0.5e-6 + math.log(10) * 1e-6, abs=0.02e-6)


def test_dip_after_rise_counts_the_last_crossing():
    i = rise(0.0, 0.2e-6)
    i[(T > 8e-6) & (T < 9e-6)] = 0.5 * I_RUN          # a drop after the first rise
    assert bs.settle_time(T, i, I_RUN) == pytest.approx(9e-6 - bs.START, abs=0.02e-6)


def test_falling_current_is_no_start():
    i = I_RUN * np.exp(-np.clip(T - bs.START, 0.0, None) / 1e-6)
    assert bs.settle_time(T, i, I_RUN) is None


def test_worse_case_in_both_orders(tmp_path):
    fast, slow = rise(0.0, 0.4e-6), rise(2.0e-6, 0.4e-6)
    ref = np.full_like(T, I_RUN)
    want = 2.0 + 0.4 * math.log(10)
    for ia, ib in ((fast, slow), (slow, fast)):
        write(tmp_path / "bias_start_rec.txt", ia, ib, ref)
        figs = bs.figures(bs.read_rec(tmp_path / "bias_start_rec.txt"))
        assert figs["startup_us"] == pytest.approx(want, abs=0.02)
        assert min(figs["startup_en_us"], figs["startup_ramp_us"]) == pytest.approx(0.4 * math.log(10), abs=0.02)


def test_never_started_prints_no_figure(tmp_path):
    write(tmp_path / "bias_start_rec.txt", rise(0.0, 0.4e-6), 0.5 * rise(0.0, 0.4e-6), np.full_like(T, I_RUN))
    res = run_main(tmp_path)
    assert res.returncode == 0
    assert "startup_en_us" in printed(res)
    assert "startup_us" not in printed(res) and "startup_ramp_us" not in printed(res)


def test_missing_record_fails(tmp_path):
    res = run_main(tmp_path)
    assert res.returncode != 0
    assert not printed(res)


def test_garbled_record_fails(tmp_path):
    write(tmp_path / "bias_start_rec.txt", rise(0.0, 0.4e-6), rise(0.0, 0.4e-6), np.full_like(T, I_RUN))
    text = (tmp_path / "bias_start_rec.txt").read_text().replace("e-06", "e-0x", 1)
    (tmp_path / "bias_start_rec.txt").write_text(text)
    res = run_main(tmp_path)
    assert res.returncode != 0 and not printed(res)


def test_dead_reference_fails(tmp_path):
    write(tmp_path / "bias_start_rec.txt", rise(0.0, 0.4e-6), rise(0.0, 0.4e-6), np.zeros_like(T))
    res = run_main(tmp_path)
    assert res.returncode != 0 and not printed(res)
