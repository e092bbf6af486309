# Design failures met, their causes and fixes

Each entry: what failed, the cause, the fix, and the run that showed it.

## Off-grid residual of the anti-alias RC over its budget (model)
- **Failed:** with the plan's tau_aa = 8 T (C_aa = 160 Cu, R_aa = 390 kohm) the exact ladder model
  gave a worst DC error of 1.61 mV at 3.3 V (1.75 mV at 3.6 V) over 12.5-50 % duty in 0.01 steps and
  eight edge phases, against the plan's 1.5 mV off-grid budget and the test that asserts it.
- **Cause:** the residual falls only as about 1/tau_aa, and the plan's figure did not count Cs1
  sharing with C_aa at each phi1.
- **Fix:** C_aa = 180 Cu (tau_aa = 9.0 T): 1.43 mV at 3.3 V; the corner moves from 99.61 to 99.59 Hz.
- **Run:** `python3 -m pytest tests/test_ladder.py -k dr2` (model).

## The whole-circuit transient stopped with "timestep too small" at a CLK edge
- **Failed:** the whole-circuit benches stopped with "Timestep too small ... timestep = 6.25e-19"
  exactly at some CLK rising edges: the 4th, 10th and 13th after the first (17.6, 41.1, 52.8 us
  with the first edge at 2 us; 43.06 us with it at 4 us), and in 7 of 8 mismatch samples of dcerr
  at the same 10th edge.  The node named ("clk", "run", a level shifter's inner node) was only the
  first in the list.
- **Cause:** the clock source, not the circuit.  ngspice's PULSE source (and PWL with repeat, r=)
  computes each period's breakpoints by its own arithmetic; at those edges the run could not
  step.  The failure came back at the same edge with the trapezoidal method, a 10 fF pin
  capacitance, a 1 mV low level, a 0.1 us step cap, with or without the 1 kohm source resistor,
  and with hv instead of lv devices in the shifters' input inverters (which moved it to another
  edge, misleading at first); the same edges typed out as explicit PWL points ran through.
- **Fix:** the clock and PWM sources of the whole-circuit benches are explicit PWL lists, one
  breakpoint an edge (benches/stim_*.inc, written by leifilt/gen/stimuli.py); the step stays capped
  at 0.5 us; gear integration as signoff sets it.
- **Run:** a 60 us cut of the tau1 deck at tt, PULSE against explicit PWL (scratch); then
  `signoff sim signoff/leifilt.toml BENCH --corner tt` for func, dcerr, tau1, sleep, idd.
- **Came back:** in tau1 at ff_hot, after the copy of R_aa and a Cu unit was added to the bench, at
  the CLK edge of period 58 ("trouble with node run").  The 1 kohm-fed inputs (clk, run, in) had
  only their gates on them, about 1 fF: time constants of about 1 ps.  With 100 fF on the run input
  (a wire from its driver) the same deck ran through; so did trtol=1, or the deck without the copy
  (scratch, each to 232 us).  Fix in tau1: 100 fF of wire on each input (`signoff sim ... tau1` at
  the three corners ran through).  The other whole-circuit benches (func, dcerr, sleep, idd) keep
  their 1 kohm inputs without that wire: they ran through at every corner and every mismatch sample
  in `signoff run` and in both CI runs; the same wire goes into them with their next change, which
  reruns their figures.

## The whole circuit's operating point failed (mismatch samples, the bench with the sequencer)
- **Failed:** with the ladder states held by .ic, ngspice's operating point failed ("gmin stepping
  failed ... Transient op failed, timestep too small", every node NaN) in 7 of the 8 mismatch
  samples of the dcerr bench at tt and in the idd bench at tt (nominal models, with the sequencer).
- **Cause:** not found in full.  The whole circuit has floating nodes at DC (ladder nodes between
  open switches, which the kit's PSP model ties only by 1e-15 S), bistable latches (level shifters,
  the bias start-up) and, while iterating, node voltages grew past 1e9 V (the kit's resistor model
  warned of it).  Swapping any one block for an ideal stand-in, a full .nodeset from the nominal
  solution, 1 Mohm preset resistors, rshunt, KLU, more gmin or source steps: none made every case
  converge.  ngspice's own transient operating point (sources ramped) always reached the right
  circuit state, but ignores .ic.
- **Fix:** the whole-circuit benches start as a real chip does: `tran ... uic` from all nodes at
  0 V with the supplies and 1.2 V sources ramped from 0 in 0.2 us; each ladder state is pulled to
  its preset by a bench-side 1 mS conductance that fades out by 1.0 us, while the switches are
  open (benches/powerup.inc).  RUN rises at t0 = 4 us (func, dcerr, tau1) or 1 us + T (sleep, idd),
  after the bias and buffer have started.
- **Run:** `signoff sim signoff/leifilt.toml dcerr --corner tt` (tt and 8 mismatch samples), idd at
  tt.

## tau1 read 5 % off at the slow and fast corners (measurement)
- **Failed:** the tau1 bench's err_pct was -0.75 % at tt but +4.99 % at ss_cold and -5.77 % at
  ff_hot, past the +-3 % row (`signoff run signoff/leifilt.toml`, tau1 at the three corners,
  schematic).
- **Cause:** the measurement, not the ladder.  The fit scaled Cs1 and held R_aa C_aa at its design
  value.  At the corners rppd moves +9 % / -9 % and cap_cmim +10 % / -10 % (one strip and one unit
  simulated alone at ss -40 C wcs and ff 85 C bcs), so R_aa C_aa moves +20 % / -18 %: node 1's
  first samples rise 12 % slower at ss_cold (17 % faster at ff_hot) than the design's, and the
  one-parameter fit read that as tau1.  Refitted with R_aa C free, the records give R_aa C x1.19
  and x0.81 and tau1 within +0.4 % and -1.6 % (scratch).
- **Fix:** the tau1 bench measures a copy of R_aa and one Cu unit beside the core at each corner,
  and the fit runs on the ladder with that corner's R_aa C (second review, case 1: feed each
  corner's R_aa and C_aa to the model); tau1 includes R_aa C1.  A test shows the fit with and
  without the corner's R_aa C (tests/test_measure.py).
- **Run:** `signoff sim signoff/leifilt.toml tau1 --corner CORNER` for tt, ss_cold, ff_hot.

## VOUT moves after a sleep of 16.5 frames (fixed: frame-aligned restart)
- **Failed:** a scratch copy of the sleep deck (tt, 85 C, schematic; PWM at 50 % running through
  sleep; SLEEP high for 16.5 frames instead of 16; the record runs 1 ms past wake) moved VOUT's
  mean over each frame after wake by -1.3, -7.2, -12.1, -14.7, -15.7, -15.8, -15.4, -14.8 mV from
  its value before sleep.  The same copy with 16 frames: -0.7 ... -2.8 mV.  (second review,
  case 2)
- **Cause:** the ladder clocks stop at one phase of the PWM frame and start again half a frame
  later in it: V1, which ripples within the frame, restarts off its periodic state, and the error
  reaches N3 over some hundreds of microseconds.  The hold_step row reads VOUT within microseconds of
  wake and cannot see it.
- **Fix:** the sequencer takes PWM, keeps the frame phase at which RUN fell and restarts RUN at
  the same clock of a later frame (the plan, Sleep and wake; design review R3, R10-R12); the
  sleep bench sleeps 16.7 frames with PWM stopped high and judges the frame-mean deviation after
  the restart (row wake_phase) and NA's hold (row na_hold).
- **Run:** scratch decks made from the sleep bench's signoff deck (CLK and SLEEP moved by 16
  periods), 18 min each.

## The sequencer's bench read known outputs as unknown (Icarus)
- **Failed:** rtl/tb_lf_seq.sv reported unknown outputs while EN, RUN and READY all read 1
  (151,780 false failures).
- **Cause:** in Icarus 13, `$isunknown` on a concatenation of wires flagged known values.
- **Fix:** the bench tests the reduction XOR of the outputs against x.
- **Run:** `make seq-rtl`.

## A zero-width reset pulse in the sequencer's bench
- **Failed:** the reset-in-sleep case slipped the restart by 2-16 clocks.
- **Cause:** the bench scheduled the reset pulse at times already past, so it had zero width, and
  the RTL flops took an update with no clock edge.
- **Fix:** the pulse is placed after the clock stops, and a bench event scheduled in the past
  counts as a failure.
- **Run:** `make seq-rtl`.

## The stale-edge case first passed a sequencer without its fix
- **Failed:** a scratch sequencer without the history flop following the synchroniser while READY
  is low (design review R12) passed the case "CLK stopped in PWM's low half, woken in its high half".
- **Cause:** CLK restarted a clock before SLEEP fell, so the stale edge was used up before READY rose.
- **Fix:** half the sweeps restart CLK at the first edge after SLEEP falls; the case then catches
  the missing fix (48 failures).
- **Run:** `make seq-rtl` on a scratch copy of the RTL.

## The whole circuit with the new sequencer stopped at a CLK edge
- **Failed:** idd at tt stopped with "Timestep too small ... trouble with node clk" at 61.5 us
  (and at 106 us in a second run), with the frame-aligned sequencer's gate netlist (80 cells).
- **Cause:** the bench inputs fed through 1 kohm had only gate capacitance (the failure the tau1
  bench met earlier); 20 fF of wire on CLK (and PWM) did not cure it.
- **Fix:** 100 fF of input wire on each bench input of the whole-circuit decks (clk, pwm, rst_n,
  sleep, en, run), as the tau1 bench had.
- **Run:** `signoff sim signoff/leifilt.toml idd --corner tt` and scratch copies cut to 90 us.

## The driver bench stopped at a PWM edge
- **Failed:** the drv bench stopped with "timestep too small" at a PWM edge at ss_cold and tt, with
  the RUN and PWM level shifters fed through 1 kohm and 100 fF; 5 ns edges alone did not cure it.
- **Cause:** the same fast, lightly loaded input nodes as above.
- **Fix:** the driver bench drives IN with a VDD-level PWL through 1 kohm and holds RUNH/RUNHB static.
- **Run:** `signoff sim signoff/leifilt.toml drv --corner tt|ss_cold`.

## The buffer's offset moved at the bottom of the input range (design review R6)
- **Failed:** the unity-gain offset at 12.5 % of 3.0 V differed from its mid-range value by
  -0.81 mV at sf, 85 C, 3.0 V (bufdc, schematic); the first cut's mirror (w 6 um, l 16 um) had a
  Vgs that pushed the input pair toward triode.
- **Fix:** mirror W/L 2 (w 12 um, l 6 um, two fingers): -0.0002 mV there, phase margin 75.8-79.3 deg
  over the crossings.
- **Run:** `make crossings` (bufdc, pm), `signoff sim signoff/leifilt.toml bufdc --corner CORNER`.

## The driver's three-state leaks onto NA when hot (gate-induced drain leakage)
- **Failed:** with RUNH low, the driver's output leaked 261 pA at ff_hot with OUT at 12.5 % of VDD
  (37-102 pA at sf and ff, 85 C), against 18 pA (0.4 mV on NA's 90 pF in 2 ms): about 6 mV of NA
  drift in a sleep at 12.5 % duty (drv bench, schematic).
- **Cause:** gate-induced drain leakage of the 47 um three-state PMOS (gate at VDD in sleep); it
  grows with VDD - V(OUT) and with width (about 5.6 pA/um at ff_hot), and a PMOS narrow enough
  would spoil the legs' matching within 3.9 kohm.
- **Fix:** a minimum transmission gate between R_aa and NA inside lf_core (the plan's alternative),
  open while RUN is low, isolates NA; both its terminals sit near NA's voltage, so it adds no
  mismatch between PWM high and low.  The driver's own leakage now reaches only R_aa's far end; the
  drv bench still prints it (leak_pa), and the row that judged it as NA's hold gave way to na_hold
  (the sleep bench, NA at the restart against the stop, at 85 C at every corner).
- **Run:** `signoff sim signoff/leifilt.toml drv --corner ff_hot`, `make crossings`.

## The plan's dummy ring exceeds the kit's total MIM area (layout)
- **Failed:** 24 x 23 full 0.5 pF units are 184,052 um^2 of MIM, over the kit's MIM.gR limit of
  174,800 um^2; the kit's DRC deck flagged it.
- **Fix:** the ring's dummies keep full Metal5 and TopMetal1 plates but a MIM 12 um deep, its edge
  facing the grid where a unit's would be, so the outer grid units see the same neighbour
  (173,456 um^2); the 22 x 21 grid is unchanged.
- **Run:** `signoff run signoff/lf_core.toml` (drc).

## Magic gave a dummy's shared diffusion the switched node's Metal1 area (extraction)
- **Failed:** the extraction gave one dummy MOS per switched node a junction area equal to that
  node's Metal1 area (the dummies' source and drain share the node): extra junction capacitance
  on S1..S3.
- **Fix:** Metal1 on those nodes cut to a minimum; what remains costs 0.14 % of tau1 at ff_hot.
- **Run:** `signoff extract signoff/lf_core.toml lf_core`, `signoff run signoff/lf_core.toml`.

## Each switched node carries 11.5 fF of its own wiring (design review DR3; open)
- **Failed:** the DR3 report reads 11.5 fF of unshared capacitance on each of S1..S3 against the
  5 fF budget (the Cs plate among its four VSS dummy neighbours 6.0 fF, the TopMetal2 drop over the
  ring dummy 2.8 fF, the switch side's Metal2 and via stack 2.7 fF); tau1 read -2.83 % at ff_hot
  on the extracted core, 0.17 % from the row.
- **Attempts:** (1) the drop moved into the gap between sites; (2) the drop shortened: neither
  gained anything (the plate's own fringe to its dummy neighbours is 6 fF alone); (3) the effect
  trimmed out instead: the three Cs units drawn at 18.17 um (CS_SIDE_UM) so that unit plus wiring
  equals an array unit plus its share of wiring (row cs_eff_err_pct -0.16 %; a first try at
  18.05 um over-trimmed by 1.3 %, since the array units carry 6.7-7.5 fF of wiring each too).
  The parasitic itself stays (pending row lf_core:spec:cs_unshared).
- **Run:** `signoff run signoff/lf_core.toml` (dr3, core_tau1).

## N3 coupled to NA through neighbouring columns: 10.8 mV of ripple (extracted core)
- **Failed:** dcerr at tt on the extracted core read a ripple of 10.8 mV at 50 % duty (row: 2 mV;
  0.60 mV on the schematic).
- **Cause:** the column order put C_aa columns beside N3 columns; the extraction coupled N3 to NA
  by 197 fF, and NA swings about 2 V at the PWM rate.
- **Fix:** columns ordered by how loud their node is, half array from the edge `AA AA AA AA N1 N2
  N3 pN3 pN2 pN1 pAA`, mirrored (NA beside NA or N1 only, N3 beside N2 or N3 only; the partial
  columns meet in the middle so each Cs unit keeps dummy neighbours), node buses ordered N3, N2,
  N1, NA from the array outwards, and rows on N3's coupling to NA and N1 in the DR3 report (each
  at most 10 fF).  N3 to NA fell from 197 fF to 2.25 fF; dcerr's ripple at tt from 10.8 to 0.58 mV.
- **Run:** `signoff sim signoff/leifilt.toml dcerr --corner tt --samples 0` on the extracted core;
  the extracted netlist's capacitors on N3 summed by node (scratch).

## The isolation gate's resistance reads as tau1
- **Seen:** with the minimum transmission gate between R_aa and NA (4-29 kohm over the signal
  range), core_tau1 moved by +0.7 to +1.1 % (ss_cold -0.38 to +1.45 %, extracted), since the fit's
  one free parameter (Cs1) reads an R_aa error at about 0.28 of its size and the bench's R_aa copy
  has no gate.  Within the row; not changed.
- **Run:** `signoff sim signoff/lf_core.toml core_tau1` at the three corners.

## The sequencer's gate netlist costs 8 s of CPU a clock period in ngspice
- **Failed:** with the frame-aligned sequencer (80 cells, 954 transistors; the first cut had 110)
  the idd bench ran at about 8 s of CPU a clock period at tt, against 1.3 s for the analog part
  (func); the sleep bench (166 clocked periods at three corners) would have taken about 70 CPU
  minutes, over the plan's 25.
- **Fix:** the sleep bench runs the sequencer's gate netlist in Icarus through ngspice's d_cosim
  (kit cell models, zero delay), its outputs as 1.2 V edges through 1 kohm; idd keeps the
  transistor netlist, over one frame.  Two traps on the way: an input between adc_bridge's two
  thresholds reads X, and 0-X-1 is two rising CLK edges in Verilog (one threshold now); d_cosim
  hands the logic no level before an input's first change, so a reset held low from time 0 was
  never seen (the bench pulses RST_N low after 0.35 us).
- **Run:** `signoff sim signoff/leifilt.toml idd --corner tt`, `... sleep --corner tt`, scratch
  decks of the d_cosim sequencer alone.

## The drawn core's bench lost its include, and its post its ladder call
- **Failed:** core_tau1 stopped: its deck included benches/powerup.inc, folded into presets.inc by
  then, and its post called sizes.ladder_with, which the tau1 redefinition (R7) had removed.
- **Fix:** the deck defines its one preset itself; the post calls ladder.design().
- **Run:** `signoff sim signoff/lf_core.toml core_tau1 --corner tt`.

## The minimum isolation gate's resistance made 2.1 mV of DC error at ss_cold
- **Failed:** after the isolation gate went in, dc_err_50 at ss_cold read -3.91 mV nominal and
  -6.77 mV in the worst mismatch sample (the CI run of commit 7b60619, extracted core): past the
  +-5 mV stretch, against -1.57 mV for the same core with NA joined straight to R_aa (scratch,
  schematic core, ss_cold).
- **Cause:** NA swings about 2 V at the PWM rate, and the minimum gate's on-resistance (4-29 kohm over
  that range, up to 7 % of R_aa) differs between NA's rise and its fall, so the average current
  through R_aa settles with NA off duty x VDD.
- **Fix:** lf_tgiso, a plain gate of 1.2 um NMOS and 2.4 um PMOS: -1.81 mV in the same scratch run
  (min gate -3.67 mV, no gate -1.57 mV); its sleep leakage, about 13 pA at ff_hot, is 0.3 mV on
  NA over 2 ms.
- **Run:** scratch copies, `signoff sim signoff/leifilt.toml dcerr --corner ss_cold --samples 0
  --schematic` with the three gates.

## CI past 200 CPU minutes with the wider isolation gate
- **Failed:** `.ci/run` on a clean clone of cb55a58 took 200.8 CPU minutes (allowance 200); the same
  on 7b60619 (minimum gate) took 164.5.  The dcerr runs went from 218-281 s to 290-372 s each with
  the same number of time points (21,714 against 21,735 at tt); the other benches moved by under 10 %.
- **Cause:** each dcerr run of the new extraction costs more per time point (264 s at tt alone on an
  idle machine), and eight ngspice runs side by side on the 8-vCPU machine cost 15-25 % more CPU
  each than one alone (304 s against 264 s at tt).
- **Fix:** `make test` lets signoff run four simulations at once (SIGNOFF_JOBS); CI's wall time
  grows, its CPU falls (README, CPU time).  Not found: why the wider gate's extraction costs more a
  time point.
- **Run:** `.ci/run` on clean clones of 7b60619, cb55a58 and the final commit; `signoff sim
  signoff/leifilt.toml dcerr --corner tt --samples 0` alone.

## The model bench's short tau1 deck stopped on its clock source
- **Failed:** the first model bench deck, a PULSE CK source, stopped with "Timestep too small" at
  the CK shifter's input node at a CK edge (tt, 35.25 us).
- **Cause:** a PULSE source's corners are not break points that the gear integrator lands on the
  way the project's generated PWL stimuli are.
- **Fix:** leifilt/measure/model_bench.py writes an explicit PWL clock (model_clk.inc), as the generated
  stimuli of the other benches do.
- **Run:** `signoff sim signoff/leifilt.toml model --corner tt --samples 0`.

## The model bench's own ngspice runs had no device models
- **Failed:** the command bench's decks stopped with the PSP models unknown.
- **Cause:** ngspice runs that a command bench starts itself do not get signoff's .spiceinit (the
  kit's OSDI files).
- **Fix:** the bench writes its own .spiceinit in its run folder (one thread, the kit's OSDI files;
  it fails when one is missing).

## Icarus compared strings in a case statement wrongly
- **Failed:** the model's parameter reader matched the wrong names ("%cmp/u operand width mismatch").
- **Cause:** Icarus's `case` on a string variable.
- **Fix:** an if/else chain with `==`; tests/test_model.py feeds unknown, repeated, missing and
  garbled parameters.

## The model's corner read off by the duty's large-signal gain
- **Failed:** normalising the model's sine response to the mean of V3 over duty put the corner off
  the exact equations' value.
- **Cause:** a PWM pulse's effect on NA is not linear in its width, so V3's mean against duty x VDD
  is not the small-signal DC gain (1.028 at 25 % duty).
- **Fix:** the sine gain is normalised to the model's small-signal DC gain (duty 0.25 +- 0.2
  steps); the model's corner then agrees with leifilt/design/ladder.py on the same values within 1e-4.

## tau1_agree read the drawn core's NA-N1 coupling as a time-constant error on a short window
- **Failed:** with the transistors' step fitted over 28 periods (to save CPU) tau1_agree read
  +1.40 / +1.11 / +1.60 % (tt / ss_cold / ff_hot), and +2.7 % over 16 periods: met, but a figure
  of the fit window rather than of the ladder.
- **Cause:** the extracted core couples NA to N1 by 129 fF, which the model's grounded capacitors
  lack; V1's extra rise over the first periods (1.145, 2.08 ... mV at tt) equals 129 fF / C1 x VA.
  It weighs most in a short window.
- **Fix:** the transistor step runs 64 periods, as the tau1 bench (tau1 is run on nominal runs only,
  where tau1_agree is judged, so the 27 runs cost 3 x 37 s more in all).
- **Run:** `signoff sim signoff/leifilt.toml model --corner C --samples 0` at the three corners.

## The flow's clock tree stopped on hold buffers
- **Failed:** OpenROAD's CTS step stopped with "Max buffer count reached" (RSZ-0060) after 101
  hold buffers.
- **Cause:** the SDC's 1 ns clock uncertainty applied to hold as well as setup.
- **Fix:** 1 ns for setup, 0.05 ns for hold; one hold buffer is inserted.

## The reset test did not see a flop without reset
- **Failed:** a planted copy with READY's flop left without reset counted 0 unknown outputs.
- **Cause:** reset came after three clocks, by which time the inputs had made every state known.
- **Fix:** RST_N falls before the first CLK edge and the outputs are checked from 1 ns after it;
  the planted copy then counts 9.  Also: `$isunknown` on a bit-select inside an automatic task
  read known bits as unknown in Icarus (18 false counts; cause not found): explicit `!== 1'b0 /
  1'b1` comparisons.

## The sequencer bench's reference model ran ahead of the sleeping copy
- **Failed:** the first bench around the model read frame-mean deviations up to 825 mV.
- **Cause:** a reference copy running at the same time as the sleeping copy reached each duty change
  earlier in its count of ladder periods.
- **Fix:** the reference runs after the episodes, with the duty taken per ladder frame; a PWM that
  stops at SLEEP (two clocks before RUN falls) changes the ladder's input for those clocks, a real
  deviation (up to 6.9 mV summed over the bench's many episodes), so the compared episodes stop PWM
  when RUN falls and the sequencer's own bench covers PWM stopping at SLEEP.

## The exact-equation model applied part of a sub-step twice at an off-grid PWM edge
- **Failed:** the datasheet's frame-rate gain from leifilt/design/ladder.py came out 0.27 % short at DC and
  jumped between neighbouring duties.
- **Cause:** ladder.waveform composed `_follow(...) @ m`, but `_follow` already returns the step
  applied to m: in a sub-step with a PWM edge inside it, the part before the edge ran twice.
  frame_mean_v3, dc_error and ripple_pp read wrong wherever an edge falls inside a sub-step
  (0.035 mV at 12.5 %, rise 0.25 T with one step a half period; 0.011 mV at 40 %, rise 0.37 T).
  The period and frame maps (presets, the DC-error conversion of the benches) never used it.
- **Fix:** the composition corrected; tests/test_ladder.py holds waveform against the period maps
  at off-grid edges.  The worst off-grid error of the plan's scan stays 1.43 mV at 3.3 V.
- **Run:** `python3 -m pytest tests/test_ladder.py`.

## CI at 222 CPU minutes on an unchanged dcerr
- **Failed:** `.ci/run` on a clean clone of an earlier cut of this work (a commit that never landed: that
  session's machine was shut down at hand-in; its work, with the fix below, was committed again as
  0d34d27) took 222 CPU minutes (allowance 200) and 61 minutes; the run of dc15144 took 166.  The
  model bench, the flow and the sequencer's benches
  added about 9 minutes; the rest came from dcerr, whose 27 runs took 161 minutes against 113 with
  the same decks and the same 21,714 time points at tt.
- **Cause:** this machine's speed drifts: four dcerr runs side by side took 283 s each at the start
  of the run, 350-467 s in its middle and 267-292 s at its end (the machine idle but for CI).  A
  budget that met the allowance by 34 minutes on a good hour does not meet it on a bad one.
- **Fix:** the off-grid duty, whose row is judged on nominal runs only, left dcerr for a bench of
  its own (dcoff, one channel, 3 runs): dcerr's 27 runs carry three channels and three PWM
  sources, not four.  The three grid channels' stimuli and presets are unchanged.
- **Run:** `.ci/run` on clean clones; run times from the run folders' files.

## The drawn core's spec check crashed on out_of_reach
- **Failed:** `signoff run signoff/lf_core.toml` stopped its spec check with "File name too long".
- **Cause:** out_of_reach (on the project row cs_unshared) takes the paths of the three attempts'
  record files, and was given the records' text.
- **Fix:** out_of_reach removed; the row stays pending with its analysis and three attempts.

## make datasheet ran the run label's backquotes as a command
- **Failed:** `make datasheet RUN="\`.ci/run\` on a clean clone ..."` started `.ci/run` in the working
  tree (stopped after ten minutes, nothing tracked changed).
- **Cause:** the recipe put "$(RUN)" into the shell's command line, where backquotes run.
- **Fix:** the label reaches the recipe as an environment variable ("$$RUN"), whose value the
  shell does not parse again; the tables and curves of the datasheet were then made by calling
  leifilt/docs/datasheet.py and leifilt/docs/plot_curves.py directly.

## The noise run's operating point did not converge
- **Failed:** the .noise deck of the buffer and bias (curves/noise.sp) stopped with "Too many
  iterations without convergence", though a plain `op` converged.
- **Cause:** the beta multiplier's zero-current state.
- **Fix:** a `.nodeset` from the running operating point.
- **Run:** `signoff sim curves/curves.toml noise --corner tt`.

## ngspice's per-device noise totals do not add up for the kit's compiled models
- **Failed:** the per-device total lines that ngspice prints for the kit's compiled MOS and rppd
  models read up to 33 times the whole circuit's total noise.
- **Cause:** not found (ngspice with the kit's OSDI models); the individual sources add up in power
  to ngspice's own total within 1 %.
- **Fix:** the estimate integrates the output spectrum and checks each source for a negative
  density; it never uses those total lines (leifilt/measure/noise_post.py).

## Drawing the five leaves: kit rules met on the way
- **Failed:** the kit's KLayout deck found NW.e1 on lf_bias, lf_lvlshift and lf_pwmdrv (the n-well
  0.3-0.6 um past its ntap1 strip; inside the thick-oxide marker it must reach 0.62 um), M3.b and
  M4.b notches on lf_bias (a PMOS dummy's gate pads 0.2 um from the VDD track's landing pads),
  pSD.b on lf_lvlshift (the pmosHV PCells' own pSD pieces left a notch under 0.31 um between
  neighbours), M1.d on lf_lvlshift (a 0.21 x 0.3 um Metal1 pad under Via1 on a 0.3 um device,
  0.063 um^2 against 0.09) and Sal.b on lf_pwmdrv (rppd strips on a 2.8 um pitch left 0.4 um
  between their SalBlocks against 0.42).
- **Cause:** each is a rule the PCells do not carry to their neighbours: the well, implant, pad
  area and SalBlock are the drawing's.
- **Fix:** the n-well drawn 0.8-1.0 um past every tie strip; the activ edge 1.4 um from the nearest
  track (leifilt/layout/rows.py, EDGE_GAP); one pSD box over each PMOS row; the via pads 0.45 um
  long, out of the activ; the rppd strips on a 2.9 um pitch.
- **Run:** `signoff run signoff/lf_bias.toml` (and lf_lvlshift, lf_pwmdrv) `--only drc,lvs`.

## lf_bias's bent resistor against its straight strips
- **Failed:** ip/lf_bias.spice had XR1 as one rppd l=45u b=5; drawn as six straight 45 um strips it
  would have been 2.3 % low (the bias current 2.3 % high).
- **Cause:** the kit's model counts each bend: leff = 6 x 45 um + 5 (2 w / 1.85 + ps) = 276.3 um.
- **Fix:** the schematic restated as six series strips of l=45.83u, as drawn: 71.066 kohm (b=5) and
  71.067 kohm (six strips) in an ngspice operating point; pm, startup and bufdc at tt unchanged to
  the fourth digit.
- **Run:** `signoff sim signoff/leifilt.toml pm --corner tt` (and startup, bufdc), schematic.

## lf_clkgen's phase nets unequal, and its bench's load gates judged as a schematic
- **Failed:** (1) with the first track order the extracted P1 carried 15.2 fF and P2 17.3 fF (P1B
  8.6, P2B 7.9 fF); (2) the first whole run of signoff/lf_clkgen.toml ended FAIL: "lf_tgate has no
  layout yet; met on the schematic".
- **Cause:** (1) P1 and P2 had different neighbouring tracks; (2) the bench's phase loads (three
  lf_tgate a phase) were declared a listed cell with no layout, so signoff judged the row as a
  schematic run.
- **Fix:** (1) the order DP | P1N | P1 | P1B, P2B | P2 | P2N | DN gives each the mirror of the
  other's neighbours: P1 17.36, P2 17.77, P1B 8.94, P2B 8.99 fF; (2) the deck reads the load gates
  from ip/lf_tgate.spice as bench devices (signoff notes them as kit devices in no layout), and the
  configuration lists lf_clkgen alone; lf_tgate is drawn only inside lf_core.
- **Run:** `signoff run signoff/lf_clkgen.toml` (extracted).

## Control blocks do not evaluate {expressions}
- **Failed:** the lvlshift bench's `tran` and `meas` with {expressions} in the .control block
  aborted ("unknown parameter on .tran"); the same in the first cut of the idd decks.
- **Cause:** braces are evaluated on cards, not in ngspice's control language.
- **Fix:** .csparam carries the deck's parameters (tck, tg) into the control block, `let` computes
  the times, and the commands take them as $&name.
- **Run:** `signoff sim signoff/lf_lvlshift.toml lvlshift --corner tt`; `signoff sim
  signoff/leifilt.toml idd --corner tt`.

## The SLEEP -> EN max-delay read the input and output delays
- **Failed:** `set_max_delay 100 -from SLEEP -to EN` gave -2830.84 ns of slack (a four-cell test
  netlist in OpenSTA with the kit's slow Liberty); reading OpenSTA's path properties, `arrival` on a
  path end is an error and `required` on its last point read back 0.
- **Cause:** OpenSTA counts SLEEP's input delay (T/2) in the arrival and EN's clocked output delay
  (T/4) in the required time.
- **Fix:** EN has no clocked output delay (the EN shifter into lf_bias is not clocked); the bound is
  T/2 + 100 ns; flow/corner_slack.tcl takes the arrivals of the path's first and last points and
  the slack of its end; EN from ready_q keeps three quarters of a period from the clock pins.
- **Run:** `signoff sim signoff/leifilt.toml flow --corner tt`: SLEEP -> EN 0.60 ns, slack 99.40 ns.

## The model bench's decks lost their include once the constants had one source
- **Failed:** the model bench stopped: "Could not find include file benches/constants.inc".
- **Cause:** a command bench runs its own decks in its run folder, where the project's relative
  includes do not resolve (signoff resolves them only in its plain decks).
- **Fix:** leifilt.measure.ngspice.place_deck writes the project's includes (benches/, ip/) and
  $ROOT by their full paths (tests/test_ngspice.py).
- **Run:** `signoff sim signoff/leifilt.toml model --corner tt`.

## The startup bench probed a device that the extraction renames
- **Failed:** with lf_ota keyed to its layout, the startup bench stopped: "no such vector ita"
  (it read @n.xoa.xmt.nsg13_hv_pmos[ids], the OTA's tail device).
- **Cause:** the extracted netlist's devices are renumbered; only nets keep their names.
- **Fix:** each OTA's VDD runs through its own 0 V source, and the rows read that supply current
  (tail and output stage, 9 bias units): bias_startup 0.690 us and bias_itail 1.000 at tt.
- **Run:** `signoff sim signoff/leifilt.toml startup --corner tt` (extracted leaves).

## A schematic-only fault would not reach an extracted block
- **Failed:** the planted fault bias_injector_gate_vss patched ip/lf_bias.spice only; with lf_bias
  simulated from its drawing, the benches would have run the unpatched layout.
- **Cause:** a drawn block's benches simulate its extraction, not its schematic.
- **Fix:** the patch plants the same slip in the schematic and in layout/lf_bias.py, and the fault
  rebuilds the drawing: the copy still matches in LVS and bias_itail reads 0 (startup_us absent).
- **Run:** the patch applied to a copy, `signoff sim signoff/leifilt.toml startup --corner tt`.

## The drawn leaves made the whole-circuit benches half as long again
- **Failed:** with the five leaves first drawn, one dcerr run at tt took 289.7 s of CPU against 196.3
  s for the same deck on the leaves' schematics (+48 %, where the plan allowed +5 %); the whole
  CI would have passed its 200 CPU minutes.
- **Cause:** not the extracted capacitance (the deck without the leaves' parasitic capacitors: 296.7
  s) but the devices: each drawn finger and dummy is a device of its own in the extraction (lf_ota
  11 -> 32, lf_pwmdrv 14 -> 36, lf_bias 14 -> 26), and the run's CPU follows the MOS count (the
  same extraction with parallel fingers merged and dummies dropped: 181.4 s).
- **Fix:** the fingers that no matching needs were drawn wider: lf_pwmdrv's legs as two 23.5 um
  fingers (was ten of 4.7 um) and its NOR PMOS as one, with tie strips under the track channel too
  (LU.a, LU.b); lf_ota's XM6 as three fingers and XMSN as one.  dcerr at tt: 232.4 s.  The
  matched structures keep their units and dummies (lf_ota 29 devices, lf_bias 26).
- **Run:** ngspice on the dcerr run's deck at tt, side by side (`/usr/bin/time`), four variants.

## Two drawings at once removed each other's kit files
- **Failed:** in the CI run of f2ac290 the planted fault cs_side_typo was not caught: its build drew
  nothing ("FileNotFoundError: /tmp/via_stack_code_pre.py" from the kit's PCell library), KLayout
  still exited 0, and the model bench read the unchanged core.
- **Cause:** the kit's PCell library writes its preprocessed modules under a fixed name in TMPDIR
  and deletes them; signoff ran the faults' builds (lf_core and lf_bias drawn) side by side.
- **Fix:** layout/draw.sh runs each drawing with a temporary folder of its own and fails unless
  KLayout printed no error and the block's GDS was written; the Makefile and every fault's build
  draw through it.
- **Run:** three drawings at once in a copy; `signoff run signoff/leifilt.toml` (the faults).

## The sleep bench's record had three rows at one printed time
- **Failed:** in the same CI run the sleep bench at ff_hot, 85 C gave no figures: "time must
  increase strictly" (2.3056885000e-03 s three times).
- **Cause:** ngspice took steps of under 1e-13 s at an event and wrdata prints 11 digits.
- **Fix:** leifilt.measure.waves.read_wrdata keeps the last row of each printed time (the value after
  the event) and still fails where time goes back (tests/test_measure.py).
- **Run:** `.ci/run` on a clean clone of f2ac290.

## The drawn driver's own bench passed a driver with both legs open
- **Failed:** with both leg MOS of lf_pwmdrv held off (a copy of its schematic), pwmdrv_match read
  2.24 % and was met: Rup and Rdn were both about 380 kohm (the bench's 10 uA through the junctions).
- **Cause:** the match is a ratio; a failure that opens both legs alike leaves it near 0.
- **Fix:** row pwmdrv_r on the same bench, the larger resistance at most 3900 ohm as drv_r: 1432 /
  1582 / 1343 ohm on the drawn driver; 381,697 ohm, missed, on the broken copy.
- **Run:** `signoff sim signoff/lf_pwmdrv.toml pwmdrv --corner tt --schematic` on the copy;
  `signoff run signoff/lf_pwmdrv.toml`.

## VOUT kicked +32 to +42 mV at wake, on the extracted buffer (design review DL8, W2)
- **Failed:** with every leaf drawn the sleep bench's VOUT rose +32.5 mV (tt), +21 (ss_cold) and
  +41.7 mV (ff_hot) within 0.1 us of SLEEP falling and fell to -18 to -23 mV at 0.3 us, 9-12 mV us
  in all, every run at 85 C (the new rows wake_glitch <= 2 mV and wake_area <= 4 mV us).
- **Cause:** three things at once at ENH (doc/notes_wake.md, the buffer wake bench at the three
  corners): X, clamped to 0 V in sleep, took its share of the Miller plate's charge; VBP
  undershot its settled value by 110-170 mV while lf_bias started, so XM7 gave up to twice its
  current; the first stage started with its mirror gate near 0 V, and XM2's current reached X
  through Cc before XM4 could take it.
- **Fix:** lf_ota wakes in two steps (ENO from a timer on a bias unit, about 0.4 us after ENH): no
  clamp on X; the first stage balanced on its own mirror until ENO; the output current through
  same-size dummies of XM7 and XM6 until ENO, then moved to them; XM7's switch at its source.
  Buffer wake bench (this first form, drain switch not yet added): excursion 0.23-0.59 mV, area
  1.2-2.3 mV us at the three corners and at -40 C.
- **Run:** the buffer wake bench (doc/notes_wake.md); `signoff sim signoff/leifilt.toml sleep
  --corner C --samples 0 -j 1` at tt, ss_cold, ff_hot.

## The wake timer's ENO lagged ENOB by 20 ns
- **Failed:** with the timer's first cut (two inverters after the timing node) the buffer wake
  bench gave a 13.3 mV excursion at tt, against 1.5 mV with bench-source edges.
- **Cause:** the timing node's slow ramp left ENOB's edge slow and ENO one inverter later: XM7 (on
  at ENOB) ran for about 20 ns before XM6 (on at ENO), 9.5 uA into 10 pF.
- **Fix:** four inverters, ENOB from the third and ENO from the fourth, sized so that ENO's edge
  lands within 0.5 ns of ENOB's (tt): excursion 0.40 mV.
- **Run:** the buffer wake bench at tt, 85 C (schematic lf_ota).

## A notch in a Metal3 track of the redrawn lf_ota (M3.b)
- **Failed:** KLayout's deck found M3.b (space or notch 0.21 um) twice on the redrawn lf_ota: where
  an upright from the NMOS row and one from the PMOS row land on the same track (VSS, then VDD)
  0.56 um apart, their 0.4 um pads leave a 0.16 um notch in the track.
- **Cause:** leifilt.layout.rows lands each upright with its own pad and draws the track at 0.3 um,
  so two landings of one net between 0.4 and 0.61 um apart make a notch.
- **Fix:** Channel.draw fills between two landings of a track closer than 0.61 um at the pads'
  height (lf_bias redrawn by the same code: SIGNOFF PASS, its landings were all farther apart).
- **Run:** `bash layout/draw.sh lf_ota && signoff run signoff/lf_ota.toml` (SIGNOFF PASS).

## NA's sleep drift read as 48 pA of leakage: the kit capacitor's series resistor in round-off
- **Failed:** design review W4 read NA's sleep drift (+0.53 mV/ms at tt, 85 C, the sleep bench) as
  about 48 pA, 13 mV in a 25 ms idle; the first form of the leak bench read NA at 37 pA (tt) and
  anywhere from -13 to +57 pA as its step cap or solver changed.
- **Cause:** the kit's cap_cmim is 55 mohm in series with its capacitance, and at a node of V volts
  ngspice resolves the current through it only to about eps x V / 55 mohm; NA's 180 units sum it
  each step.  180 bare units left floating at 2.7753 V drift +1.08 mV in 2.1 ms at the sleep
  bench's 0.5 us step cap, ideal capacitors 0.000 mV (scratch, tt, 85 C).
- **Fix:** the leak bench runs each judged node in a copy with ngspice's ground at its level
  (every device voltage unchanged): -5.8e-15 V on the bare units; the extracted core then read NA
  at 0.21 pA (tt, PWM stopped high), as its copy with ideal capacitors did.  Whole-circuit benches
  keep the round-off (doc/notes_na_leak.md, left open).
- **Run:** scratch decks of bare cap_cmim units and of the leak bench's extraction with ideal
  capacitors; `signoff sim signoff/leifilt.toml leak --samples 0 -j 2 --at temp=85`.

## The isolation PMOS's gate-induced drain leakage moved NA 11.3 pA at ff_hot
- **Failed:** row na_leak at ff_hot, 85 C, PWM stopped low at 12.5 % duty (NA at 0.0195 VDD): 11.33
  pA into NA (3.47 mV in 25 ms) against 7 pA, extracted.
- **Cause:** lf_tgiso's 2.4 um PMOS, its gate at VDD over NA near 0 V, 7.8 pA (7.1 of it
  gate-induced, in proportion to width); its NMOS's channel from VIN, floated to 2.7 V, 2.6 pA; the
  first lf_tgate 1.5 pA (operating points of the extraction's device lines, scratch).
- **Fix:** lf_tgiso NMOS 1.2/0.6 um, PMOS 1.2/0.4 um, drawn alike: 5.83 pA at ff_hot, 1.06 at tt,
  0.48 at ss_cold; dcerr's nominal figures moved by at most 0.074 mV at tt and 0.20 mV at
  ss_cold (50 % duty, -2.20 mV against +-5).
- **Run:** `signoff sim signoff/leifilt.toml leak --samples 0 -j 2 --at temp=85`; `signoff run
  signoff/lf_core.toml`; dcerr, dcoff, tau1 at tt, dcerr at ss_cold (doc/notes_na_leak.md).

## The held nodes' drift followed the simulator's step, not the circuit (measurement; open)
- **Failed:** the 25 ms sleep bench at tt, 85 C gave NA's drift as 0.343, 0.068, 0.466, 0.267 and
  0.395 mV/ms with the step capped at 0.5, 2, 10, 20 and 50 us, and N1-N3 between -0.03 and +0.08
  mV/ms, each steady over its run; na_hold_long read 1.7-11.7 mV and hold_long -0.35-1.99 mV.
  The single switched units S1-S3 and VOUT agreed within 3 %.  reltol 1e-5 and abstol 1e-15 did
  not move them.  The 2 ms bench's na_drift_mv moved 1.150 -> 0.895 mV with a 20 us cap.
- **Cause:** the kit's cap_cmim: 55 mohm in series with each MIM unit.  With every cap_cmim of the
  run's netlist replaced by the kit's cmim_core alone (same capacitance), the figures are the same
  at 2 and 20 us to the last digit: NA 0.0046 mV/ms (0.4 pA on 90 pF, not design review W4's 48
  pA), na_hold_long 0.11 mV, hold_long 0.03 mV at tt; on the 2 ms bench (0.5 us) na_drift_mv 0.0041
  mV against 1.1498 and step_mv 0.0029 against 0.0202, the other figures within 1 %.  Likely mechanism (not proved): the units'
  pA leakage through 18 S conductances between nodes near 2 V is resolved only to the rounding of
  the solved voltages, and the remainder over the parallel units is a bias of tens of pA that
  follows the step pattern.
- **Fix:** none yet in the benches: signoff builds the netlist from the extraction with the kit's
  model, and a deck cannot redefine cap_cmim (ngspice ignores a second definition).  The rows stand
  on the kit's model; na_hold_long and wake_phase_long are pending with this reason, and the
  held-node benches need a decision on the series resistance (doc/notes_sleep_long.md).
- **Run:** `signoff sim signoff/leifilt.toml sleep_long --corner tt --samples 0 -j 1` and scratch
  copies of its run folder with the tran line, the options or cells.spice changed (the notes).

## The first 25 ms run ran at 27 C
- **Failed:** the first `signoff sim ... sleep_long --corner tt` ran its deck at 27 C (`.temp 27` in
  its run.sp), where NA moved 9.1 mV.
- **Cause:** signoff runs a bench at the temperatures its rows name (`at = { temp = [85] }`); the
  bench had no row yet, so it ran at the corner's own temperature.
- **Fix:** the rows (hold_long, wake_phase_long, na_hold_long) before any run that counts; each
  run folder's name carries `_temp_85`.
- **Run:** the same command, before and after the rows.

## The wake's density check read the step before the wake (measurement)
- **Failed:** the 25 ms post's first run failed with "the record steps 388 ns within 1 us of the
  wake" on a record whose samples over the wake's first microsecond were at most 107 ns apart.
- **Cause:** waves.largest_step counted the whole step that ends just inside the window, from the
  last sample before the wake (388 ns before it) to the first after it (printed 0.5 ps after it).
- **Fix:** largest_step is the longest stretch of the window itself without a sample (the window's
  ends and the samples inside); its test has a window that starts inside a long step.
- **Run:** `python3 -m leifilt.measure.sleep_long_post` on that run's folder; tests/test_measure.py.

## VOUT rose 5.5 mV/ms asleep at ff_hot, 12.5 % duty, once XM7's drains sat on OUT
- **Failed:** the mended buffer (XM7's switch moved to its source) let VOUT drift +0.72 mV/ms (tt)
  and +5.5 mV/ms (ff_hot) asleep at 12.5 % duty, 85 C, against -0.66 and -0.73 mV/ms for the
  drawing of 465c022 (buffer wake bench, extracted); the 25 ms bench read VOUT +126 mV at the wake at
  ff_hot.  No row judges the drift (hold_long reads VOUT after the buffer has restored it); the
  first 25 ms runs on the mended buffer showed it.
- **Cause:** XM7's seven p+ drains, reverse-biased by VDD - VOUT (3.15 V at ff_hot, 12.5 %), leaked
  into OUT; at 50 % duty they nearly balanced XM6's n+ drains (+0.03 mV/ms at tt).
- **Fix:** a 1/1 um drain switch (XMSD) between XM7 and OUT as well as the source switch.  Closed at
  ENO it kicked VOUT +2.5 to +2.7 mV at ff_hot (the drain node had leaked up to VDD in sleep);
  closed at ENH, while XM7 is still off at its source, the node meets OUT while the output stage is
  off and the step stays inside wake_glitch's band: drift -0.36 to -1.15 mV/ms, excursion
  0.32-0.44 mV at both duties and the three corners (buffer wake bench, extracted).
- **Run:** the buffer wake bench (doc/notes_wake.md) at 12.5 % and 50 % of VDD, three corners.

## A replica refresh of X made the 2 ms wake's area 4-5 mV us
- **Failed:** to stop X's leak in a 25 ms sleep from moving the wake's restore point (13.4 mV of
  overshoot at ff_hot, signoff/pending), XM7D and XM6D were joined onto X (XM6D diode-connected, fed
  by XM7D) so that X settles at the output stage's operating point before ENO, with the Miller
  switch moved to ENO.  In the buffer wake bench (schematic lf_ota, 85 C) the 2 ms wake's area rose
  to 4.1-5.1 mV us at the three corners and both duties (against 1.5-2.7), past wake_area's 4, and
  the 25 ms overshoot at ff_hot stayed 13.2 mV.
- **Cause:** not settled: with XM6D's and XM7D's drains on X, X's sleep leakage and VOUT's drift
  changed sign, and with the Miller switch at ENO the first stage's output, X and the plate meet at
  one instant.
- **Fix:** none taken; the drawing of this issue keeps the dummies' drains on VDD and VSS and the
  Miller switch at ENH.  The 25 ms overshoot stays listed in signoff/pending.
- **Run:** the buffer wake bench with a 25 ms copy of its schedule (scratch), tt, ss_cold, ff_hot.

## The datasheet let PWM stay high past the first frame start after a wake (documents)
- **Failed:** the Sleep and wake table let PWM stop high once READY was low and said nothing of its
  return.  A PWM held high past the first frame start after the wake, as a phase detector whose
  state is frozen in sleep holds it, gives the sequencer no rising edge there: RUN rose at the
  time-out, at another clock of the frame than the stop phase, and the output's frame means after
  the restart moved, so the loop state held through the sleep was lost at the restart.
- **Cause:** lf_seq takes a frame start only from a PWM rising edge, and its time-out (40 clocks
  after READY) is shorter than the wait for the next frame start when the first one after the wake
  is hidden (up to two frames from the wake).  The sleep bench lets PWM fall at the natural end of
  the frame that holds the wake, so no run of the project met a later return.
- **Fix:** in the documents alone: the datasheet (Sleep and wake table, rows "CLK, PWM" and "RUN
  rises"; Pins, PWM) and the README's first paragraph ask PWM to run its frames again by READY (low
  outside its pulses) and say that a PWM held high past the first frame start gives no edge and the
  restart slips.  No circuit, bench or row changed.
- **Run:** none of the project's: found by a whole-circuit run (every analog leaf extracted,
  lf_seq's gate netlist on transistors, tt) and by the RTL and gate netlist around a ladder model,
  reported with issue 22; not rerun here.

## The datasheet's sleep current left out the sequencer (documents)
- **Failed:** the datasheet gave "a few nA asleep" (Features), "nA asleep" (Pins, VDD) and the
  supply current asleep of the sleep runs as the circuit's.
- **Cause:** the sleep bench runs lf_seq as logic through d_cosim, so the leakage of its standard
  cells, which stay powered from VDDL through the sleep, is not in the VDD and VDDL currents its
  post prints (idd_sleep_ua).  A run with lf_seq's gate netlist on transistors, reported with issue
  22 and not rerun here, found that leakage to dominate the sleep current.
- **Fix:** in the documents alone: "a few nA asleep" and "nA asleep" withdrawn; the Sleep and wake
  figures are named as the analog part's, with the sequencer's leakage said to be left out.  No
  requirement limits the sleep current; the sleep current with the sequencer's leakage is part of
  the plan's integration data, not built yet.
- **Run:** none here (documents only).

## The idd bench ran without its sequencer in a checkout whose path has capitals (measurement)
- **Failed:** `.ci/run` on a clean clone of 4f2b54f in /tmp/ci.UhC6 ended SIGNOFF FAIL: row idd gave
  no value ("idd_vdd.sp: RUN fell to -0.000 V in the window: the sequencer is not running").  Its
  log reads "/tmp/ci.uhc6/leifilt/build/lf_seq/lf_seq_cosim: Unable to open input file." and
  "mismatched XSPICE/co-simulator input counts: 4/0"; ngspice ran on with no sequencer and exited 0.
- **Cause:** ngspice lowercases a d_cosim model's sim_args; leifilt.measure.ngspice.place_deck put
  the checkout's full path there, so a path with capitals named a file that does not exist.  The
  sleep bench, which signoff runs itself, names its copy ./cosimNNNNN in the run folder and passed.
  run_ngspice did not count either message as a failure, so only the post's RUN check caught it.
- **Fix:** place_deck links a file named in sim_args as $ROOT/... into the run folder and names it
  ./NAME there (it fails without a run folder, or on a capital in the file's name); run_ngspice fails
  on both messages; tests/test_ngspice.py.  No bench, circuit or row changed.
- **Run:** `signoff sim signoff/leifilt.toml idd --corner tt --samples 0 -j 1` in that clone with the
  fix: idd 16.7289 uA (schematic lf_seq, the analog part extracted), as in the run of the table.
