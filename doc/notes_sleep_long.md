# Notes: the 25 ms sleep bench and its CPU (design review W4, W5)

## The committed bench: two copies, each with its ground at its held level

The first form of the bench (below, from "The schedule" on: the sequencer in d_cosim, 50 % duty,
PWM stopped high, ngspice's ground at VSS) showed that its held figures follow the step cap, not
the circuit: the kit's cap_cmim puts 55 mohm in series with each MIM unit, and a node of many units
moves by ngspice's round-off in proportion to its potential.  Measured on a bare node of 180
cap_cmim units, floating after a hold, 25 ms at 85 C, tmax 20 us, gear, reltol 1e-4 (a scratch deck
run in plain ngspice with the kit's cornerCAP.lib cap_typ): +9.65 mV at 2.78 V, +1.43 mV at 0.41 V,
+0.22 mV at 0.064 V, -0.63 mV with the node at 0 V and the plates' other side at -2.78 V; method=trap
+14.8 mV, maxord=1 worse, vntol, chgtol, pivrel, gmin, rshunt unchanged; KLU -0.5 mV at 20 us but
+12.2 mV at 5 us.  No solver setting removes it.

So the committed bench (benches/sleep_long.sp) is built so that its judged nodes sit near ngspice's
ground, and so that it costs little:
- two copies of the analog part, each on its own rails: copy a with its VSS 0.025 VDD below ground
  (NA near 0 V: na_hold_long), copy b with its VSS 0.125 VDD below ground (N1-N3 and VOUT near
  0 V: hold_long, wake_phase_long); every voltage across every device is as on ground;
- 12.5 % duty, PWM stopped low 2.25 T before the frame's rise, where NA sits lowest (0.025 VDD):
  the isolation gate's worst leakage (its PMOS's gate-induced drain leakage with NA near 0 V,
  doc/notes_na_leak.md), and the level where both copies' nodes are near their grounds;
- CLK, RUN and EN from bench sources through each copy's own level shifters (as func and dcerr):
  RUN high at edge 0 (the states preset to the periodic state with PWM rising 4.25 T later), low at
  edge 2, EN low at edge 3, CLK's last edge 4; CLK again from edge 6428, EN high at 6430.25 T (25.106
  ms off), RUN high at edge 6434, the stop's clock; the sequencer's stop and restart are the 2 ms
  bench's (its rows ready, wake_phase, na_hold), which keeps it;
- the restart's frame-mean deviation is the state error at the restart projected through the
  ladder's frame map, with the switched units' own error folded in (leifilt/measure/sleep_long_post.py,
  units_error: a unit off by d_k at the first phi1 acts as its phi1 partner off by Cs d_k / C_partner,
  exactly): at ff_hot the units S1-S3 drift 2.1-3.0 mV/ms against 0.02-0.03 for N1-N3, and they
  double the deviation (0.60 mV from the nodes alone, 1.03 mV with them).

Figures of the committed bench (`signoff sim signoff/leifilt.toml sleep_long --corner C --samples 0
-j 1`, 85 C, every leaf extracted, the buffer of this issue; runs of 06:05, six simulations side by
side; the deviation recomputed by the committed post on the same records):

| figure (row) | tt | ss_cold | ff_hot |
|---|---|---|---|
| hold_long_mv (hold_long, +-5) | 0.0734 | 0.0425 | 0.4227 |
| na_drift_long_mv (na_hold_long, +-2) | 0.2559 | 0.1155 | 1.6880 |
| wake_dev_long_mv (wake_phase_long, +-2) | 0.2341 | 0.1531 | 1.0252 |
| wake_dev_nodes_long_mv (nodes alone) | 0.1000 | 0.0586 | 0.5952 |
| NA / N1 / N2 / N3 drift, mV/ms | 0.0101 / 0.0047 / 0.0058 / 0.0027 | 0.0045 / 0.0032 / 0.0033 / 0.0015 | 0.0668 / 0.0333 / 0.0334 / 0.0163 |
| S1 / S2 / S3 drift, mV/ms | 0.63 / 0.74 / 1.00 | 0.48 / 0.49 / 0.72 | 2.07 / 2.70 / 3.00 |
| VOUT drift with the buffer off, mV/ms | -0.232 | -0.095 | -0.470 |
| longest sleep that keeps 5 mV (from N3's drift) | 1.8 s | 3.4 s | 0.31 s |
| entry step | -9.30 mV | -9.21 mV | -9.68 mV |
| wake peak (VOUT at the wake against before) | -17.2 mV | -13.7 mV | -23.8 mV |
| wake excursion (wake_glitch's measure), area | 2.38 mV, 4.84 mV us | 0.52 mV, 3.34 mV us | 13.4 mV, 13.0 mV us |
| ngspice analysis time (six runs side by side) | 60.3 s | 57.2 s | 56.0 s |

NA's 1.69 mV at ff_hot is the real leakage: 5.8 pA on 90 pF for 25.1 ms is 1.63 mV (the leak bench,
doc/notes_na_leak.md).  The wake after 25 ms is not judged (its rows are the 2 ms bench's): at ff_hot
the buffer's X, isolated from the plate in sleep, leaks from 0.57 to 0.12 V over 25 ms, its charge
share with the plate at the wake moves the point that the second stage restores VOUT to, and VOUT
overshoots by 13 mV before the first stage trims it within about 1 us (the buffer wake bench run for
25 ms at ff_hot, 12.5 %: 13.2 mV).  Refreshing X from a replica of the output stage before the
Miller switch closes would remove it; it is listed in signoff/pending.

CPU: 42 s of ngspice analysis at tt alone, 56-60 s with six simulations side by side, so about 2.3
to 2.5 CPU minutes for the three corners in CI, within the 3 minutes allowed.

## The first form of the bench: the schedule

The 2 ms bench spends 50 clocked periods before its stop (one frame before it, for the orbit that
wake_phase compares with) and 108 after its wake (the wake in PWM's high half, 28 periods before
the next PWM rise, the restart 44 periods after the wake, then two frames observed).  The 25 ms bench keeps only what its rows read:

- PWM rises 0.25 T after edge 1 (not 4): RUN rises at edge 5, 3.75 T after PWM's rise, so the states
  take the same preset (lf_state_p50s) as in the 2 ms bench;
- SLEEP rises at 5.5 T, in PWM's high half: RUN falls at edge 7 (stop phase 2), EN and READY at 8,
  CLK's last edge is 9; PWM stays high (NA's worst case) until the natural fall of the frame before
  the wake's;
- 201 frames on, CLK runs again at edge 6430 and SLEEP falls at 6432.25 T (25.10 ms after it rose),
  one period before a PWM rise and 0.75 T before a CLK edge as in the 2 ms bench: READY rises at
  edge 6434 (6.84 us), the sequencer sees the frame start after it and RUN rises at edge 6439, the
  stop phase, where the run ends;
- nothing after the restart is simulated: wake_phase_long projects the held state's error at the
  restart through the ladder's frame map (waves.wake_deviation with no observed frame, extended
  for this with tests; the post fails if RUN does not fall and rise at edges 7 and 6439).

About 20 clocked periods in all (10 before the sleep, 10 around the wake), against 166.

## Runs and CPU

| run | command | corner | step cap | CPU | time points | what it gave |
|---|---|---|---|---|---|---|
| 2 ms bench as committed | `signoff sim signoff/leifilt.toml sleep --corner tt --samples 0 -j 1` | tt, 85 C | 0.5 us | 321 s (signoff) | 99,015 (4,101 asleep) | the reference below |
| 2 ms bench, long step | the same with benches/sleep.sp's tran at `0 20u` (not committed) | tt, 85 C | 20 us | 359 s (signoff, run beside two others) | 94,107 | below: not taken |
| 25 ms bench | `signoff sim signoff/leifilt.toml sleep_long --corner tt --samples 0 -j 1` | tt, 85 C | 20 us | 30.4 s (35.2 s signoff) | 8,795 | rows below |
| 25 ms bench | the same, `--corner ss_cold` | ss_cold, 85 C | 20 us | 28.2 s (32.8 s) | 8,750 | rows below |
| 25 ms bench | the same, `--corner ff_hot` | ff_hot, 85 C | 20 us | 31.1 s (35.2 s) | 8,844 | rows below |
| 25 ms bench, 0.5 us | scratch copy of the tt run folder, tran at `0 0.5u` | tt, 85 C | 0.5 us | 126.8 s | 57,801 | step study |
| 25 ms bench, 2 / 10 / 50 us | scratch copies, tran at `0 2u`, `0 10u`, `0 50u` | tt, 85 C | 2, 10, 50 us | 53.9 / 36.0 / 31.1 s | 20,070 / 10,046 / 8,047 | step study |
| 25 ms bench, 10 / 50 us | scratch copies of the ff_hot run folder | ff_hot, 85 C | 10, 50 us | 30 / 27 s (wall) | - | step study |
| 25 ms bench, reltol 1e-5 | scratch copy, `.option ... reltol=1e-5` | tt, 85 C | 20 us | 57.9 s | 16,602 | step study |
| 25 ms bench, abstol 1e-15 | scratch copies, `.option ... abstol=1e-15` | tt, 85 C | 20, 2 us | 41.3 / 63.5 s | 8,818 / 20,087 | step study |
| 25 ms bench, MIM without its series R | scratch copies, below | tt, ss_cold, ff_hot (20 us), tt (2 us) | 20, 2 us | 27.6 / 27.5 / 27.5 / 48.0 s | 8,795 / - / - / 20,070 | the cause |
| 2 ms bench, MIM without its series R | scratch copy of the first row's run folder, below | tt, 85 C | 0.5 us | 356 s (user + sys) | - | the cause, 2 ms |

The first 25 ms run ran at 27 C (34.7 s): signoff runs a bench at the temperatures its rows name,
and the bench had no row yet (doc/failures.md).

**CPU against the allowance (3 CPU minutes for the three corners, net):** the 25 ms bench costs
28-34 s of ngspice analysis a corner, 103-111 s of user + sys for the three corners through
signoff (two sets of runs), about 2.1-2.3 CPU minutes with CI's four runs side by side (15-25 % more
each, README); not yet measured inside a CI run.  Nothing is saved
in the 2 ms bench (below), so the net is the same, about 2 of the 3 minutes.  At the 2 ms bench's
0.5 us cap the same 25 ms took 127 s at tt (design review W5 expected 12 minutes at 1 us with the
2 ms bench's schedule; the short schedule did most of the saving).

## The 2 ms bench with the long step: not taken

The same bench at tt, 85 C, with the cap at 20 us instead of 0.5 us (`signoff sim ... sleep --corner
tt`, benches/sleep.sp edited and restored).  The bar: 2 % of the row's limit, and 0.2 mV for a held
node's figure in mV.

| figure (row) | 0.5 us | 20 us | moved | bar | |
|---|---|---|---|---|---|
| step_mv (hold_step) | 0.0202 | 0.1604 | +0.140 mV | 0.2 mV | within |
| settle_us (wake_settle) | 0.9751 | 0.9753 | +0.0002 us | 0.2 us | within |
| ready_us (ready) | 6.8391 | 6.8391 | 0 | 0.2 us | within |
| wake_dev_mv (wake_phase) | 0.0194 | 0.1669 | +0.148 mV | 0.2 mV (held) | within |
| na_drift_mv (na_hold) | 1.1498 | 0.8949 | -0.255 mV | 0.2 mV | **outside** |
| en_asleep_max_v (sleep_en_off) | 0 | 0 | 0 | 2 mV | within |
| wake_glitch_mv (wake_glitch) | 32.4676 | 32.4873 | +0.020 mV | 0.04 mV | within |
| wake_area_mvus (wake_area) | 10.5746 | 11.6540 | +1.079 mV us | 0.08 mV us | **outside** |
| ready_valid_mv (ready_valid) | 0.0183 | 0.1582 | +0.140 mV | 0.02 mV | **outside** |

hold_step read from the 2 ms sleep with the long step moves by 0.140 mV, less than 0.2 mV (the
run asked for by design review W5).  But na_hold, wake_area and ready_valid move past their bars
(wake_area and ready_valid carry the held output's error: 0.14 mV over 10 us is 1.4 mV us), and the
step would have saved only the 4,700 capped steps of 99,015 (5 %, about 15 s a corner).  The 2 ms
bench keeps its 0.5 us.

## The held nodes' drift follows the step, not the circuit

The 25 ms bench at tt with five step caps, and at 20 us with tighter tolerances (scratch copies of
the run folder of `signoff sim ... sleep_long --corner tt`, only the tran line or .option changed;
figures of the post as committed except the drift column, which was read over the whole sleep in
these runs):

| cap | hold_long mV | na_hold_long mV | wake_phase_long mV | NA mV/ms | N1 mV/ms | N3 mV/ms | S3 mV/ms | VOUT mV/ms (buffer off) |
|---|---|---|---|---|---|---|---|---|
| 0.5 us | 0.211 | 8.615 | 0.278 | 0.343 | -0.004 | -0.012 | 0.549 | -0.358 |
| 2 us | 0.567 | 1.709 | 0.584 | 0.068 | 0.000 | 0.003 | 0.537 | -0.358 |
| 10 us | -0.345 | 11.682 | -0.369 | 0.466 | -0.012 | -0.034 | 0.530 | -0.358 |
| 20 us | 1.990 | 6.715 | 1.989 | 0.267 | 0.072 | 0.059 | 0.533 | -0.358 |
| 50 us | 1.211 | 9.904 | 1.243 | 0.395 | 0.044 | 0.028 | 0.538 | -0.358 |
| 20 us, reltol 1e-5 | 1.986 | 6.708 | 1.985 | 0.267 | 0.072 | 0.059 | 0.534 | -0.358 |
| 20 us, abstol 1e-15 | 1.987 | 6.712 | 1.986 | 0.267 | 0.072 | 0.059 | 0.533 | -0.358 |
| 2 us, abstol 1e-15 | 0.567 | 1.708 | 0.585 | 0.068 | 0.000 | 0.003 | 0.537 | -0.358 |

Within each run every drift is steady over the 25 ms; between runs the large nodes' drifts (NA,
N1-N3) jump with the step by tens of pA (NA 0.07-0.47 mV/ms on 90 pF: 6-42 pA) and do not converge
as it shrinks, while the single units S1-S3 and VOUT agree within 3 %.  reltol and abstol do not
move them; KLU moved the 2 ms bench's held figures too (tool notes).  ff_hot at 10, 20 and 50 us:
hold_long 2.62 / 3.15 / 1.23 mV, wake_phase_long 2.58 / 3.13 / 1.25 mV, na_hold_long 0.02 / 1.17 /
7.30 mV.

**The cause:** the kit's cap_cmim puts 55 mohm (18 S) in series with each MIM unit, and NA, N1-N3
are many such units in parallel (the run's netlist holds 559 cap_cmim).  Taking the resistor out
makes the figures independent of the step (below).  The likely mechanism, not proved: the units'
leakage of a few pA passes through 18 S conductances between nodes at 1.6-2.8 V, whose solved
voltages resolve such a current only to the rounding of 18 S x 2 V (about 1e-15 A each, more after
the factorisation), and what is left over the units is a bias of tens of pA that follows the step
pattern.  A scratch copy of each run folder's
cells.spice with every `cap_cmim` renamed `cap_cmimx`, defined as the kit's cmim_core alone
(`C1 PLUS MINUS cmim_core l={l/1e-6} w={w/1e-6} scale=1`, the same capacitance, no 55 mohm; a
deck cannot redefine cap_cmim itself: ngspice ignores a second definition), gives the same figures
at 2 us and 20 us to the last digit printed:

| corner (no series R) | hold_long mV | na_hold_long mV | wake_phase_long mV | NA | N1 | N2 | N3 | VOUT, buffer off (mV/ms, steady) | longest sleep for 5 mV |
|---|---|---|---|---|---|---|---|---|---|
| tt (20 us; 2 us the same) | 0.032 | 0.114 | 0.045 | 0.0046 | 0.0026 | 0.0025 | -0.0006 | -0.275 | 8.1 s |
| ss_cold (20 us) | 0.025 | 0.092 | 0.036 | 0.0037 | 0.0021 | 0.0020 | -0.0066 | -0.144 | 0.79 s |
| ff_hot (20 us) | 0.052 | 0.155 | 0.074 | 0.0063 | 0.0045 | 0.0041 | 0.0014 | -0.709 | 3.5 s |

(the drifts over the second half of the sleep, as the committed post reads them; the longest
sleep extrapolates N3's drift of under 0.01 mV/ms far past the run, and N3 is still relaxing at
ss_cold, so it says only "far beyond 25 ms"; these scratch runs are diagnostics, not the rows.)
The 2 ms bench the same way (scratch copy of the run folder of `signoff sim ... sleep --corner tt`,
0.5 us cap, cmim_core alone; 351 s of user time): na_drift_mv 0.0041 (1.1498 with the kit's
cap_cmim), step_mv 0.0029 (0.0202), wake_dev_mv 0.0098 (0.0194), ready_valid_mv 0.0027 (0.0183),
while the figures that are not held moved by less than 1 %: settle_us 0.9749 (0.9751),
wake_glitch_mv 32.466 (32.468), wake_area_mvus 10.459 (10.575), entry_step_mv -6.2730 (-6.2728).

So
NA's real leakage in the kit's models is about 0.4 pA at tt, 85 C (0.005 mV/ms on 90 pF), not the
48 pA of design review W4: 0.53 mV/ms came from the 2 ms bench's step pattern.  N3 relaxes after
the buffer turns off (-1.0 mV/ms in the first 0.2 ms at tt, -0.14 to 1 ms, 0 by 20 ms).

The committed bench keeps the kit's cap_cmim (signoff builds its netlist from the layout's
extraction and the kit's model; the rows are not judged on a changed model), so its held figures
carry this bias: na_hold_long and wake_phase_long miss at some corners (signoff/pending), and none
of hold_long, na_hold_long, wake_phase_long nor the drifts per ms is a figure of the circuit until
that is settled (the 2 ms bench's hold_step, na_hold and wake_phase are in the same case).

## Rows and figures of the first form (step cap 20 us, kit's models; the buffer of 465c022)

`signoff sim signoff/leifilt.toml sleep_long --corner CORNER --samples 0 -j 1`, at 85 C, on the
first form's deck and post (the same simulation as the runs in the CPU table; these three ran one at
a time: ngspice analysis 33.8 / 32.3 / 32.0 s, user + sys of signoff 37.3 / 36.9 / 36.3 s, 110.5 s
for the three).  Every figure below is from the extraction with the kit's cap_cmim, so the held
ones carry the bias above.

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| hold_long_mv | 1.9904 | 0.5487 | 3.1502 | hold_long +-5: met at all three |
| wake_dev_long_mv | 1.9893 | 0.5611 | 3.1292 | wake_phase_long +-2: missed at ff_hot |
| na_drift_long_mv | 6.7149 | -2.0479 | 1.1662 | na_hold_long +-2: missed at tt, ss_cold |
| NA / N1 / N2 / N3 drift, mV/ms | 0.267 / 0.072 / 0.079 / 0.077 | -0.082 / 0.007 / 0.028 / 0.014 | 0.046 / 0.114 / 0.122 / 0.125 | - |
| S1 / S2 / S3 drift, mV/ms | 0.328 / 0.302 / 0.532 | 0.248 / 0.228 / 0.422 | 0.517 / 0.473 / 0.734 | - |
| VOUT drift with the buffer off, mV/ms | -0.274 | -0.144 | -0.709 | - |
| hold_max_sleep_ms | 64.0 | 338.5 | 39.9 | - |
| entry_step_long_mv | -6.273 | -6.226 | -6.364 | - |
| ready_long_us | 6.839 | 6.839 | 6.839 | - |
| wake_glitch_long_mv | 33.48 | 23.54 | 41.22 | (wake_glitch is judged on the 2 ms bench) |
| wake_area_long_mvus (signed) | 26.81 (+14.68) | 13.62 (-0.05) | 37.60 (+27.55) | (wake_area: 2 ms bench) |
| ready_valid_long_mv | 1.990 | 0.549 | 3.150 | (the hold itself: VOUT shows the held N3) |

After 25 ms the wake's area holds the held output's offset for the whole 10 us (1.99 mV x 10 us
at tt), so it reads more than after 2 ms; the excursion itself is the same buffer transient
(+33.5 mV at tt against +32.5 mV after 2 ms).

## Left open (as the first form left it, and what the committed bench did with it)

- The held nodes' numerical bias: the committed bench puts each judged node near ngspice's ground
  (above).  The 2 ms bench keeps its ground at VSS, so its held figures (na_hold 1.15 mV at tt)
  still carry it: with cmim_core alone its na_drift read 0.004 mV (the first form's scratch run).
- The switched units' own drift: folded into wake_phase_long's projection (units_error); at ff_hot
  it is not a few percent but about as large as the nodes' own error (above).
- No frame after the restart is simulated: what the circuit does in the frames after the restart
  that the ladder's frame map does not is seen by the 2 ms bench only.
