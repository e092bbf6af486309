"""Tests of leifilt/design/noise.py: band integrals with known answers, the sources' check, kT/C, bad input."""

import math

import numpy as np
import pytest

from leifilt.design import noise


def test_band_rms_white_and_flicker():
    f = np.logspace(0, 6, 61)
    white = np.full_like(f, 1e-6)                                # 1 uV/sqrt(Hz)
    assert noise.band_rms(f, white, 10, 1e4) == pytest.approx(1e-6 * math.sqrt(1e4 - 10), rel=1e-9)
    flick = np.sqrt(1e-12 / f)                                    # density^2 = 1e-12 / f
    assert noise.band_rms(f, flick, 1, 1e3) == pytest.approx(math.sqrt(1e-12 * math.log(1e3)), rel=1e-9)
    # a band off the grid's points, and twice the density gives twice the noise (not four times)
    assert noise.band_rms(f, 2 * white, 3.3, 47.0) == pytest.approx(2e-6 * math.sqrt(47.0 - 3.3), rel=1e-9)
    with pytest.raises(ValueError):
        noise.band_rms(f, white, 0.5, 10)                         # below the spectrum


def _log(values, total):
    lines = [f"onoise_total = {total:.10e}"]
    lines += [f"onoise_total_{n} = {v:.10e}" for n, v in values.items()]
    return "\n".join(lines) + "\n"


def test_source_totals_leaves_and_checks():
    leaves = {"n.xo.xm1.nsg13_hv_pmos_idid": 3e-5, "n.xo.xm1.nsg13_hv_pmos_flicker": 4e-5,
              "n.xo.xrz.nr1_body thermal noise": 1e-5}
    total = math.sqrt(9e-10 + 16e-10 + 1e-10)
    # a device line (a prefix of its sources' names) that is not their sum is left out, in either place
    for parent_first in (True, False):
        vals = dict(leaves)
        parent = {"n.xo.xm1.nsg13_hv_pmos": 8e-4, "n.xo.xrz.nr1": 3e-3}
        vals = {**parent, **vals} if parent_first else {**vals, **parent}
        got, tot = noise.source_totals(_log(vals, total))
        assert set(got) == set(leaves) and tot == pytest.approx(total)
    with pytest.raises(ValueError):                               # a negative source
        noise.source_totals(_log({**leaves, "n.xo.xmsn.nsg13_hv_nmos_idid": -1e-6}, total))
    with pytest.raises(ValueError):                               # sources that do not add up
        noise.source_totals(_log(leaves, 2 * total))
    with pytest.raises(ValueError):                               # nothing printed
        noise.source_totals("no noise here\n")


def test_ktc():
    assert noise.ktc_rms(1e-12, 26.85) == pytest.approx(64.36e-6, rel=1e-3)   # kT/C of 1 pF at 300 K
    assert noise.ktc_rms(4e-12, 26.85) == pytest.approx(32.18e-6, rel=1e-3)
    with pytest.raises(ValueError):
        noise.ktc_rms(0, 27)


def test_read_spectrum(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text(" frequency onoise_spectrum\n 1 2e-6\n 10 1e-6\n 100 1e-6\n")
    f, d = noise.read_spectrum(p)
    assert list(f) == [1, 10, 100] and d[0] == 2e-6
    p.write_text(" frequency onoise_spectrum\n 1 2e-6\n 10 x\n 100 1e-6\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(p)
    with pytest.raises(ValueError):
        noise.read_spectrum(tmp_path / "none.txt")


def test_source_spectra(tmp_path):
    p = tmp_path / "dev.txt"
    p.write_text(" frequency onoise_a onoise_b body thermal noise\n 1 1e-15 2e-15 0\n 10 1e-16 2e-16 0\n")
    assert noise.check_source_spectra(p) == (2, 4)
    p.write_text(" frequency onoise_a onoise_b\n 1 1e-15 -2e-15\n 10 1e-16 2e-16\n")
    with pytest.raises(ValueError):
        noise.check_source_spectra(p)
    p.write_text(" frequency onoise_a\n 1 1e-15\n 10\n")
    with pytest.raises(ValueError):
        noise.check_source_spectra(p)
    with pytest.raises(ValueError):
        noise.check_source_spectra(tmp_path / "none.txt")
