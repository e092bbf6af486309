"""Tests of the ladder model (leifilt/design/ladder.py) and the chosen sizes (leifilt/constants.py)."""

import dataclasses

import numpy as np
import pytest

from leifilt import constants
from leifilt.design import ladder

CU = constants.CU


@pytest.mark.parametrize("c_int, c_s", [(78 * CU, CU), (20 * CU, 2 * CU), (5 * CU, 3 * CU)])
def test_section_pole_is_cint_over_cint_plus_cs(c_int, c_s):
    assert ladder.section_pole(c_int, c_s) == pytest.approx(c_int / (c_int + c_s), rel=1e-9)


def test_section_pole_order_matters():
    # swapping the two capacitors must not give the same pole
    assert ladder.section_pole(10 * CU, CU) != pytest.approx(ladder.section_pole(CU, 10 * CU), rel=1e-3)


@pytest.mark.parametrize("lad", [ladder.design(),
                                 ladder.Ladder(cs=(CU, CU, CU), c=(78 * CU, 78 * CU, 78 * CU)),
                                 ladder.Ladder(cs=(CU, 2 * CU, CU), c=(90 * CU, 50 * CU, 30 * CU),
                                               caa=20 * CU, raa=1e6)])
def test_unity_dc_gain(lad):
    assert ladder.dc_gain(lad) == pytest.approx(1.0, abs=1e-9)


def test_corner_of_the_chosen_sizes():
    assert 99.0 < ladder.corner_hz(ladder.design()) < 100.5


def test_corner_falls_with_raa():
    # the second review's case 1: R_aa in series with the first switched resistor lowers the corner
    lad = ladder.design()
    big = dataclasses.replace(lad, raa=8 * lad.raa, caa=lad.caa / 8)
    assert ladder.corner_hz(big) < ladder.corner_hz(lad) - 3


def test_tau1_is_the_exact_slow_mode_of_the_first_section():
    # design review R7: tau1 is the slow mode of the first section behind the exact anti-alias node
    lad = ladder.design()
    bare = dataclasses.replace(lad, raa=0.0, caa=0.0)
    assert ladder.tau1_periods(bare) == pytest.approx(-1 / np.log(76 / 77), rel=1e-8)
    # the slow mode read independently: the step response of the first section alone, period by
    # period; far into the step the deviation from the final value shrinks by lambda a period
    phi, w = ladder.clock_map(ladder.first_section(lad))
    x, dev = np.zeros(4), []
    for _ in range(600):
        x = phi @ x + w
        dev.append(1.0 - x[1])
    lam = dev[-1] / dev[-2]
    assert ladder.tau1_periods(lad) == pytest.approx(-1 / np.log(lam), rel=1e-6)
    assert ladder.tau1_periods(lad) == pytest.approx(80.80, abs=0.01)     # the plan's figure
    # the first cut's sum C1/Cs + R_aa C1 / T read 0.62 % short of it
    old = ladder.tau1_periods(bare) + constants.RAA * lad.c[0] / lad.period
    assert old / ladder.tau1_periods(lad) - 1 == pytest.approx(-0.0062, abs=0.0005)


def test_corner_is_normalised_to_dc():
    lad = ladder.design()
    f = ladder.corner_hz(lad)
    g = abs(ladder.h_of_z(lad, np.exp(2j * np.pi * f * lad.period))[0])
    assert g == pytest.approx(ladder.dc_gain(lad) / np.sqrt(2), rel=1e-9)


def test_periodic_state_is_periodic_and_its_mean_is_duty_times_vdd():
    lad = ladder.design()
    pwm = ladder.Pwm(0.25, 3.3)
    x = ladder.periodic_state(lad, pwm)
    phi, beta = ladder.frame_affine(lad, pwm)
    assert np.allclose(phi @ x + beta, x, atol=1e-12)
    assert abs(ladder.dc_error(lad, pwm)) < 0.2e-3


def test_frame_eigenvalues_are_the_slow_modes():
    ev = ladder.eigen_frame(ladder.design())
    assert 0.90 < ev[0] < 0.94 and ev[1] < 0.6


@pytest.mark.parametrize("vdd", [3.0, 3.3, 3.6])
def test_ideal_ripple_within_budget(vdd):
    # the plan's budget: ideal ripple <= 1.22 mV at 3.6 V leaves margin under the 2 mV row
    r = ladder.ripple_pp(ladder.design(), ladder.Pwm(0.5, vdd, rise=0.0))
    assert 0.3e-3 < r < 1.22e-3


OFF_GRID_DUTIES = np.arange(0.125, 0.5001, 0.01)   # 0.125, 0.135, ...: mostly off the 1/32 grid
PHASES = np.linspace(0.0, 1.0, 8, endpoint=False)


def _worst_offgrid(lad, vdd=3.3):
    return max(abs(ladder.dc_error(lad, ladder.Pwm(d, vdd, rise=p))) for d in OFF_GRID_DUTIES for p in PHASES)


def test_dr2_offgrid_error_with_the_rc_is_within_1p5_mv():
    lad = ladder.design()
    assert 8 <= lad.tau_aa / lad.period <= 9.5
    assert _worst_offgrid(lad) <= 1.5e-3


def test_dr2_offgrid_error_without_the_rc_reaches_tens_of_mv():
    bare = dataclasses.replace(ladder.design(), raa=0.0, caa=0.0)
    assert _worst_offgrid(bare) >= 20e-3


def test_grid_duty_without_rc_is_exact_and_off_grid_counts_whole_periods():
    bare = dataclasses.replace(ladder.design(), raa=0.0, caa=0.0)
    assert abs(ladder.dc_error(bare, ladder.Pwm(0.25, 3.3, rise=0.0))) < 1e-6
    # 40 % is 12.8 clocks: the bare ladder counts 13 (sampled at the end of phi1)
    assert ladder.dc_error(bare, ladder.Pwm(0.4, 3.3, rise=0.0)) == pytest.approx(0.2 / 32 * 3.3, rel=1e-6)


def test_bad_ladders_and_inputs_fail():
    with pytest.raises(ValueError):
        ladder.Ladder(cs=(CU, CU), c=(CU, CU, CU))
    with pytest.raises(ValueError):
        ladder.Ladder(cs=(CU, CU, CU), c=(CU, CU, CU), caa=CU, raa=0.0)
    with pytest.raises(ValueError):
        ladder.Pwm(1.5, 3.3)
    with pytest.raises(ValueError):
        ladder.settled_state(np.eye(3), np.zeros(4), np.zeros(4))
    with pytest.raises(ValueError):
        ladder.settled_state(np.eye(4) * 0.5, np.array([0, 0, np.nan, 0]), np.zeros(4))


def test_design_units_finds_the_chosen_count():
    units, f = ladder.design_units(100.0, raa=constants.RAA, caa=constants.CAA_UNITS * CU)
    assert units == constants.C_UNITS and abs(f - 100.0) < 0.5


@pytest.mark.parametrize("duty, rise", [(0.4, 0.37), (0.125, 0.25), (0.5, 0.0)])
def test_waveform_matches_period_maps_off_grid(duty, rise):
    """waveform() steps through each PWM edge inside a sub-step once: its state at every CK rising
    edge equals the product of the period maps (an edge's first part applied twice moved the
    off-grid state by tens of microvolts)."""
    lad = ladder.design()
    pwm = ladder.Pwm(duty, 3.3, rise=rise)
    x0 = np.array([1.0, 1.1, 1.2, 1.3])
    t, v = ladder.waveform(lad, pwm, x0, 33, steps=4)
    s = np.append(ladder.embed(x0), 1.0)
    for n in range(33):
        s = ladder.period_map(lad, pwm, n) @ s
        k = int(np.argmin(abs(t - (n + 1))))
        assert t[k] == pytest.approx(n + 1)
        # waveform() records the state after the next phi1's charge sharing (the last point: before it)
        want = s if n == 32 else ladder._phi1_start(lad, ladder._eye()) @ s
        assert v[k] == pytest.approx(want[:4], abs=1e-9)


def test_stop_window_deviation_known_cases():
    """No window, no deviation; a stuck input over twice the clocks deviates about twice as much; the
    deviation scales with VDD; a bad argument fails."""
    lad = ladder.design()
    pwm = ladder.Pwm(0.25, 3.3, rise=0.4)
    assert ladder.stop_window_deviation(lad, pwm, clocks=0, frames=3) == pytest.approx(0.0, abs=1e-12)
    one = ladder.stop_window_deviation(lad, pwm, clocks=1, frames=6)
    two = ladder.stop_window_deviation(lad, pwm, clocks=2, frames=6)
    assert 1.7 < two / one < 2.1
    hi = ladder.stop_window_deviation(lad, ladder.Pwm(0.25, 3.6, rise=0.4), clocks=2, frames=6)
    assert hi / two == pytest.approx(3.6 / 3.3, rel=1e-6)
    assert 5e-3 < two < 20e-3
    with pytest.raises(ValueError):
        ladder.stop_window_deviation(lad, pwm, clocks=-1)
