"""Output-noise estimate of leifilt (product code, tested in tests/test_noise.py).

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
this clocked circuit is an estimate in two parts:
- the buffer (lf_ota as the unity-gain follower, with lf_bias) from ngspice's .noise at its
  operating point into 10 pF (curves/noise.sp): band_rms integrates its output density;
  source_totals reads every noise source's integrated output noise from the run's log, checks
  that none is negative or missing and that they add up (in power) to ngspice's total;
- the ladder's sampled kT/C noise on N3 by calculation: the ladder is a passive network of
  capacitors, switches and one resistor at one temperature, driven by a noiseless source; every
  connection and opening keeps the equilibrium distribution, so the held node's variance is
  kT/C3 (ktc_rms), spread over the ladder's band.
"""

from __future__ import annotations

import math
import pathlib
import re

import numpy as np

K_B = 1.380649e-23


def read_spectrum(path):
    """(frequency, density in V/sqrt(Hz)) from a wrdata file of onoise_spectrum (wr_singlescale,
    wr_vecnames).  Fails on a missing file, a garbled line, a non-positive or unordered frequency."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such spectrum")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3 or [h.lower() for h in lines[0]] != ["frequency", "onoise_spectrum"]:
        raise ValueError(f"{path}: not an onoise_spectrum table")
    try:
        data = np.array([[float(x) for x in ln] for ln in lines[1:]])
    except ValueError as exc:
        raise ValueError(f"{path}: not a number") from exc
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled table")
    f, d = data[:, 0], data[:, 1]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(d < 0):
        raise ValueError(f"{path}: frequencies must rise from above 0, densities be >= 0")
    return f, d


def band_rms(f, density, lo, hi):
    """RMS noise in [lo, hi] Hz: sqrt of the integral of density^2, power interpolated linearly in
    log-log between the points (exact for a power law).  The band must lie inside the spectrum."""
    f, p = np.asarray(f, float), np.asarray(density, float) ** 2
    if not (0 < lo < hi and f[0] <= lo * (1 + 1e-9) and hi <= f[-1] * (1 + 1e-9)):
        raise ValueError("the band is not inside the spectrum")
    if np.any(p <= 0):
        raise ValueError("a density of zero has no log")
    lf, lp = np.log(f), np.log(p)
    grid = np.concatenate([[lo], f[(f > lo) & (f < hi)], [hi]])
    pg = np.exp(np.interp(np.log(grid), lf, lp))
    total = 0.0
    for (fa, fb), (pa, pb) in zip(zip(grid[:-1], grid[1:]), zip(pg[:-1], pg[1:])):
        slope = math.log(pb / pa) / math.log(fb / fa)          # p = pa (f/fa)^slope
        if abs(slope + 1) < 1e-9:
            total += pa * fa * math.log(fb / fa)
        else:
            total += pa * fa / (slope + 1) * ((fb / fa) ** (slope + 1) - 1)
    return math.sqrt(total)


def source_totals(log_text):
    """({source: integrated output noise, V}, total) from ngspice's `print all` of the noise2 plot.

    Only the leaf sources count: ngspice also prints a line for each device whose name prefixes its
    sources' names, and for the kit's compiled devices that line is not their sum.  Fails where a
    source is negative or not finite, where no source or no total is printed, or where the sources
    do not add up in power to the total within 1 %."""
    found = re.findall(r"^onoise_total(?:_(.+?))?\s*=\s*(\S+)\s*$", log_text, re.M)
    total, sources = None, {}
    for name, value in found:
        v = float(value)
        if not math.isfinite(v) or v < 0:
            raise ValueError(f"noise source {name or 'total'} reads {value}")
        if name:
            sources.setdefault(name, []).append(v)
        else:
            total = v
    if total is None or not sources:
        raise ValueError("no onoise_total lines in the log")
    names = list(sources)
    leaves = {n: sources[n] for n in names
              if not any(o != n and (o.startswith(n + "_") or o.startswith(n + " ")) for o in names)}
    power = sum(x * x for vals in leaves.values() for x in vals)
    if abs(math.sqrt(power) - total) > 0.01 * total:
        raise ValueError(f"the sources add up to {math.sqrt(power):.4g} V, ngspice's total is {total:.4g} V")
    return {n: math.sqrt(sum(x * x for x in v)) for n, v in leaves.items()}, total


def ktc_rms(c, temp_c):
    """sqrt(kT/C) in V for a capacitance c (F) at temp_c (degrees C)."""
    if not (c > 0 and temp_c > -273.15):
        raise ValueError("a positive capacitance and a temperature above absolute zero")
    return math.sqrt(K_B * (temp_c + 273.15) / c)


def check_source_spectra(path):
    """Check the spectra of every noise source (a wrdata of the noise1 plot's vectors): each value
    finite and not negative.  Returns (points, columns).  The header (names with spaces in them) is
    skipped; a missing file, no data, a ragged or garbled row fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such table")
    rows = [ln.split() for ln in path.read_text().splitlines()[1:] if ln.strip()]
    if len(rows) < 2 or len({len(r) for r in rows}) != 1:
        raise ValueError(f"{path}: no data or ragged rows")
    try:
        data = np.array(rows, float)
    except ValueError as exc:
        raise ValueError(f"{path}: not a number") from exc
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    if np.any(data < 0):
        r, c = np.argwhere(data < 0)[0]
        raise ValueError(f"{path}: a negative noise density (row {r + 1}, column {c + 1})")
    return data.shape
