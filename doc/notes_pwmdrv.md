# Notes: lf_pwmdrv drawn, its planted fault, and the flow's figures (design review LD1)

## Design failures

- **DRC NW.e1 (first DRC run).** What failed: 2 findings, "Min. NWell enclosure of NWell tie ...
  inside ThickGateOx = 0.62", at the n-well tie strip's left end and top edge.  Cause: the drawn
  n-well reached 0.5 um left of the ntap1 and 0.6 um above it.  Fix: the n-well 1.0 um left of
  the tie and 0.8 um above it (layout/lf_pwmdrv.py, section TIES).
- **DRC Sal.b (first DRC run).** What failed: 3 findings, "Min. SalBlock space or notch = 0.42",
  between the four rppd strips.  Cause: each rppd's SalBlock reaches 0.2 um past its 2 um strip, so
  strips on a 2.8 um pitch left 0.4 um between SalBlocks.  Fix: a 2.9 um pitch (R_X0).
- **The SLEEP -> EN max-delay, first form (tried on a four-cell test netlist with OpenSTA and the
  kit's slow Liberty, before the flow ran).** What failed: `set_max_delay 100 -from SLEEP -to EN`
  gave a slack of -2830.84 ns.  Cause: OpenSTA counts SLEEP's input delay (T/2, 1953.12 ns) in the
  path's arrival and EN's output delay (T/4) in its required time.  Fix: EN has no clocked output
  delay (its receiver, the EN shifter into lf_bias, is not clocked), the bound is T/2 + 100 ns,
  and the figure takes the path's delay as its arrival at EN less its arrival at SLEEP; EN from
  ready_q keeps the old timing as a max-delay of three quarters of a period from the registers'
  clock pins.  On the test netlist: slack 99.85 ns, delay 0.15 ns (slow Liberty).
- **OpenSTA path properties (same test netlist).** What failed: `get_property PATH_END arrival`
  is an error ("path end objects do not have a arrival property"), and the `required` property of
  the path's last point read back 0.  Fix: flow/corner_slack.tcl takes `arrival` from the first
  and last points and the slack from the path end, and reads no `required`.

## lf_pwmdrv drawn (task A)

Layout: layout/lf_pwmdrv.py, one row: the PMOS (XNA1, XNA2, XNO2, XNO1, XMXN, XMP1, XMP2) in one
n-well on the left, the four rppd strips (dummy, XRP, XRN, dummy) in the middle, the NMOS (XMN2,
XMN1, XMXP, XNA4, XNA3, XNO3, XNO4) on the right; the legs mirrored about x = 0 (XMP2 and XMN2
beside the resistors, XMP1 and XMN1 outside them); the dummies have both heads on VSS (LVS drops
them); tie strips above the row; seven Metal2 tracks below it reached by Metal3 drops.  1621.6 um^2.
LU.b: the farthest N+ point outside the n-well is 10.6 um from a substrate tie (row pwmdrv_lu_b,
`python3 layout/rules.py`).

ip/lf_pwmdrv.spice restated: XMP1 and XMP2 at ng=10 (drawn as ten 4.7 um fingers), was ng=8; w, l
unchanged.  The whole-circuit driver rows on the schematic, `signoff sim signoff/leifilt.toml drv
--corner tt -j 1`:

| | Rup | Rdn | drv_match | drv_r | drv_err | CPU (user+sys) |
|---|---|---|---|---|---|---|
| before (ng=8) | 1420.8 ohm | 1432.5 ohm | -0.81678 % | 1432.5 ohm | 0.02824 mV | 20.6 + 0.3 s |
| after (ng=10) | 1419.2 ohm | 1432.5 ohm | -0.92874 % | 1432.5 ohm | 0.030225 mV | 23.7 + 0.2 s |

Row pwmdrv_match, the drawn driver alone, **extracted** (capacitance only), benches/pwmdrv.sp,
`signoff run signoff/lf_pwmdrv.toml -j 2` (SIGNOFF PASS lf_pwmdrv: 6 passed; not applicable: lef,
rebuilt, goals):

| corner | Rup (ohm) | Rdn (ohm) | pwmdrv_match (%) | r_max_ohm |
|---|---|---|---|---|
| tt | 1419.24 | 1432.48 | -0.9287 | 1432.48 |
| ss_cold | 1573.79 | 1508.77 | +4.2184 | 1573.79 |
| ff_hot | 1282.24 | 1343.11 | -4.6372 | 1343.11 |

The extraction is capacitance only and the figure is a DC operating point, so the extracted tt
figure equals the schematic's (-0.92874 %).

Runs of `signoff run signoff/lf_pwmdrv.toml -j 2` (from `time`): the first whole run 21.4 + 2.2 s
CPU (15.1 s wall), the second (docs changed since) 22.9 + 2.4 s (15.5 s wall), the last (comments
changed since) 18.2 + 2.3 s (14.0 s wall), each SIGNOFF PASS.  While
iterating: `--only drc,lvs` 19.1 + 2.4 s (failed on the two DRC findings above), then 17.2 + 1.7 s
(passed).

## Planted fault (task B)

tests/faults/pwmdrv_mn1_finger_open.patch: XMN1's second source strip is left off VSS (no Metal1
up to the tie strip).  [[fault]] in signoff/lf_pwmdrv.toml, fails = "lvs".  Caught by lvs in the
runs above: "sg13_hv_nmos: 8 in the layout, 7 in the schematic (parallel ones as one); 15 nets in
the layout, 14 in the schematic; ... unmatched nets of the schematic: gn ..., xn ...".

## The flow's figures (task C, LD1)

`signoff sim signoff/leifilt.toml flow --corner tt -j 1` (one run, 68.5 s wall, 62.6 + 17.2 s CPU):

| figure | slow | fast | worst |
|---|---|---|---|
| setup_slack_ns (register to register) | 3903.785 | 3904.674 | 3903.785 |
| hold_slack_ns (register to register) | 0.3991 | 0.1344 | 0.1344 |
| sleep_en_delay_ns (SLEEP pin to EN pin) | 0.5974 | 0.2695 | 0.5974 |
| sleep_en_slack_ns (against the 100 ns max-delay) | 99.403 | 99.731 | 99.403 |
| all_setup_slack_ns (every path: the flow's own figure) | 99.403 | 99.731 | 99.403 |
| all_hold_slack_ns (every path) | 0.3991 | 0.1344 | 0.1344 |

violations 0 (route_drc 0, antenna_nets 0, slew, cap, fanout 0, drc_other 0), drc_density 13.
Before the fix the flow's setup slack was 974.974 ns and its hold slack 0.1329 ns (README's table,
the run of f104834): the setup figure was the SLEEP -> EN path against T/2 in and T/4 out.  The
new row flow_sleep_en (signoff/leifilt.toml) was added while this run was going, so the run
printed its figure (99.403) but not the row.
