# Notes: drawing lf_clkgen and lf_lvlshift (branch leaf-clk_ls)

Both blocks are drawn by short klayout.db scripts (layout/lf_clkgen.py, layout/lf_lvlshift.py) on
one small placement helper, leifilt/layout/rows.py: NMOS over a substrate-tie strip, PMOS under an
n-well tie strip, each MOS one single-finger PCell of the kit (nmosHV/pmosHV; nmos/pmos for the
shifter's VDDL side), and straight straps: each terminal goes up or down to its net's Metal3 track
between the rows (NMOS on Metal2, PMOS on Metal4, so the two rows' uprights never meet).  No
schematic was changed: every drawn device has the schematic's w, l and one finger, and no
diffusion is shared, so as/ad stay as the kit computes them.

- lf_lvlshift (290.8 um^2): the lv input side (XMN1/2, XMP1/2, their n-well and tie on VDDL) on
  the left, the hv core and output inverters (n-well and tie on VDD, under TGO) 5.5 um to the right;
  the two n-wells 2.5 um apart.  One cell for the CLK, RUN, EN and PWM instances.
- lf_clkgen (1792.5 um^2): phase 2 is phase 1 mirrored about the middle, where the CK inverter and
  the RUN delay chain sit; each phase's two 8 x 8 um delay capacitors at its outer end; the NOR
  gates next to the middle, the output stages at the outer ends, P1/P1B pins at the left edge and
  P2/P2B at the mirrored places on the right.  The phase tracks are mirror images (equal length);
  the track order gives each phase net the mirror image of its partner's neighbours.

## Failures met (what failed, the cause, the fix)

1. lf_lvlshift DRC NW.e1 (3 places): the VDD tie's n-well reached only 0.5 um past the tie, and
   inside TGO it must reach 0.62 um.  The well now reaches 1.0 um past the tie's ends and 0.8 um
   above it.
2. lf_lvlshift DRC pSD.b: the pmosHV PCells' own pSD pieces left a notch under 0.31 um between
   neighbours.  One pSD box now covers each PMOS row.
3. lf_lvlshift DRC M1.d: the Metal1 widened for Via1 on a 0.3 um wide device's contact was
   0.21 x 0.3 um (0.063 um^2, under 0.09).  Those pads are now 0.45 um long, reaching out of the
   activ on the side away from the gate pad.
4. lvlshift bench: `tran` and `meas` with {expressions} in the .control block aborted the run
   ("unknown parameter on .tran"); with .meas cards instead, their results were not vectors in the
   control block.  Now `.tran` is a card and the control block measures at $&-substituted levels
   (VDDL/2 and VDD/2 read from the run's own supplies).
5. clkgen post: numpy 2.4.6 on this machine has no `trapz`; the post uses `trapezoid`.
6. clkgen row failed in the first whole run: "lf_tgate has no layout yet; met on the schematic".
   lf_tgate was declared a cell with `layout = ""` for the bench's phase loads (3 gates a phase),
   as the brief suggested; signoff then judges the row as a schematic run.  lf_tgate is drawn only
   inside lf_core, so here it is a load model: the deck reads it with `.include ip/lf_tgate.spice`
   and the configuration lists only lf_clkgen (the same as the lvlshift bench's load gates, which
   are kit devices in the deck).  signoff notes both ("decks with kit devices that are in no
   layout").  Doubtful, for the lead to confirm: the other way is a stand-alone drawn lf_tgate.
7. lf_clkgen phase nets unequal: with the first track order the extracted P1 carried 15.2 fF and
   P2 17.3 fF (P1B 8.6, P2B 7.9), because P1 and P2 had different neighbouring tracks.  The order
   DP | P1N | P1 | P1B,P2B | P2 | P2N | DN gives each the mirror of the other's neighbours:
   P1 17.36 fF, P2 17.77 fF, P1B 8.94 fF, P2B 8.99 fF (sums of every extracted capacitance on the
   net, build/extracted/lf_clkgen.spice).

## Rows (extracted, each block alone)

`signoff run signoff/lf_clkgen.toml -j 2` and `signoff run signoff/lf_lvlshift.toml -j 2`
(2026-12-25, commit of this note), values from build/signoff/NAME/spec/values.csv:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clkgen_nonoverlap | >= 10 ns | 30.5296 | 30.6999 | 29.1209 |
| clkgen_lu_b | <= 20 um | 2.1 | 2.1 | 2.1 |
| clkgen_wide_space | 0 | 0 | 0 | 0 |
| lvlshift_delay (VDDL 1.08 V) | <= 5 ns | 2.6673 | 2.9122 | 2.4104 |
| lvlshift_skew (VDDL 1.08 V) | <= 2 ns | 0.3439 | 0.3995 | 0.2891 |
| lvlshift_lu_b | <= 20 um | 2.6 | 2.6 | 2.6 |
| lvlshift_wide_space | 0 | 0 | 0 | 0 |

Each lvlshift run used VDDL = 1.08 V: its deck has `.param vddl=1.08` and it prints
vddl_v = 1.08 at all three corners.  The lvlshift load is the RUN instance's, the heaviest: RUNH
drives 22.6 um and RUNHB 58.9 um of hv gate (lf_clkgen, lf_pwmdrv's 47 um XMP2, lf_tgiso), each
with 20 fF of route.

The same benches on the schematics (`signoff sim ... --corner tt --schematic -j 1`):
clkgen gap_ns 24.994 (extracted 30.53: the delay nodes M1/M2 gain about 13 fF of wiring on their
96 fF capacitors, so the gap grows); lvlshift_delay 1.820 ns, lvlshift_skew 0.129 ns (extracted
2.667 and 0.344).

## CPU of each signoff run (user + sys from `time`)

| run | verdict | real | user + sys |
|---|---|---|---|
| lf_lvlshift, first whole run | SIGNOFF PASS | 16.5 s | 29.8 + 1.7 s |
| lf_lvlshift, with the kitrules bench | SIGNOFF PASS | 16.9 s | 31.0 + 1.9 s |
| lf_clkgen, lf_tgate listed without layout | SIGNOFF FAIL (failure 6) | 47.0 s | 80.0 + 2.1 s |
| lf_clkgen, lf_tgate included by the deck | SIGNOFF PASS | 55.0 s | 88.2 + 2.2 s |
| lf_clkgen, new track order and kitrules | SIGNOFF PASS | 47.4 s | 77.2 + 2.5 s |
| lf_clkgen, as committed (same figures) | SIGNOFF PASS | 43.7 s | 78.1 + 2.4 s |

`--only drc,lvs` runs while drawing took 12-13 s real, about 18 s of CPU each.
