"""leifilt.measure.clkgen, the clkgen bench's post: the gaps of a record with known edges, the worst
of unequal gaps in both orders, and records that must fail (the gap logic itself is
leifilt.measure.waves.clock_gaps, tested in tests/test_measure.py)."""

import numpy as np
import pytest

from leifilt.constants import T_CLK
from leifilt.measure import clkgen

VDD = 3.3
EDGE = 1e-9


def wave(t, pulses, low=False):
    v = np.zeros_like(t)
    for a, b in pulses:
        up = np.clip((t - (a - EDGE / 2)) / EDGE, 0, 1)
        down = np.clip(((b + EDGE / 2) - t) / EDGE, 0, 1)
        v = np.maximum(v, np.minimum(up, down))
    v = VDD * v
    return VDD - v if low else v


def record(path, g12, g21, drop=None, garble=False):
    """clkgen_rec.txt of 6 clock periods from T/2: p1 on for 0.45 T, p2 g12 after p1 ends, the
    next p1 g21 after p2 ends; p1b/p2b the complements; RUNH high; i_cg 1 uA."""
    t = np.arange(0, 7 * T_CLK, 0.5e-9)
    p1, p2 = [], []
    for k in range(6):
        a = T_CLK / 2 + k * T_CLK
        b = a + 0.45 * T_CLK
        p1.append((a, b))
        p2.append((b + g12, a + T_CLK - g21))
    cols = {"v(p1)": wave(t, p1), "v(p1b)": wave(t, p1, low=True), "v(p2)": wave(t, p2),
            "v(p2b)": wave(t, p2, low=True), "v(runh)": np.full_like(t, VDD), "i_cg": np.full_like(t, 1e-6)}
    if drop:
        cols[drop] = np.full_like(t, VDD)
    lines = ["time " + " ".join(cols)]
    lines += [" ".join(f"{x:.12g}" for x in row) for row in zip(t, *cols.values())]
    if garble:
        lines[5] = lines[5].replace(" ", " x ", 1)
    path.write_text("\n".join(lines) + "\n")


def run_post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = clkgen.main()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {k: float(v) for k, v in out.items()}


@pytest.mark.parametrize("g12, g21", [(20e-9, 30e-9), (35e-9, 15e-9)])
def test_the_worst_gap_in_either_order(tmp_path, monkeypatch, capsys, g12, g21):
    record(tmp_path / "clkgen_rec.txt", g12, g21)
    code, f = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert f["gap_12_ns"] == pytest.approx(g12 * 1e9, abs=0.2)
    assert f["gap_21_ns"] == pytest.approx(g21 * 1e9, abs=0.2)
    assert f["gap_ns"] == pytest.approx(min(g12, g21) * 1e9, abs=0.2)
    assert f["i_clkgen_ua"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("drop, garble", [("v(p2b)", False), (None, True)])
def test_a_missing_phase_or_a_garbled_record_prints_no_gap(tmp_path, monkeypatch, capsys, drop, garble):
    record(tmp_path / "clkgen_rec.txt", 20e-9, 30e-9, drop=drop, garble=garble)
    code, f = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and f == {}


def test_no_record_fails(tmp_path, monkeypatch, capsys):
    code, f = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and f == {}
