import dataclasses
import pathlib

import numpy as np
import pytest

from leifilt import constants
from leifilt.design import ladder
from leifilt.measure import core_tau1_post as post
from leifilt.measure import waves

ROOT = pathlib.Path(__file__).resolve().parent.parent

VDD = 3.3
T0 = 4e-6


def record(cs_scale=1.0, overlap=False):
    """A bench record whose node 1 follows the design ladder (Cs1 scaled) at the period boundaries,
    with clean phases and the corner copies at their design values."""
    lad = ladder.design()
    lad = dataclasses.replace(lad, cs=(lad.cs[0] * cs_scale, lad.cs[1], lad.cs[2]))
    v1 = waves.step_response_v1(lad, VDD, post.PERIODS + 1)
    t = np.arange(0, T0 + (post.PERIODS + 1) * ladder.T_CLK, ladder.T_CLK / 200)
    tp = (t - T0) / ladder.T_CLK
    frac = tp - np.floor(tp)
    run = tp >= 0
    p1 = np.where(run & (frac > 0.01) & (frac < (0.6 if overlap else 0.49)), VDD, 0.0)
    p2 = np.where(run & (frac > 0.51) & (frac < 0.99), VDD, 0.0)
    n1 = np.where(run, v1[np.clip(np.ceil(tp).astype(int), 0, len(v1) - 1)], 0.0)
    return {"time": t, "v(n1)": n1, "v(p1)": p1, "v(p2)": p2, "v(p1b)": VDD - p1, "v(p2b)": VDD - p2,
            "i(vrm)": np.full(t.size, -1.0 / (constants.RAA - post.R_SRC)),
            "i(vcm)": np.full(t.size, -constants.CU * post.C_SLOPE), "t0v": np.full(t.size, T0)}


def test_design_ladder_reads_zero():
    f = post.tau1_figures(record(), VDD)
    assert f["raa_c_scale"] == pytest.approx(1.0, abs=1e-6)
    assert f["err_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("scale", [1.1, 0.9])
def test_larger_or_smaller_cs_known_answer(scale):
    lad = ladder.design()
    want = 100 * (ladder.tau1_periods(dataclasses.replace(lad, cs=(lad.cs[0] * scale,) + lad.cs[1:]))
                  / ladder.tau1_periods(lad) - 1)
    f = post.tau1_figures(record(scale), VDD)
    assert f["err_pct"] == pytest.approx(want, abs=0.05)
    assert (f["err_pct"] < 0) == (scale > 1)


def test_overlapping_phases_fail():
    with pytest.raises(ValueError):
        post.tau1_figures(record(overlap=True), VDD)


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "core_tau1_rec.txt").write_text("time v(n1)\n0 0\n1 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(ValueError):
        post.main()
