# Notes: drawing lf_ota and lf_bias (first cut)

Branch leaf-ota_bias.  Both blocks are drawn by short klayout.db scripts (layout/lf_ota.py,
layout/lf_bias.py) over leifilt.layout.kit.Drawer and a small shared row helper,
leifilt/layout/rows.py: single-finger hv MOS PCells in rows, each terminal rising straight to
its net's Metal3 track in a channel (Metal2 from a row below the channel, Metal4 from a row above
it, so the two rows' uprights never cross), one straight track per net.  No router.

## Layout and design failures

- **lf_bias DRC NW.e1 (2 places).**  The PMOS row's n-well reached 0.5 um past the ntap strip
  above it and 0.3 um past its right end; inside thick oxide the kit wants 0.62 um.  Fix: the
  well is now drawn from the strip's ends and extends 0.8 um past the strip on every side
  (Row.implants takes the strip's x range).
- **lf_bias DRC M3.b, M4.b (notches, 6 places).**  A PMOS dummy's gate is on VDD, the track
  nearest the row: its via pads at the gate contact (0.6 um past the activ edge) were 0.2 um
  from the landing pads on the VDD track, with the activ edge 1.2 um from the track.  Fix: the
  activ edge is 1.4 um from the nearest track in every row (rows.EDGE_GAP).
- **XR1 drawn straight against a bent schematic device.**  ip/lf_bias.spice had XR1 as one rppd
  l=45u b=5.  The kit's model makes that leff = 6 x 45 um + 5 (2 w / 1.85 + ps) = 276.3 um, so
  six straight 45 um strips would be 2.3 % low in resistance (the bias current 2.3 % high).
  Fix: the schematic now has six series strips XR1A..XR1F of l=45.83u, the drawn strips; an
  ngspice operating point of both forms with the typical rppd model gives 71.066 kohm (b=5)
  and 71.067 kohm (six strips, with their ten extra contact ends).  LVS matches the six strips.
- OTA: drawn, DRC clean and matched at the first try; nothing failed.

## Schematic change: ip/lf_bias.spice (XR1 as six strips)

The whole-circuit benches that simulate the schematics, at tt, before (commit f11a0c4's
lf_bias) and after:

| bench | command | before | after |
|---|---|---|---|
| pm | `signoff sim signoff/leifilt.toml pm --corner tt -j 1` | pm_deg 77.826 (gbw 0.59319 MHz) | pm_deg 77.826 (gbw 0.59318 MHz) |
| startup | `signoff sim signoff/leifilt.toml startup --corner tt -j 1` | startup_us 0.7333, itail 2.7067 uA, ratio 1 | startup_us 0.7339, itail 2.7066 uA, ratio 1 |
| bufdc | `signoff sim signoff/leifilt.toml bufdc --corner tt -j 1` | diff_mv 0.0046244, spread_mv 0.01172 | diff_mv 0.0046245, spread_mv 0.01172 |

ip/lf_ota.spice is unchanged: the drawn fingers (XMT 2 x 4 um, XM7 7 x 4 um, XM1/XM2 2 x 6 um,
XM3/XM4 2 x 6 um, XM6 4 x 10 um, XMSN 2 x 4 um) are the schematic's w and ng after LVS merges
parallel devices.

## Rows (extracted, kind analog, each block alone)

`signoff run signoff/lf_ota.toml -j 2` - SIGNOFF PASS lf_ota (lock, drc, lvs, pex, spec):

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota_pm (deg) | >= 55 | 77.4849 | 80.9249 | 73.9194 |
| kit_lu_b (um) | <= 20 | 11.2 | 11.2 | 11.2 |
| kit_wide_space | 0 | 0 | 0 | 0 |

ota_pm's other figures (extracted): gbw 0.594 / 0.630 / 0.583 MHz, a0 at 12.5 % VDD 90.1 /
89.9 / 90.1 dB, systematic offset -0.04 to -0.06 mV.  The bench biases VBP with a bench diode of
lf_bias's PMOS unit at 1.36 uA, the bias's nominal current, at every corner.  For information
only (a copy of the bench with the current as a parameter, not committed, `signoff sim ... --at
ibias=...`): with lf_bias's own corner current per unit (1.012 uA at ss_cold, 1.816 uA at ff_hot,
from bias_start's iref below / 9) pm_deg is 78.41 at ss_cold and 75.99 at ff_hot.

`signoff run signoff/lf_bias.toml -j 2` - SIGNOFF PASS lf_bias (lock, drc, lvs, pex, spec):

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias_start (us) | 0 to 10 | 0.6816 | 0.7673 | 0.6189 |
| kit_lu_b (um) | <= 20 | 5.2 | 5.2 | 5.2 |
| kit_wide_space | 0 | 0 | 0 | 0 |

bias_start's parts (extracted): startup_en_us 0.0183 / 0.0230 / 0.0156, startup_ramp_us
0.6816 / 0.7673 / 0.6189 (the supply ramp is the worse case at every corner); the expected
current (the kicked reference's nine-unit load) 12.296 / 9.110 / 16.340 uA, and both timed copies
settle on it (ratio 1.000).

A check that the row catches a bias that never starts: with the injector XMS1 commented out of
ip/lf_bias.spice (not committed), `signoff sim signoff/lf_bias.toml bias_start --corner tt
--schematic` printed iload_en_ua 0 and iload_ramp_ua 0.0012 against iref 12.296 and no
startup_us, and the row was "not measured" (failed).

## CPU (user + sys, `time`)

| run | CPU |
|---|---|
| `signoff run signoff/lf_bias.toml -j 2` (first, without the kitrules bench) | 32.5 + 2.3 = 34.7 s |
| `signoff run signoff/lf_ota.toml -j 2` (first, without the kitrules bench) | 18.9 + 1.7 = 20.6 s |
| `signoff run signoff/lf_bias.toml -j 2` (final) | 30.5 + 2.3 = 32.8 s |
| `signoff run signoff/lf_ota.toml -j 2` (final) | 23.9 + 2.2 = 26.1 s |

## Open points

- signoff/leifilt.toml still simulates lf_bias and lf_ota from their schematics (with their
  estimated wire loads); giving them their `layout` keys there is the integration's step.
- The CS n-well's junction to the substrate is not in the capacitance-only extraction (nor in
  the schematic); it loads only the pair's common source.
- The PMOS dummies that share a rail with a tie strip carry the strip's diffusion as their
  source area in Magic's netlist; they are dropped in LVS, and all their terminals are on one net
  in simulation.
