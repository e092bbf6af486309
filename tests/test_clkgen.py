"""leifilt.measure.clkgen: gaps of a two-phase clock with known edges, the worst of unequal gaps
in both orders, and inputs that must fail."""

import numpy as np
import pytest

import leifilt.measure.clkgen as clkgen

VDD = 3.3
T = 1e-6
EDGE = 1e-9


def wave(t, pulses, low=False):
    """A trapezoid train on VDD levels: on over each (start, stop) with EDGE ramps (the 50 %
    points at start and stop); inverted if low."""
    v = np.zeros_like(t)
    for a, b in pulses:
        up = np.clip((t - (a - EDGE / 2)) / EDGE, 0, 1)
        down = np.clip(((b + EDGE / 2) - t) / EDGE, 0, 1)
        v = np.maximum(v, np.minimum(up, down))
    v = VDD * v
    return VDD - v if low else v


def clock(g12=20e-9, g21=30e-9, n=6, skew_b=0.0):
    """n periods: p1 on from 0.1 T for 0.4 T, p2 on g12 after p1 ends, the next p1 g21 after p2
    ends (p2's width follows); p1b/p2b the complements, skew_b later at both edges."""
    t = np.arange(0, (n + 1) * T, 0.1e-9)
    p1, p2 = [], []
    for k in range(n):
        a = 0.1 * T + k * T
        b = a + 0.4 * T
        p1.append((a, b))
        p2.append((b + g12, a + T - g21))
    nets = {"p1": wave(t, p1), "p2": wave(t, p2),
            "p1b": wave(t, [(a + skew_b, b + skew_b) for a, b in p1], low=True),
            "p2b": wave(t, [(a + skew_b, b + skew_b) for a, b in p2], low=True)}
    return t, nets, np.full_like(t, VDD)


def test_known_gaps():
    t, nets, run = clock(20e-9, 30e-9)
    g = clkgen.gaps(t, nets, run, VDD, expected=6, min_width=0.1 * T)
    assert g["gap_12"] == pytest.approx(20e-9, abs=0.2e-9)
    assert g["gap_21"] == pytest.approx(30e-9, abs=0.2e-9)
    assert g["gap"] == pytest.approx(20e-9, abs=0.2e-9)


def test_worst_in_both_orders():
    t, nets, run = clock(35e-9, 15e-9)
    g = clkgen.gaps(t, nets, run, VDD, expected=6, min_width=0.1 * T)
    assert g["gap_21"] == pytest.approx(15e-9, abs=0.2e-9)
    assert g["gap"] == pytest.approx(15e-9, abs=0.2e-9)
    assert g["gap_12"] == pytest.approx(35e-9, abs=0.2e-9)


def test_late_complement_narrows_cross_gaps():
    # p1b and p2b 5 ns late: p1b goes off 5 ns later, so p1b -> p2 is 5 ns less
    t, nets, run = clock(20e-9, 30e-9, skew_b=5e-9)
    g = clkgen.gaps(t, nets, run, VDD, expected=6, min_width=0.1 * T)
    assert g["gap_x"] == pytest.approx(15e-9, abs=0.2e-9)
    assert g["gap_n"] == pytest.approx(20e-9, abs=0.2e-9)
    assert g["gap_p"] == pytest.approx(20e-9, abs=0.2e-9)
    assert g["gap"] == pytest.approx(15e-9, abs=0.2e-9)


def test_overlap_is_negative():
    t, nets, run = clock(-10e-9, 30e-9)
    assert clkgen.gaps(t, nets, run, VDD, expected=6, min_width=0.1 * T)["gap"] == pytest.approx(-10e-9, abs=0.2e-9)


def test_missing_phase_fails():
    t, nets, run = clock()
    nets["p2b"] = np.full_like(t, VDD)
    with pytest.raises(ValueError, match="p2b"):
        clkgen.gaps(t, nets, run, VDD, expected=6, min_width=0.1 * T)


def test_runt_fails():
    t, nets, run = clock()
    nets["p1"] = np.maximum(nets["p1"], wave(t, [(6.2 * T, 6.2 * T + 5e-9)]))
    with pytest.raises(ValueError, match="pulses|runt"):
        clkgen.gaps(t, nets, run, VDD, expected=7, min_width=0.1 * T)


def test_pulse_while_run_low_fails():
    t, nets, run = clock()
    run = np.where(t > 2.9 * T, 0.0, VDD)
    with pytest.raises(ValueError, match="RUN is low"):
        clkgen.gaps(t, nets, run, VDD, expected=6, min_width=0.1 * T)


def test_garbled_record_fails(tmp_path):
    f = tmp_path / "rec.txt"
    f.write_text("time v(p1)\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(ValueError):
        clkgen.read_record(f, ["v(p1)"])
    with pytest.raises(ValueError, match="no column"):
        f.write_text("time v(p1)\n0 0\n1e-9 1\n2e-9 1\n")
        clkgen.read_record(f, ["v(p2)"])
    with pytest.raises(ValueError):
        clkgen.read_record(tmp_path / "none.txt", ["v(p1)"])
