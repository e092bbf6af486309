"""The model bench's measurements on the extracted core (leifilt/measure/model_bench.py): known answers,
both orders, bad input."""

import numpy as np
import pytest

from leifilt.design import ladder
from leifilt.measure import model_bench as mb

VDD = 3.3


def _ramp_record(c, start=1e-6, rise=mb.CAP_RISE, dv=mb.CAP_DV, fall_c=None):
    """The current of a source that lifts a capacitor c by dv in rise and back (i = -C dV/dt)."""
    t = np.linspace(0, 3e-6, 3001)
    slope = dv / rise
    i = np.zeros_like(t)
    i[(t > start) & (t < start + rise)] = -c * slope
    i[(t > start + rise) & (t < start + 2 * rise)] = (fall_c or c) * slope
    return t, i


def test_ramp_capacitance_known():
    for c in (0.5e-12, 38e-12):
        t, i = _ramp_record(c)
        assert mb.ramp_capacitance(t, i, 1e-6) == pytest.approx(c, rel=1e-9)


def test_ramp_capacitance_sign_and_disagreement_fail():
    t, i = _ramp_record(1e-12)
    with pytest.raises(ValueError):
        mb.ramp_capacitance(t, -i, 1e-6)                 # the source's current the wrong way
    t, i = _ramp_record(1e-12, fall_c=1.05e-12)
    with pytest.raises(ValueError):
        mb.ramp_capacitance(t, i, 1e-6)                  # rise and fall 5 % apart
    with pytest.raises(ValueError):
        mb.ramp_capacitance(t, i, 2.9e-6)                # window outside the record
    i[10] = np.nan
    with pytest.raises(ValueError):
        mb.ramp_capacitance(t, i, 1e-6)


def test_drive_resistance_known_both_orders():
    vh = 0.3125 * VDD
    up, dn = mb.drive_resistance((VDD - vh) / 390e3, -vh / 380e3, VDD, vh)
    assert up == pytest.approx(390e3) and dn == pytest.approx(380e3)
    up, dn = mb.drive_resistance((VDD - vh) / 380e3, -vh / 390e3, VDD, vh)
    assert up == pytest.approx(380e3) and dn == pytest.approx(390e3)


def test_drive_resistance_wrong_sign_fails():
    vh = 0.3125 * VDD
    with pytest.raises(ValueError):
        mb.drive_resistance(-(VDD - vh) / 390e3, -vh / 390e3, VDD, vh)
    with pytest.raises(ValueError):
        mb.drive_resistance((VDD - vh) / 390e3, vh / 390e3, VDD, vh)


def test_measure_core_picks_each_node_and_the_mean_r():
    """Seven windows, each node its own capacitance; R_aa the mean of up and down."""
    t = np.linspace(0, 10e-6, 20001)
    rec = {"time": t}
    caps = dict(na=91e-12, s1=0.51e-12, s2=0.52e-12, s3=0.53e-12, n1=38.1e-12, n2=38.2e-12, n3=38.3e-12)
    slope = mb.CAP_DV / mb.CAP_RISE
    for k, node in enumerate(mb.CAP_NODES):
        s = (1 + k) * 1e-6
        i = np.zeros_like(t)
        i[(t > s) & (t < s + mb.CAP_RISE)] = -caps[node] * slope
        i[(t > s + mb.CAP_RISE) & (t < s + 2 * mb.CAP_RISE)] = caps[node] * slope
        rec[f"i(v{node})"] = i
    vh = mb.VH_SHARE * VDD
    rec["i(vna)"] = rec["i(vna)"] + np.where((t > 8.2e-6) & (t < 9e-6), (VDD - vh) / 400e3, 0) \
        + np.where((t > 9.2e-6), -vh / 380e3, 0)
    m = mb.measure_core(rec, VDD)
    assert m["caa"] == pytest.approx(91e-12, rel=1e-6) and m["c3"] == pytest.approx(38.3e-12, rel=1e-6)
    assert (m["cs1"], m["cs2"], m["cs3"]) == pytest.approx((0.51e-12, 0.52e-12, 0.53e-12), rel=1e-6)
    assert (m["r_up"], m["r_dn"], m["raa"]) == pytest.approx((400e3, 380e3, 390e3), rel=1e-6)


def test_ladder_of_rejects_broken_values():
    m = dict(cs1=0.5e-12, cs2=0.5e-12, cs3=0.5e-12, c1=38e-12, c2=38e-12, c3=38e-12, caa=90e-12, raa=390e3)
    assert mb.ladder_of(m) == ladder.design()
    with pytest.raises(ValueError):
        mb.ladder_of(dict(m, c2=38e-15))
    with pytest.raises(ValueError):
        mb.ladder_of(dict(m, raa=-390e3))


def test_clock_pwl_edges():
    text = mb.clock_pwl(1.2, t0=4e-6, periods=2)
    nums = [float(x) for x in text.split("pwl(")[1].rstrip(")\n").split()]
    pts = list(zip(nums[::2], nums[1::2]))
    assert nums[2:10] == pytest.approx([4e-6, 0, 4.001e-6, 1.2, 4e-6 + ladder.T_CLK / 2, 1.2,
                                        4.001e-6 + ladder.T_CLK / 2, 0])
    assert pts[5][0] == pytest.approx(4e-6 + ladder.T_CLK)
    assert all(b[0] > a[0] for a, b in zip(pts[1:], pts[2:]))


def test_transistor_v1_samples_before_each_edge_and_rejects_overlap():
    t = np.linspace(0, mb.TAU1_T0 + 30 * ladder.T_CLK, 200001)
    n = (t - mb.TAU1_T0) / ladder.T_CLK
    v1 = np.clip(n, 0, None) * 0.01
    half = (np.floor(n * 2) % 2 == 0) & (n >= 0)
    p1 = np.where(half & ((n * 2) % 1 > 0.01) & ((n * 2) % 1 < 0.99), VDD, 0.0)
    p2 = np.where(~half & (n >= 0) & ((n * 2) % 1 > 0.01) & ((n * 2) % 1 < 0.99), VDD, 0.0)
    rec = {"time": t, "v(n1)": v1, "v(p1)": p1, "v(p2)": p2, "v(p1b)": VDD - p1, "v(p2b)": VDD - p2}
    s = mb.transistor_v1(rec, VDD, periods=28)
    assert s == pytest.approx(0.01 * np.clip(np.arange(29) - mb.EARLY, 0, None), abs=1e-6)
    rec["v(p2)"] = np.where(n > 10, VDD, p2)             # phases overlap from period 10
    with pytest.raises(ValueError):
        mb.transistor_v1(rec, VDD, periods=28)
