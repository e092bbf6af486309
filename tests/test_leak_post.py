"""Tests of the leak bench's post (leifilt/measure/leak_post.py): known slopes, the worst in both
orders, and records that must fail."""

import subprocess
import sys

import numpy as np
import pytest

from leifilt import ROOT, constants
from leifilt.measure import leak_post

CU = 0.5e-12


def _record(slopes, t_end=25e-3, cu=CU):
    """A record with each NODE_STOP ramping at slopes[name] V/s from 0 (others flat), VIN levels."""
    t = np.linspace(0, t_end, 1251)
    rec = {"time": t, "cu": np.full_like(t, cu), "vin_hi": np.full_like(t, 3.1), "vin_lo": np.full_like(t, 2.2)}
    for n in leak_post.NODES:
        for s in leak_post.STOPS:
            rec[f"{n}_{s}"] = slopes.get(f"{n}_{s}", 0.0) * t
    return rec


def test_known_slope_gives_its_current():
    # 7 pA into C_aa (180 units of 0.5 pF) is 0.0778 V/s, 1.94 mV in 25 ms
    caa = constants.CAA_UNITS * CU
    f = leak_post.figures(_record({"na_lo": 7e-12 / caa}))
    assert f["na_lo_pa"] == pytest.approx(7.0, rel=1e-6)
    assert f["na_leak_pa"] == pytest.approx(7.0, rel=1e-6)
    assert f["na_lo_mv"] == pytest.approx(7e-12 / caa * (25e-3 - 2.1e-6) * 1e3, rel=1e-6)
    assert f["na_hi_pa"] == pytest.approx(0.0, abs=1e-9)
    assert f["cu_ff"] == pytest.approx(500.0)


def test_sign_is_kept_and_n_nodes_use_their_own_units():
    ck = constants.C_UNITS[1] * CU
    f = leak_post.figures(_record({"n2_hi": -3e-12 / ck}))
    assert f["n2_hi_pa"] == pytest.approx(-3.0, rel=1e-6)
    assert f["n_leak_pa"] == pytest.approx(-3.0, rel=1e-6)


@pytest.mark.parametrize("order", [("hi", "lo"), ("lo", "hi")])
def test_worst_stop_in_both_orders(order):
    caa = constants.CAA_UNITS * CU
    big, small = order
    f = leak_post.figures(_record({f"na_{big}": -5e-12 / caa, f"na_{small}": 2e-12 / caa}))
    assert f["na_leak_pa"] == pytest.approx(-5.0, rel=1e-6)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_worst_n_node_in_both_orders(order):
    big, small = order
    ck = constants.C_UNITS[0] * CU
    f = leak_post.figures(_record({f"n{big}_lo": 4e-12 / ck, f"n{small}_hi": -1e-12 / ck}))
    assert f["n_leak_pa"] == pytest.approx(4.0, rel=1e-6)


def test_worst_keeps_the_sign_and_fails_on_nothing():
    assert leak_post.worst([1.0, -2.0, 1.5]) == -2.0
    assert leak_post.worst([-2.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        leak_post.worst([])
    with pytest.raises(ValueError):
        leak_post.worst([1.0, float("nan")])


def test_short_record_or_bad_capacitance_fails():
    with pytest.raises(ValueError):
        leak_post.figures(_record({}, t_end=10e-3))
    with pytest.raises(ValueError):
        leak_post.figures(_record({}, cu=0.0))
    rec = _record({})
    rec["na_hi"] = rec["na_hi"].copy()
    rec["na_hi"][5] = np.nan
    with pytest.raises(ValueError):
        leak_post.figures(rec)


def _run_post(tmp_path, text):
    (tmp_path / "leak_rec.txt").write_text(text)
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "leifilt.measure.leak_post"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_prints_the_rows_figures(tmp_path):
    names = [f"{n}_{s}" for s in leak_post.STOPS for n in leak_post.NODES] + ["vin_hi", "vin_lo", "cu"]
    caa = constants.CAA_UNITS * CU
    lines = [" time " + " ".join(names)]
    for t in np.linspace(0, 25e-3, 11):
        vals = {n: 0.0 for n in names}
        vals["na_hi"] = 2e-12 / caa * t
        vals["vin_hi"], vals["vin_lo"], vals["cu"] = 3.1, 2.2, CU
        lines.append(f" {t:.10e} " + " ".join(f"{vals[n]:.10e}" for n in names))
    out = _run_post(tmp_path, "\n".join(lines) + "\n")
    assert out.returncode == 0, out.stderr
    figs = dict(line.split(" = ") for line in out.stdout.splitlines())
    assert float(figs["na_leak_pa"]) == pytest.approx(2.0, rel=1e-3)
    assert float(figs["n_leak_pa"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("text", ["", " time na_hi\n 0 0\n 1e-3 0\n 2e-3 0\n",
                                  " time na_hi n1_hi\n 0 0 x\n"])
def test_post_fails_on_a_missing_or_garbled_record(tmp_path, text):
    if text:
        out = _run_post(tmp_path, text)
    else:
        env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
        out = subprocess.run([sys.executable, "-m", "leifilt.measure.leak_post"], cwd=ROOT, env=env,
                             capture_output=True, text=True)
    assert out.returncode != 0
    assert "na_leak_pa" not in out.stdout
