"""Post script of curves/noise.sp: the buffer's output noise over stated bands, the ladder's kT/C
on N3 by calculation, and their sum in power (an estimate: leifilt/design/noise.py says why).

Reads noise_spec.txt and run.log in $SIGNOFF_DIR, the temperature from $SIGNOFF_TEMP.  Bands: 1 Hz
to 100 Hz (the ladder's corner), to 4 kHz (half the PWM frame rate) and to 100 MHz (everything the
10 pF load passes).  Fails where a kit noise source is negative or missing, or where both poly
resistors (lf_bias R1, lf_ota RZ) make no thermal noise, or a source's density is negative at
any frequency (noise_dev.txt)."""

import os
import pathlib

from leifilt import constants
from leifilt.design import noise

BANDS = {"100hz": (1.0, 100.0), "4khz": (1.0, 4e3), "100mhz": (1.0, 100e6)}


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    f, d = noise.read_spectrum(run / "noise_spec.txt")
    sources, total = noise.source_totals((run / "run.log").read_text())
    points, columns = noise.check_source_spectra(run / "noise_dev.txt")
    print(f"source_spectra_checked = {columns}")
    for res in ("xb.xr1", "xo.xrz"):
        if not any(res in n and "thermal" in n and v > 0 for n, v in sources.items()):
            raise SystemExit(f"the poly resistor {res} makes no thermal noise in .noise")
    ktc = noise.ktc_rms(constants.C_UNITS[2] * constants.CU, temp)
    print(f"density_1hz_nv = {1e9 * d[0]:.2f}")
    print(f"density_1khz_nv = {1e9 * float(__import__('numpy').interp(1e3, f, d)):.2f}")
    for name, (lo, hi) in BANDS.items():
        buf = noise.band_rms(f, d, lo, hi)
        print(f"buffer_{name}_uv = {1e6 * buf:.3f}")
        print(f"total_{name}_uv = {1e6 * (buf * buf + ktc * ktc) ** 0.5:.3f}")
    print(f"ngspice_total_uv = {1e6 * total:.3f}")
    print(f"ladder_ktc_uv = {1e6 * ktc:.3f}")
    top = sorted(sources.items(), key=lambda kv: -kv[1])[:3]
    print("top_sources = " + ", ".join(f"{n} {1e6 * v:.1f} uV" for n, v in top))


if __name__ == "__main__":
    main()
