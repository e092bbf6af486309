"""leifilt.measure.bufwake_post: a synthetic buffer record with a known entry step, drift, wake
offset and recovery (an overshoot past the value before the sleep, then an exponential), and a
garbled or missing record, which must fail."""

import math

import numpy as np
import pytest

from leifilt.measure import bufwake_post as post

V0 = 1.65
STEP, DRIFT, OVER, TAU = -6e-3, -0.5, 1.5e-3, 1.0e-6       # V, V/s, V above V0, s


def vout_of(t):
    v = np.full_like(t, V0)
    asleep = (t >= post.ENTRY) & (t < post.WAKE)
    v[asleep] = V0 + STEP + DRIFT * (t[asleep] - post.ENTRY)
    w = t >= post.WAKE
    off = STEP + DRIFT * (post.WAKE - post.ENTRY)
    x = (t[w] - post.WAKE) / TAU
    # from the wake's offset up through V0 to V0 + OVER at x = 1, then back to V0
    v[w] = V0 + np.where(x < 1, off + (OVER - off) * x, OVER * np.exp(-(x - 1)))
    return v


def record(path, garble=False):
    t = np.unique(np.concatenate([np.linspace(0, 2.06e-3, 20001), post.WAKE + np.linspace(0, 12e-6, 12001)]))
    v = vout_of(t)
    lines = ["time v(vout) v(n3) v(enh)"] + [f"{a:.12g} {b:.12g} {V0:.6g} 3.3" for a, b in zip(t, v)]
    if garble:
        lines[40] = "0.001 x 1.65 3.3"
    path.write_text("\n".join(lines) + "\n")


def test_known_record(tmp_path, monkeypatch, capsys):
    record(tmp_path / "bufwake_rec.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    f = {k: float(v) for k, v in (ln.split(" = ") for ln in capsys.readouterr().out.splitlines())}
    off = STEP + DRIFT * (post.WAKE - post.ENTRY)
    assert f["entry_step_mv"] == pytest.approx(1e3 * (STEP + DRIFT * 3e-6), abs=1e-3)
    assert f["drift_mv_per_ms"] == pytest.approx(DRIFT, rel=1e-3)
    assert f["wake_offset_mv"] == pytest.approx(1e3 * off, abs=1e-3)
    assert f["excursion_mv"] == pytest.approx(1e3 * OVER, abs=1e-3)        # above V0, the band's top
    # area: the ramp's two triangles (down to V0, up to OVER) and the exponential's tail
    x0 = -off / (OVER - off)
    area = 0.5 * abs(off) * x0 * TAU + 0.5 * OVER * (1 - x0) * TAU + OVER * TAU * (1 - math.exp(-(post.WINDOW / TAU - 1)))
    assert f["area_mvus"] == pytest.approx(1e9 * area, rel=2e-3)
    assert f["ready_valid_mv"] == pytest.approx(1e3 * OVER * math.exp(-(3.90625e-6 / TAU - 1)), rel=1e-2)


def test_garbled_or_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        post.main()
    record(tmp_path / "bufwake_rec.txt", garble=True)
    with pytest.raises(ValueError):
        post.main()
