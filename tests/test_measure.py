"""Tests of the benches' measurements (leifilt/measure/waves.py): known answers, both orders, bad input."""

import dataclasses
import math

import numpy as np
import pytest

from leifilt import constants
from leifilt.design import ladder
from leifilt.measure import waves

LAD = ladder.design()


# ---- READ_WRDATA

def _write(tmp_path, text):
    p = tmp_path / "rec.txt"
    p.write_text(text)
    return p


def test_read_wrdata_known_columns(tmp_path):
    p = _write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-6 3 4\n 2e-6 5 6\n")
    d = waves.read_wrdata(p, ["v(b)", "v(a)"])
    assert list(d["v(a)"]) == [1, 3, 5] and list(d["v(b)"]) == [2, 4, 6]


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n1 x\n2 3\n", "time v(a)\n0 1\n1 2 3\n2 3\n",
                                  "time v(a)\n0 1\n", "time v(a)\n0 1\n1 nan\n2 3\n",
                                  "time v(a)\n0 1\n2 2\n1 3\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    with pytest.raises(ValueError):
        waves.read_wrdata(_write(tmp_path, text), ["v(a)"])


def test_read_wrdata_keeps_the_last_row_of_a_printed_time(tmp_path):
    d = waves.read_wrdata(_write(tmp_path, "time v(a)\n0 1\n1e-6 2\n1e-6 5\n1e-6 7\n2e-6 3\n"), ["v(a)"])
    assert list(d["time"]) == [0, 1e-6, 2e-6] and list(d["v(a)"]) == [1, 7, 3]


def test_read_wrdata_missing_file_or_column_fails(tmp_path):
    with pytest.raises(ValueError):
        waves.read_wrdata(tmp_path / "none.txt", ["v(a)"])
    with pytest.raises(ValueError):
        waves.read_wrdata(_write(tmp_path, "time v(a)\n0 1\n1 2\n2 3\n"), ["v(c)"])


# ---- PHASES

def _phases(gap, periods=4, n=4000, vdd=3.3):
    """Ideal two-phase clock with a gap (fraction of a period) between the phases; negative = overlap."""
    t = np.linspace(0, periods, n * periods, endpoint=False)
    f = t % 1.0
    p1 = np.where((f > gap / 2) & (f < 0.5 - gap / 2), vdd, 0.0)
    p2 = np.where((f > 0.5 + gap / 2) & (f < 1 - gap / 2), vdd, 0.0)
    if gap < 0:
        p1 = np.where((f < 0.5 - gap / 2) | (f > 1 + gap / 2), vdd, 0.0)
        p2 = np.where((f > 0.5 + gap / 2) | (f < -gap / 2), vdd, 0.0)
    return t, p1, p2, vdd


def test_check_phases_passes_a_clean_clock():
    t, p1, p2, vdd = _phases(0.01)
    waves.check_phases(t, p1, p2, vdd, vdd - p1, vdd - p2)


@pytest.mark.parametrize("swap", [False, True])
def test_check_phases_rejects_overlap_in_both_orders(swap):
    t, p1, p2, vdd = _phases(-0.01)
    a, b = (p2, p1) if swap else (p1, p2)
    with pytest.raises(ValueError):
        waves.check_phases(t, a, b, vdd)


def test_check_phases_rejects_overlap_seen_only_at_the_pmos_gates():
    t, p1, p2, vdd = _phases(0.01)
    _, q1, q2, _ = _phases(-0.01)
    with pytest.raises(ValueError):
        waves.check_phases(t, p1, p2, vdd, vdd - q1, vdd - q2)


def test_check_phases_garbled_fails():
    t, p1, p2, vdd = _phases(0.01)
    with pytest.raises(ValueError):
        waves.check_phases(t, p1[:-5], p2, vdd)
    p1 = p1.copy()
    p1[3] = np.nan
    with pytest.raises(ValueError):
        waves.check_phases(t, p1, p2, vdd)


# ---- TAU1

@pytest.mark.parametrize("scale", [0.97, 1.0, 1.03, 0.5, 2.0])
def test_fit_tau1_known_answer_switched_unit(scale):
    # a parasitic on the switched node scales Cs1: the fit returns that ladder's tau1
    truth = dataclasses.replace(LAD, cs=(LAD.cs[0] * scale, LAD.cs[1], LAD.cs[2]))
    v1 = waves.step_response_v1(truth, 1.65, 64)
    assert waves.fit_tau1(v1, 1.65, LAD) == pytest.approx(ladder.tau1_periods(truth), rel=1e-4)


@pytest.mark.parametrize("cs_scale, rc_scale", [(0.95, 1.2), (1.05, 0.8)])
def test_fit_tau1_needs_the_corners_anti_alias_rc(cs_scale, rc_scale):
    # the corner moves R_aa C_aa by about 20 % (rppd and cap_cmim each about 10 %): given that
    # corner's R_aa C (leifilt/measure/tau1_post.py measures it), the fit returns the true tau1, R_aa C1
    # included, in both orders of the two errors; held at the design value, it is several % off
    truth = dataclasses.replace(LAD, cs=(LAD.cs[0] * cs_scale, LAD.cs[1], LAD.cs[2]), raa=LAD.raa * rc_scale)
    v1 = waves.step_response_v1(truth, 3.3, 64)
    corner = dataclasses.replace(LAD, raa=LAD.raa * rc_scale)
    assert waves.fit_tau1(v1, 3.3, corner) == pytest.approx(ladder.tau1_periods(truth), rel=1e-4)
    assert abs(waves.fit_tau1(v1, 3.3, LAD) / ladder.tau1_periods(truth) - 1) > 0.02


@pytest.mark.parametrize("scale", [0.97, 1.03])
def test_fit_tau1_reads_an_integrating_error_with_its_sign(scale):
    # C1 off by 3 %: read as 70-100 % of the true tau1 deviation, never the wrong sign or twice it
    truth = dataclasses.replace(LAD, c=(LAD.c[0] * scale, LAD.c[1], LAD.c[2]))
    v1 = waves.step_response_v1(truth, 1.65, 64)
    true_dev = ladder.tau1_periods(truth) / ladder.tau1_periods(LAD) - 1
    got_dev = waves.fit_tau1(v1, 1.65, LAD) / ladder.tau1_periods(LAD) - 1
    assert 0.7 < got_dev / true_dev < 1.0


def test_fit_tau1_rejects_overlapping_phases():
    v1 = waves.step_response_v1(LAD, 1.65, 64)
    with pytest.raises(ValueError, match="overlap"):
        waves.fit_tau1(v1, 1.65, LAD, phases=_phases(-0.005))
    waves.fit_tau1(v1, 1.65, LAD, phases=_phases(0.005))


def test_fit_tau1_bad_records_fail():
    v1 = waves.step_response_v1(LAD, 1.65, 64)
    with pytest.raises(ValueError):
        waves.fit_tau1(v1[:4], 1.65, LAD)
    with pytest.raises(ValueError):
        waves.fit_tau1(np.zeros(65), 1.65, LAD)          # nothing moved
    bad = v1.copy()
    bad[10] = np.inf
    with pytest.raises(ValueError):
        waves.fit_tau1(bad, 1.65, LAD)


# ---- DC ERROR AND RIPPLE

def _model_record(duty, vdd, e0, offset=0.0, frames=2):
    pwm = ladder.Pwm(duty, vdd)
    x_ss = ladder.periodic_state(LAD, pwm)
    x0 = x_ss + e0
    t, v = ladder.waveform(LAD, pwm, x0, frames * ladder.FRAME, steps=8)
    phi, beta = ladder.frame_affine(LAD, pwm)
    return t, v[:, 3] + offset, x0, phi @ x0 + beta, x_ss


@pytest.mark.parametrize("offset", [7e-3, -7e-3, 0.0, 12e-3])
def test_settled_error_known_offset(offset):
    duty, vdd = 0.25, 3.3
    e0 = np.array([0.02, 0.015, 0.012, 0.010])          # a state still drifting
    t, v, x0, x1, x_ss = _model_record(duty, vdd, e0, offset)
    mean0 = waves.frame_mean(t, v, 0.0)
    err, got_ss = waves.settled_error(LAD, x0, x1, mean0, duty * vdd)
    assert np.allclose(got_ss, x_ss, atol=1e-9)
    assert err == pytest.approx(offset + ladder.dc_error(LAD, ladder.Pwm(duty, vdd)), abs=0.02e-3)


def test_settled_error_differs_from_the_raw_mean():
    # the raw mean of a drifting frame is off by mV; the conversion must take that out
    e0 = np.array([0.02, 0.015, 0.012, 0.010])
    t, v, x0, x1, _ = _model_record(0.5, 3.3, e0)
    raw = waves.frame_mean(t, v, 0.0) - 1.65
    err, _ = waves.settled_error(LAD, x0, x1, waves.frame_mean(t, v, 0.0), 1.65)
    assert abs(raw) > 3e-3 and abs(err) < 0.05e-3


def test_settled_error_bad_input_fails():
    with pytest.raises(ValueError):
        waves.settled_error(LAD, np.zeros(3), np.zeros(4), 1.0, 1.0)
    with pytest.raises(ValueError):
        waves.settled_error(LAD, np.zeros(4), np.zeros(4), math.nan, 1.0)


def test_frame_mean_known_answer():
    t = np.linspace(0, 64, 6401)
    v = 1.0 + 0.5 * np.sin(2 * np.pi * t / 32) + 0.25 * (t > 40)
    assert waves.frame_mean(t, v, 0.0) == pytest.approx(1.0, abs=1e-6)
    assert waves.frame_mean(t, v, 32.0) == pytest.approx(1.0 + 0.25 * 24 / 32, abs=1e-3)
    with pytest.raises(ValueError):
        waves.frame_mean(t, v, 40.0)


@pytest.mark.parametrize("pp", [1.2e-3, 0.6e-3])
def test_dr4_ripple_with_a_decaying_offset(pp):
    # a known periodic ripple plus the decaying part of a 10 mV deviation: ripple within 0.05 mV
    t = np.linspace(0, 32, 32 * 64, endpoint=False)
    # a legal 15 mV DC error still settling along the slowest mode of the frame map
    w, vecs = np.linalg.eig(ladder.frame_phi(LAD))
    slow = np.real(vecs[:, np.argmax(np.abs(w))])
    e0 = 0.015 * slow / slow[3]
    ripple = pp / 2 * np.sin(2 * np.pi * t / 32 + 0.3)
    v = 1.65 + ripple + ladder.decaying_part(LAD, e0, t)
    x_ss = np.full(4, 1.65)
    got = waves.periodic_ripple(LAD, t, v, x_ss + e0, x_ss, 0.0)
    assert abs(got - pp) < 0.05e-3
    assert np.ptp(v) > pp + 0.2e-3        # read raw, the drift would count as ripple


def test_dr4_ripple_of_the_model_record():
    e0 = np.array([0.01, 0.01, 0.01, 0.01])
    t, v, x0, _, x_ss = _model_record(0.5, 3.3, e0, frames=1)
    got = waves.periodic_ripple(LAD, t, v, x0, x_ss, 0.0)
    assert got == pytest.approx(ladder.ripple_pp(LAD, ladder.Pwm(0.5, 3.3)), abs=0.05e-3)


def test_periodic_ripple_bad_input_fails():
    t = np.linspace(0, 32, 100)
    with pytest.raises(ValueError):
        waves.periodic_ripple(LAD, t, np.ones(99), np.zeros(4), np.zeros(4), 0.0)
    with pytest.raises(ValueError):
        waves.periodic_ripple(LAD, t, np.ones(100), np.zeros(4), np.zeros(4), 20.0)


# ---- SETTLE AND STEP

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_known_answer(sign):
    t = np.linspace(0, 20e-6, 20001)
    t0, tau = 2e-6, 1e-6
    v = 1.0 + sign * 0.1 * np.exp(-np.clip(t - t0, 0, None) / tau)
    assert waves.settle_time(t, v, t0, 1.0, 1e-3) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_never_settled_fails():
    t = np.linspace(0, 1, 100)
    with pytest.raises(ValueError):
        waves.settle_time(t, 1 + 0.1 * t, 0.0, 1.0, 1e-3)
    with pytest.raises(ValueError):
        waves.settle_time(t, np.ones(100), 2.0, 1.0, 1e-3)


def test_step_ratio_known_and_signs():
    assert waves.step_ratio(0.8, 1.4, 0.8, 1.4) == pytest.approx(1.0)
    assert waves.step_ratio(0.8, 1.1, 0.8, 1.4) == pytest.approx(0.5)
    assert waves.step_ratio(1.4, 0.8, 0.8, 1.4) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        waves.step_ratio(0.8, 1.4, 1.0, 1.0)


def test_ideal_step_means():
    before, after = waves.ideal_step_means(LAD, 0.25, 0.5, 3.3, 16)
    assert before == pytest.approx(0.825, abs=0.2e-3)
    # 16 frames after the step the ladder has covered 1 - 0.92^16 ~ 0.7 of the step
    assert 0.6 < (after - before) / 0.825 < 0.8


def test_rising_crossing_known_answer_and_edge():
    t = np.linspace(0, 10, 1001)
    v = np.where(t < 3, 0.0, np.where(t < 6, 1.2, 0.0))   # rises near 3, falls near 6
    ramp = np.clip((t - 7) / 1.0, 0, 1) * 1.2             # a second rise from 7 to 8
    v = np.maximum(v, ramp)
    assert waves.rising_crossing(t, v, 0.6, 0.0) == pytest.approx(2.995, abs=0.01)
    # after the first rise it finds the second, half-way up the ramp (not the falling edge at 6)
    assert waves.rising_crossing(t, v, 0.6, 4.0) == pytest.approx(7.5, abs=1e-6)
    # already high at the start: the crossing is the next rise, not the start
    assert waves.rising_crossing(t, v, 0.6, 5.0) == pytest.approx(7.5, abs=1e-6)


def test_rising_crossing_fails_without_rise_or_on_bad_input():
    t = np.linspace(0, 1, 100)
    with pytest.raises(ValueError):
        waves.rising_crossing(t, 1.2 - t, 0.6, 0.0)        # only a fall
    with pytest.raises(ValueError):
        waves.rising_crossing(t, np.full(100, np.nan), 0.6, 0.0)
    with pytest.raises(ValueError):
        waves.rising_crossing(t, t, 0.6, 2.0)              # start outside the record


def test_window_mean_known_answer_and_bad_window():
    t = np.linspace(0, 10, 1001)
    v = np.where(t < 5, 2.0, 6.0)
    assert waves.window_mean(t, v, 0.0, 4.0) == pytest.approx(2.0)
    assert waves.window_mean(t, v, 6.0, 10.0) == pytest.approx(6.0)
    assert waves.window_mean(t, v, 2.0, 8.0) == pytest.approx(4.0, abs=0.01)
    with pytest.raises(ValueError):
        waves.window_mean(t, v, 8.0, 2.0)
    with pytest.raises(ValueError):
        waves.window_mean(t, v, 0.0, 11.0)


def test_tau1_bench_copies_r_aa_and_cu_as_the_core_draws_them():
    # benches/tau1.sp measures a copy of R_aa and one Cu unit, sized by benches/constants.inc: both
    # must stay the core's geometry (leifilt/constants.py, typed into ip/lf_core.spice by leifilt.gen.core)
    import re
    from leifilt import ROOT
    deck = (ROOT / "benches" / "tau1.sp").read_text()
    core = (ROOT / "ip" / "lf_core.spice").read_text()
    inc = dict(re.findall(r"^\.param (\w+) = (\S+)$", (ROOT / "benches" / "constants.inc").read_text(), flags=re.M))
    assert ".include benches/constants.inc" in deck

    def strips(text, prefix):
        return re.findall(rf"^{prefix}\d+ \S+ \S+ \S+ rppd (w=\S+ l=\S+ .*)$", text, flags=re.M)

    copy = [re.sub(r"\{(\w+)\}", lambda m: inc[m.group(1)], s) for s in strips(deck, "XRM")]
    raa = strips(core, "XRAA")
    assert len(copy) == len(raa) == constants.RAA_STRIPS and set(copy) == set(raa)
    assert f"{constants.RAA_L_UM / len(raa):g}u" in raa[0] and f"w={constants.RAA_W_UM:g}u" in raa[0]
    cm = re.findall(r"^XCM \S+ \S+ cap_cmim (w=\S+ l=\S+)$", deck, flags=re.M)
    cm = [re.sub(r"\{(\w+)\}", lambda m: inc[m.group(1)], s) for s in cm]
    assert cm == [f"w={constants.CU_SIDE_UM:g}u l={constants.CU_SIDE_UM:g}u"]
    assert cm[0] in core


# ---- START_TIME (DESIGN REVIEW R1)

def _rising(t, t_on, tau, final):
    return np.where(t < t_on, 0.0, final * (1 - np.exp(-(t - t_on) / tau)))


def test_start_time_known_answer():
    t = np.linspace(0, 30e-6, 30001)
    i = _rising(t, 5e-6, 1e-6, 2e-6)
    # 90 % of the expected 2 uA is reached after ln(10) tau
    assert waves.start_time(t, i, 5e-6, 30e-6, 2e-6) == pytest.approx(math.log(10) * 1e-6, rel=1e-3)
    # against an expected current of 2.1 uA, 90 % (1.89 uA) takes longer: -tau ln(1 - 1.89/2)
    assert waves.start_time(t, i, 5e-6, 30e-6, 2.1e-6) == pytest.approx(-1e-6 * math.log(1 - 1.89 / 2), rel=1e-3)


def test_start_time_dead_or_low_block_fails():
    t = np.linspace(0, 30e-6, 3001)
    with pytest.raises(ValueError):
        waves.start_time(t, np.full_like(t, 5.7e-18), 5e-6, 30e-6, 2e-6)   # never started
    with pytest.raises(ValueError):
        waves.start_time(t, _rising(t, 5e-6, 1e-6, 1.5e-6), 5e-6, 30e-6, 2e-6)   # settles at 75 %


def test_start_time_bad_input_fails():
    t = np.linspace(0, 30e-6, 3001)
    i = _rising(t, 5e-6, 1e-6, 2e-6)
    for args in [(t, i, 5e-6, 40e-6, 2e-6), (t, i, 5e-6, 30e-6, 0.0), (t, i[:-1], 5e-6, 30e-6, 2e-6),
                 (t, np.where(t > 1e-5, np.nan, i), 5e-6, 30e-6, 2e-6)]:
        with pytest.raises(ValueError):
            waves.start_time(*args)


# ---- CLOCK_GAPS (DESIGN REVIEW R2)

def _clock(gap1=0.02, gap2=0.03, drop=None, runt_at=None, sleep_pulse=False, vdd=3.3, n=20000):
    """Two phases over periods 0-2 and 6-8 (RUN up there), phi1 in the first half; gap1 from phi1
    off to phi2 on, gap2 from phi2 off to phi1 on (fractions of a period); runt_at: period whose
    phi1 is cut to 0.01 T.  PB nets are the
    inverses, 1e-3 T later."""
    t = np.linspace(-0.5, 9.8, n)
    run = np.where(((t > -0.1) & (t < 3)) | ((t > 5.9) & (t < 9.2)), vdd, 0.0)
    p1 = np.zeros_like(t)
    p2 = np.zeros_like(t)
    for k in [0, 1, 2, 6, 7, 8]:
        if drop != ("p1", k):
            p1[(t > k + gap2) & (t < (k + gap2 + 0.01 if runt_at == k else k + 0.5))] = vdd
        if drop != ("p2", k):
            p2[(t > k + 0.5 + gap1) & (t < k + 1)] = vdd
    if sleep_pulse:
        p1[(t > 4.0) & (t < 4.4)] = vdd
    lag = 1e-3
    p1b = vdd - np.interp(t - lag, t, p1)
    p2b = vdd - np.interp(t - lag, t, p2)
    return t, {"p1": p1, "p1b": p1b, "p2": p2, "p2b": p2b}, run, vdd


def test_clock_gaps_known_answer():
    t, nets, run, vdd = _clock(0.02, 0.03)
    g = waves.clock_gaps(t, nets, run, vdd, 6, 0.2)
    assert g["gap_12"] == pytest.approx(0.02 - 1e-3, abs=2e-3)      # p1b trails p1 by 1e-3 T
    assert g["gap_21"] == pytest.approx(0.03 - 1e-3, abs=2e-3)
    assert g["gap"] == pytest.approx(min(g["gap_12"], g["gap_21"]))
    # the worse direction is picked in both orders
    g2 = waves.clock_gaps(*_clock(0.03, 0.02), 6, 0.2)
    assert g2["gap_12"] == pytest.approx(0.03 - 1e-3, abs=2e-3) and g2["gap"] == pytest.approx(0.02 - 1e-3, abs=2e-3)


def test_clock_gaps_overlap_is_negative():
    t, nets, run, vdd = _clock(-0.01, 0.03)
    assert waves.clock_gaps(t, nets, run, vdd, 6, 0.2)["gap_n"] == pytest.approx(-0.01, abs=2e-3)


@pytest.mark.parametrize("kw", [{"drop": ("p2", 7)}, {"drop": ("p1", 0)}, {"runt_at": 7}, {"sleep_pulse": True}])
def test_clock_gaps_broken_clock_fails(kw):
    with pytest.raises(ValueError):
        waves.clock_gaps(*_clock(**kw), 6, 0.2)


def test_clock_gaps_dead_phase_fails():
    # design review R2's case: phi2 never fires
    t, nets, run, vdd = _clock()
    nets["p2"] = np.zeros_like(t)
    nets["p2b"] = np.full_like(t, vdd)
    with pytest.raises(ValueError):
        waves.clock_gaps(t, nets, run, vdd, 6, 0.2)


def test_clock_gaps_bad_input_fails():
    t, nets, run, vdd = _clock()
    with pytest.raises(ValueError):
        waves.clock_gaps(t, {"p1": nets["p1"]}, run, vdd, 6, 0.2)
    with pytest.raises(ValueError):
        waves.clock_gaps(t, nets, run[:-1], vdd, 6, 0.2)


def test_deck_t0():
    assert waves.deck_t0({"t0v": np.full(5, 4e-6)}) == 4e-6
    for rec in [{}, {"t0v": np.array([4e-6, 5e-6])}, {"t0v": np.zeros(3)}, {"t0v": np.array([])}]:
        with pytest.raises(ValueError):
            waves.deck_t0(rec)


# ---- WAKE_DEVIATION (DESIGN REVIEW R3, R4)

def _sleep_case(na_error=0.0, slip=0, frames_after=2, vdd=3.3):
    """Ideal ladder, 50 % duty, boundaries at the stop's clock (16 into the frame), a little off its
    orbit before the sleep; after the restart NA is off by na_error and the input slipped by `slip`
    clocks.  Returns the arguments of wake_deviation and the true peak from 200 simulated frames."""
    pwm = ladder.Pwm(0.5, vdd, rise=16)
    x_pre = ladder.periodic_state(LAD, pwm) + np.array([2e-3, 1e-3, -1e-3, 3e-3])
    phi, beta = ladder.frame_affine(LAD, pwm)
    x_stop = phi @ x_pre + beta
    mean_pre = ladder.frame_mean_v3(LAD, pwm, x_pre)
    after = ladder.Pwm(0.5, vdd, rise=16 - slip)
    phi_a, beta_a = ladder.frame_affine(LAD, after)
    x, xr = x_stop + np.array([na_error, 0, 0, 0]), x_stop
    xs, means, true = [x], [], []
    for k in range(200):
        m, ref = ladder.frame_mean_v3(LAD, after, x), ladder.frame_mean_v3(LAD, pwm, xr)
        true.append(m - ref)
        if k < frames_after:
            means.append(m)
        x, xr = phi_a @ x + beta_a, phi @ xr + beta
        if k < frames_after:
            xs.append(x)
    return (LAD, x_pre, x_stop, mean_pre, np.array(xs), np.array(means)), max(true, key=abs)


def test_wake_deviation_perfect_hold_is_zero():
    args, truth = _sleep_case()
    peak, measured = waves.wake_deviation(*args)
    assert abs(truth) < 1e-9 and abs(peak) < 1e-6 and max(map(abs, measured)) < 1e-6


@pytest.mark.parametrize("case", [{"na_error": 0.05}, {"na_error": -0.02}, {"slip": 1}, {"slip": -3}])
def test_wake_deviation_matches_simulated_frames(case):
    args, truth = _sleep_case(**case)
    peak, _ = waves.wake_deviation(*args, slipped=case.get("slip", 0) != 0)
    assert abs(truth) > 2e-4
    assert peak == pytest.approx(truth, rel=1e-4, abs=2e-6)


def test_wake_deviation_unslipped_needs_no_orbit_extrapolation():
    # a held error at the restart, with the states before the sleep far off their orbit: the
    # projection from the error at the restart reads the truth; both ways agree on the ideal ladder
    args, truth = _sleep_case(na_error=0.03)
    assert waves.wake_deviation(*args)[0] == pytest.approx(truth, rel=1e-4)
    assert waves.wake_deviation(*args, slipped=True)[0] == pytest.approx(truth, rel=1e-4)


def test_wake_deviation_sign_follows_the_error():
    up, _ = _sleep_case(na_error=0.05)
    down, _ = _sleep_case(na_error=-0.05)
    assert waves.wake_deviation(*up)[0] > 0 > waves.wake_deviation(*down)[0]


@pytest.mark.parametrize("na_error", [0.05, -0.02])
def test_wake_deviation_from_the_restart_state_alone(na_error):
    # no frame observed after the restart (the 25 ms bench): the projection of the held error
    # reads the 200 simulated frames' peak, with its sign, and needs nothing from before the stop
    args, truth = _sleep_case(na_error=na_error, frames_after=0)
    lad, x_pre, x_stop, mean_pre, xs, means = args
    assert xs.shape == (1, 4) and means.size == 0 and abs(truth) > 2e-4
    peak, measured = waves.wake_deviation(lad, None, x_stop, None, xs, means)
    assert measured == [] and peak == pytest.approx(truth, rel=1e-4)
    assert peak == pytest.approx(waves.wake_deviation(*_sleep_case(na_error=na_error)[0])[0], rel=1e-4)


def test_wake_deviation_from_the_restart_state_alone_fails_where_it_cannot_hold():
    args, _ = _sleep_case(na_error=0.05, frames_after=0)
    lad, x_pre, x_stop, mean_pre, xs, means = args
    with pytest.raises(ValueError):          # a slipped restart needs the frames' own orbit
        waves.wake_deviation(lad, x_pre, x_stop, mean_pre, xs, means, slipped=True)
    with pytest.raises(ValueError):          # a state without its frame means
        waves.wake_deviation(lad, None, x_stop, None, np.vstack([xs, xs]), means)
    with pytest.raises(ValueError):          # measured frames without the frame before the stop
        full, _ = _sleep_case(na_error=0.05)
        waves.wake_deviation(full[0], None, full[2], None, full[4], full[5])
    with pytest.raises(ValueError):
        waves.wake_deviation(lad, None, x_stop[:3], None, xs, means)


def test_wake_deviation_bad_input_fails():
    args, _ = _sleep_case()
    lad, x_pre, x_stop, mean_pre, xs, means = args
    with pytest.raises(ValueError):          # one frame: too few for a slipped restart's orbit
        waves.wake_deviation(lad, x_pre, x_stop, mean_pre, xs[:2], means[:1], slipped=True)
    for bad in [(lad, x_pre, x_stop, mean_pre, xs, means[:1]),
                (lad, x_pre, x_stop, float("nan"), xs, means), (lad, x_pre, x_stop, mean_pre, xs[:, :3], means)]:
        with pytest.raises(ValueError):
            waves.wake_deviation(*bad)


# ---- WAKE TRANSIENT (DESIGN REVIEW DL8, W1)

def test_falling_crossing_known_and_missing():
    t = np.linspace(0, 4, 401)
    v = np.interp(t, [0, 2.45, 2.55, 4], [1, 1, 0, 0])
    assert waves.falling_crossing(t, v, 0.5, 0.0) == pytest.approx(2.5, abs=1e-9)
    with pytest.raises(ValueError):
        waves.falling_crossing(t, v, 0.5, 3.0)


def test_peak_deviation_sign_in_both_orders():
    t = np.linspace(0, 10, 1001)
    up = np.interp(t, [0, 1, 2, 3, 4, 10], [0, 0.03, 0, -0.01, 0, 0])
    down = np.interp(t, [0, 1, 2, 3, 4, 10], [0, -0.01, 0, 0.03, 0, 0])
    assert waves.peak_deviation(t, up, 0.0, 0, 10) == pytest.approx(0.03)
    assert waves.peak_deviation(t, -up, 0.0, 0, 10) == pytest.approx(-0.03)
    assert waves.peak_deviation(t, down, 0.0, 0, 10) == pytest.approx(0.03)
    assert waves.peak_deviation(t, down, 0.0, 0, 2) == pytest.approx(-0.01)
    assert waves.peak_deviation(t, up + 0.005, 0.005, 0, 10) == pytest.approx(0.03)


def test_band_excursion_known_answers():
    t = np.linspace(0, 10, 1001)
    # from -9 mV at the wake back to 0 (the value before the sleep): inside the band, 0
    inside = -0.009 * np.exp(-t / 0.3)
    assert waves.band_excursion(t, inside, -0.009, 0.0, 0, 10) == 0.0
    assert waves.band_excursion(t, inside, 0.0, -0.009, 0, 10) == 0.0        # band's ends in either order
    # overshoot 3 mV above 0, undershoot 5 mV below -9 mV: the larger, 5 mV
    v = np.interp(t, [0, 1, 2, 3, 10], [-0.009, 0.003, -0.014, 0.0, 0.0])
    assert waves.band_excursion(t, v, -0.009, 0.0, 0, 10) == pytest.approx(0.005)
    assert waves.band_excursion(t, v, 0.0, -0.009, 0, 10) == pytest.approx(0.005)
    # a window that ends on the way up: the interpolated end, 1.8 mV above the band
    assert waves.band_excursion(t, v, -0.009, 0.0, 0, 0.9) == pytest.approx(0.0018)


def test_deviation_area_known_answers():
    t = np.linspace(0, 10, 101)
    # a triangle of 30 mV over 2 us: 30 mV us; as a negative pulse: the same area, signed -30
    tri = np.interp(t, [0, 1, 2, 10], [0, 0.03, 0, 0])
    assert waves.deviation_area(t, tri, 0.0, 0, 10) == pytest.approx((0.03, 0.03))
    assert waves.deviation_area(t, -tri + 0.002, 0.002, 0, 10) == pytest.approx((0.03, -0.03))
    # a line from -1 to +1 crossing at 5 (samples straddle it): |area| = 5, signed 0
    t2 = np.array([0.0, 4.5, 5.5, 10.0])
    line = (t2 - 5) / 5
    assert waves.deviation_area(t2, line, 0.0, 0, 10) == pytest.approx((5.0, 0.0))
    # only a part of the window
    assert waves.deviation_area(t, tri, 0.0, 0, 1)[0] == pytest.approx(0.015)


def test_largest_step():
    t = np.array([0.0, 1.0, 1.1, 1.2, 3.0, 3.5])
    assert waves.largest_step(t, 1.05, 1.15) == pytest.approx(0.05)     # the window's own stretches
    assert waves.largest_step(t, 1.0, 3.2) == pytest.approx(1.8)
    assert waves.largest_step(t, 0.9, 1.05) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        waves.largest_step(t, 3.0, 4.0)


@pytest.mark.parametrize("call", [
    lambda t, v: waves.peak_deviation(t, v, float("nan"), 0, 1),
    lambda t, v: waves.peak_deviation(t, v, 0.0, 0, 11),
    lambda t, v: waves.band_excursion(t, v, 0.0, float("inf"), 0, 1),
    lambda t, v: waves.band_excursion(t, v, 0.0, 0.001, 2, 1),
    lambda t, v: waves.deviation_area(t, v, 0.0, -1, 1),
    lambda t, v: waves.deviation_area(t[:-1], v, 0.0, 0, 1),
    lambda t, v: waves.deviation_area(t, np.where(t > 5, np.nan, v), 0.0, 0, 1),
])
def test_wake_measures_bad_input_fails(call):
    t = np.linspace(0, 10, 101)
    with pytest.raises(ValueError):
        call(t, np.sin(t))
