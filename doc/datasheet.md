# leifilt — third-order switched-capacitor PLL loop filter (IHP SG13G2, 3.3 V)

leifilt is the loop filter of the 8 kHz timing PLL of an Ethernet PHY.  It takes the phase
detector's pulse-width-modulated output (1.2 V logic, one pulse an 8 kHz frame, 12.5-50 % duty)
and drives the VCO's control input (10 pF) with its frame-averaged value, through a third-order
passive ladder with a -3 dB corner at 100 Hz and no external parts.  In low-power idle it holds
the loop state with its bias, buffer and clocks off and the 3.3 V rail up, and its output is valid
again within 10 us of wake.

Every figure below names the run that made it and its source: **model** (the ladder's exact charge
equations in z, or the real-number model fed by simulations of the drawn blocks), **schematic**
(hand-written transistor netlists) or **extracted** (the drawn blocks as extracted from their
layouts, capacitance only; the source column names them).  Every analog block is drawn; the wiring
between the blocks and the sequencer's routed block come with the hard macro.  Noise is an
estimate (section Output noise).

## Features

- Third-order ladder of switched-capacitor resistors: each resistor is one 0.5 pF MIM unit switched
  at 256 kHz (R = T/Cu = 7.8 Mohm), so every time constant is the clock period times a ratio of
  identical units (C_k = 76 units a section); corner 99.6 Hz at design values, 99.35-100.82 Hz
  over the corners and mismatch samples with the extracted core's capacitances and R_aa (model
  bench, the table's run).
- Continuous anti-alias RC ahead of the first switch (390 kohm, 90 pF, 9 clock periods): a PWM edge
  anywhere in a clock period counts by its true width.
- DC error within +-2.3 mV at every corner (nominal) and +-5.9 mV over 24 mismatch samples
  (extracted), against +-15 mV specified.
- Unity-gain buffer (two-stage Miller OTA, PMOS input pair) into 10 pF, phase margin above 73 deg.
- 17 uA active supply (VDD and VDDL together, tt).
- Sleep/wake sequencer in standard cells: frame-aligned stop and restart, the anti-alias node held,
  READY 6.8 us after wake.
- Quiet wake: after 2 ms asleep VOUT returns to its value before the sleep without leaving the band
  between it and its value at the wake by more than 0.5 mV, and is within 0.1 mV of it from the
  earliest READY on (extracted, 85 C, three corners).
- Holds a 25 ms idle at 85 C: VOUT back within 0.42 mV, the frame means after the restart within
  1.03 mV (extracted, three corners, PWM stopped low).

## Block diagram

```
 1.2 V domain (VDDL)                          VDD domain (3.0-3.6 V)
 CLK ---+--------------------[lf_lvlshift]-- CKH --> lf_clkgen --> P1 P1B P2 P2B --+
        |   +----------+                                ^ RUNH                   |
 SLEEP -+-->|  lf_seq  |-- RUN ----[lf_lvlshift]---------+-- RUNH/RUNHB ---+      v
 RST_N -+-->| (kit std |-- EN -----[lf_lvlshift]-- ENH/ENHB --> lf_bias   |   lf_core
 PWM ---+-->|  cells)  |-- READY                                  | VBP   |   VIN -> R_aa -> TG -> NA (C_aa)
        |   +----------+                                          v       v          3 SC sections
        +--------------------[lf_lvlshift]-- VINH --> lf_pwmdrv -- VIN -->         N1 N2 N3
                                                                 lf_ota (unity gain) <-- N3
                                                                   |
                                                                 VOUT (10 pF)
```

| block | job |
|---|---|
| lf_seq | sleep/wake sequencer (kit standard cells, 1.2 V): EN, RUN, READY; counts the PWM frame so the ladder stops and restarts at the same clock of the frame |
| lf_lvlshift | 1.2 V to VDD level shifter, no static current (CLK, RUN, EN, PWM) |
| lf_clkgen | two non-overlapping phases (gap 23 ns or more), both held off while RUN is low |
| lf_pwmdrv | matched PWM driver into R_aa (pull-up and pull-down within 5 %, about 1.4 kohm), three-state while RUN is low |
| lf_core | anti-alias RC, isolation gate, three switched-capacitor sections (411 units of 0.5 pF, common-centroid) |
| lf_bias | beta-multiplier bias with start-up, off while EN is low |
| lf_ota | unity-gain output buffer into 10 pF, output floating while EN is low |

Each block is drawn by its own script (layout/) with the matching its job needs: lf_core's unit
array in a ring of dummies, columns mirrored; lf_ota's input pair common-centroid (ABBA) in its own
well and its mirror interdigitated, both between dummies; lf_bias's nine NMOS units in a 3 x 3
with the reference at the centre; lf_clkgen's two phases mirrored with equal straps; lf_pwmdrv's
legs mirrored about their resistors; one lf_lvlshift for every instance.  The drawn blocks take
about 0.321 mm^2 (the core 0.304 mm^2), before the sequencer and the wiring between them (doc/blocks.md).

## Pins

`.subckt leifilt VDD VSS VDDL CLK PWM SLEEP RST_N VOUT READY`

| pin | domain | direction | function | load / drive |
|---|---|---|---|---|
| VDD | supply | - | 3.0-3.6 V analog supply; stays up in sleep | 17 uA active (with VDDL, tt) |
| VSS | ground | - | ground of both domains | |
| VDDL | supply | - | 1.2 V logic supply (sequencer, level-shifter inputs); stays up in sleep | |
| CLK | VDDL | in | 256 kHz, 50 % clock; rising edges define the ladder's clock periods; may stop once READY is low | gates of the sequencer and the CLK shifter (the benches drive it through 1 kohm with 100 fF of wire) |
| PWM | VDDL | in | phase detector output: high for duty x 125 us from each frame start (the rising edge); runs unchanged until READY falls and runs its frames again by READY after a wake | sequencer synchroniser and the PWM shifter |
| SLEEP | VDDL | in | high: enter low-power idle (stop at the second CLK rising edge); low: wake (EN rises at once) | sequencer |
| RST_N | VDDL | in | active-low reset; acts as a wake with stop phase 0 | sequencer |
| VOUT | VDD | out | filtered output, duty x VDD, to the VCO control input; floating (held by its load) while asleep | 10 pF load; buffer phase margin above 73 deg into it |
| READY | VDDL | out | output valid: low from one clock after the stop, high 2 CLK rising edges after SLEEP falls | a standard-cell output |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| CLK frequency (duty 50 %) | | 256 | | kHz |
| PWM frame rate (32 CLK periods) | | 8 | | kHz |
| PWM duty | 12.5 | | 50 | % |
| VOUT load | | 10 | | pF |

PWM's edges keep a fixed position within the CLK period (the PHY derives both from one
reference), also across a sleep; see Known limitations.  Corners of the characteristics below: tt
(3.3 V, 27 C), ss_cold (3.0 V, -40 C, slow passives), ff_hot (3.6 V, 85 C, fast passives); rows
marked temp=85 run each corner's process and supply at 85 C.

## Electrical characteristics

Min, typ and max are taken over the run's corners and its fixed-seed mismatch samples (8 a corner
where a row has them); typ is the nominal run at tt.  The source column says what was simulated.
"not in this run" marks a row the run did not produce.

<!-- datasheet:begin -->
(GENERATED by leifilt/docs/datasheet.py from signoff's values.csv; do not edit.)

Run: .ci/run on a clean clone of b092177 (tt, extracted)

| row | parameter | min | typ | max | limit | unit | source | over |
|---|---|---|---|---|---|---|---|---|
| corner | ladder -3 dB corner, 100 Hz +-5% (model, from block simulations at the same corner and sample) | 99.34 | 100 (mean of 8 at tt) | 100.8 | 95 to 105 | Hz | model, from extracted lf_core, lf_clkgen, lf_lvlshift, lf_pwmdrv | 24 mismatch samples |
| corner_stretch | ladder -3 dB corner, 100 Hz +-2% (model) | 99.39 | 100 | 100.8 | 98 to 102 | Hz | model, from extracted lf_core, lf_clkgen, lf_lvlshift, lf_pwmdrv | 3 corners (tt, ss_cold, ff_hot) |
| tau1 | first-section time constant in clock periods against its design value (extracted core) | -1.726 | -0.3768 | 1.127 | -3 to 3 | % | extracted lf_core, lf_clkgen, lf_lvlshift | 3 corners (tt, ss_cold, ff_hot) |
| tau1_agree | first-section time constant: model against transistors (model and extracted core) | 0.364 | 0.5905 | 0.7203 | -2 to 2 | % | model, from extracted lf_core, lf_clkgen, lf_lvlshift, lf_pwmdrv | 3 corners (tt, ss_cold, ff_hot) |
| dc_err_12p5 | output against duty x VDD at 12.5% duty, states preset, before any trim (extracted core) | -2.379 | -0.4035 (mean of 8 at tt) | 1.569 | -15 to 15 | mV | extracted (all six leaves) | 24 mismatch samples |
| dc_err_25 | output against duty x VDD at 25% duty, states preset, before any trim (extracted core) | -3.106 | 0.3354 (mean of 8 at tt) | 2.587 | -15 to 15 | mV | extracted (all six leaves) | 24 mismatch samples |
| dc_err_50 | output against duty x VDD at 50% duty, states preset, before any trim (extracted core) | -5.856 | -0.1105 (mean of 8 at tt) | 3.637 | -15 to 15 | mV | extracted (all six leaves) | 24 mismatch samples |
| dc_err_12p5_stretch | DC error within +-5 mV at 12.5% duty (extracted core) | -0.5353 | -0.1789 | -0.1789 | -5 to 5 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot) |
| dc_err_25_stretch | DC error within +-5 mV at 25% duty (extracted core) | -1.038 | -0.1407 | -0.1407 | -5 to 5 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot) |
| dc_err_50_stretch | DC error within +-5 mV at 50% duty (extracted core) | -2.22 | -0.1435 | -0.1435 | -5 to 5 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot) |
| ripple | output ripple peak-to-peak at 50% duty, states preset to their mean (extracted core) | 0.4997 | 0.5914 | 0.775 | 0 to 2 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot) |
| hold_step | output after 2 ms asleep at 85 C against its value before sleep (transistors) | 0.0056 | 0.0056 | 0.0862 | -5 to 5 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| wake_settle | time from wake until the output stays within 1 mV of its settled value, after 2 ms asleep at 85 C (transistors) | 0.666 | 0.7934 | 0.7949 | 0 to 10 | us | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| buffer_pm | unity-gain buffer phase margin into 10 pF, worst over the input range (transistors) | 73.33 | 74.87 | 75.58 | >= 55 | deg | extracted lf_bias, lf_ota | 3 corners (tt, ss_cold, ff_hot) |
| bias_startup | bias reaches 90% of its settled current from enable and from supply ramp, within the wake time (transistors) | 0.6599 | 0.7354 | 0.8378 | 0 to 10 | us | extracted lf_bias, lf_ota | 3 corners (tt, ss_cold, ff_hot) |
| idd | active supply current, VDD and VDDL together, at 50% duty (transistors) | 16.73 | 16.73 | 16.73 | 0 to 60 | uA | extracted (all six leaves); lf_seq as schematic | 1 corner (tt) |
| func_tt | whole circuit filters the PWM: output step 8 frames (1 ms) after the duty steps from 25% to 50%, over the ideal ladder's at the same frame (transistors) | 1.012 | 1.012 | 1.012 | 0.95 to 1.05 |  | extracted (all six leaves) | 1 corner (tt) |
| func | whole circuit filters the PWM at every corner: output step 8 frames (1 ms) after the duty step over the ideal ladder's at the same frame (transistors) | 0.9884 | 1.012 | 1.033 | 0.95 to 1.05 |  | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot) |
| seq_bench | self-checking bench of the sequencer around the filter model: failed checks | 0 | 0 | 0 | 0 to 0 |  | sequencer RTL around the model | 1 corner (tt) |
| seq_reset | reset test in Icarus: outputs unknown after reset | 0 | 0 | 0 | 0 to 0 |  | sequencer gate netlist | 1 corner (tt) |
| flow_route | sequencer through the kit's stock OpenROAD flow: routing and DRC violations | 0 | 0 | 0 | 0 to 0 |  | routed sequencer | 1 corner (tt) |
| flow_setup | worst setup slack of the routed sequencer at the slow and fast corners with a 5% derate | 3904 | 3904 | 3904 | >= 0 | ns | routed sequencer | 1 corner (tt) |
| flow_hold | worst hold slack of the routed sequencer at the slow and fast corners with a 5% derate | 0.1344 | 0.1344 | 0.1344 | >= 0 | ns | routed sequencer | 1 corner (tt) |
| flow_sleep_en | routed sequencer's asynchronous SLEEP -> EN path (EN rises on wake through one gate): slack against its 100 ns max-delay (a quarter of the wake budget's 0.4 us to spare before the earliest READY; flow/constraint.sdc), worst of the slow and fast corners with a 5% derate (design review LD1) | 99.4 | 99.4 | 99.4 | >= 0 | ns | routed sequencer | 1 corner (tt) |
| dc_err_offgrid | DC error at 40 % duty (12.8 clock periods high) with the PWM edges off the clock grid (0.37 T after a CK edge), states preset (design review DR2; schematic until the core is drawn) | -2.244 | -0.6337 | -0.6337 | -15 to 15 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot) |
| ready | wake: READY (output valid) up, from SLEEP falling, after 2 ms asleep at 85 C; the clocks restart later, at the frame's stop phase (the plan, Sleep and wake) | 6.839 | 6.839 | 6.839 | <= 10 | us | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| wake_phase | peak frame-mean deviation of VOUT after the restart against the orbit before the sleep, 16.7 frames asleep with PWM stopped high, at 85 C (design review R3, R10-R12) | 0.0113 | 0.0113 | 0.0885 | -2 to 2 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| na_hold | the anti-alias node NA at the restart against its value at the stop, PWM stopped high through the sleep, at 85 C (design review R4) | -0.3236 | 1.125 | 1.125 | -2 to 2 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| wake_glitch | wake after 2 ms asleep at 85 C: VOUT's largest excursion outside the band between its value when SLEEP falls and its value before the sleep (the ladder frozen, the buffer still on), from SLEEP falling to READY rising; 0 inside the band (the plan, Sleep and wake; design review DL8) | 0.3145 | 0.3145 | 0.4609 | <= 2 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| wake_area | wake after 2 ms asleep at 85 C: the integral of /VOUT - VOUT before the sleep/ dt from SLEEP falling to 10 us after it, what the VCO integrates (design review W1) | 2.118 | 2.118 | 3.055 | <= 4 | mV*us | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| ready_valid | wake after 2 ms asleep at 85 C: the largest /VOUT - VOUT before the sleep/ from one clock period after SLEEP falls (the earliest READY) to 10 us after it (design review W1) | 0.0023 | 0.0023 | 0.081 | <= 1 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| na_leak | the anti-alias node NA's leakage asleep, mean over 25 ms at 85 C, PWM stopped high (NA at 0.84 VDD) or low (NA at 0.02 VDD, 12.5 % duty), the larger: 7 pA is 2 mV on C_aa in 25 ms (the plan, Integration data; design review W4) | 0.4766 | 1.058 | 5.826 | -7 to 7 | pA | extracted lf_core, lf_pwmdrv | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| n_leak | the ladder's held nodes N1-N3 asleep in lf_core, mean over 25 ms at 85 C, PWM stopped high or low, the worst node and stop: 6 pA is the plan's node-3 budget for the 25 ms hold (the plan, Integration data; design review W4) | 0.1394 | 0.2222 | 1.151 | -6 to 6 | pA | extracted lf_core, lf_pwmdrv | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| hold_long | output after 25 ms asleep at 85 C with CLK and PWM stopped low (12.5 % duty, the quiet of low-power idle) against its value before the sleep, read as hold_step, on the copy whose VSS sits at the ladder's level (the plan, Integration data; design review W5) | 0.0425 | 0.0734 | 0.4227 | -5 to 5 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| wake_phase_long | peak frame-mean deviation of VOUT after the restart that follows 25 ms asleep at 85 C, PWM stopped low at 12.5 % duty: the held state's error at the restart projected through the ladder's frame map (design review W4) | 0.1531 | 0.2341 | 1.025 | -2 to 2 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| na_hold_long | the anti-alias node NA at the restart against its value at the stop, 25 ms asleep at 85 C with PWM stopped low at 12.5 % duty (NA at 0.025 VDD, where the isolation gate leaks most), on the copy whose VSS sits at NA's level (design review W4) | 0.1155 | 0.2559 | 1.688 | -2 to 2 | mV | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| bias_itail | settled OTA supply current (its tail and output stage) after the enable start-up over the expected running current (a copy started by a bench pulse), so a bias that never starts fails (design review R1) | 1 | 1 | 1 | >= 0.7 |  | extracted lf_bias, lf_ota | 3 corners (tt, ss_cold, ff_hot) |
| injection | residual charge that one transmission-gate opening leaves on its switched node, at the 12.5 % duty level, worst of the two phases (design review DR1) | -0.05453 | -0.05453 | -0.05261 | -0.25 to 0.25 | fC | extracted lf_clkgen, lf_lvlshift; lf_tgate as schematic | 3 corners (tt, ss_cold, ff_hot) |
| nonoverlap | non-overlap gap of the two phases at both switch polarities, with RUN toggling at CLK rising edges (the plan, lf_clkgen) | 29.12 | 30.53 | 30.7 | >= 10 | ns | extracted lf_clkgen, lf_lvlshift; lf_tgate as schematic | 3 corners (tt, ss_cold, ff_hot) |
| sleep_en_off | the bias and buffer enable stays off while CLK is stopped after READY fell, 2 ms asleep at 85 C: the larger of ENH and VDD - ENHB at lf_bias's pins, after the EN shifter (second review, case 3; design review LD2) | 0 | 0 | 0 | <= 0.1 | V | extracted (all six leaves) | 3 corners (tt, ss_cold, ff_hot), at temp=85 |
| drv_match | PWM driver: pull-up against pull-down resistance, (Rup - Rdn) over their mean (the plan, PWM driver; design review R5) | -4.142 | -0.438 | 4.722 | -10 to 10 | % | extracted lf_pwmdrv | 3 corners (tt, ss_cold, ff_hot) |
| drv_r | PWM driver: the larger of the pull-up and pull-down resistances, at most 1 % of R_aa (the plan, PWM driver) | 1343 | 1432 | 1582 | 0 to 3900 | ohm | extracted lf_pwmdrv | 3 corners (tt, ss_cold, ff_hot) |
| drv_err | PWM driver's own DC error at NA against an ideal source, largest magnitude of 12.5, 25 and 50 % duty; 1 mV is what drv_match and drv_r allow at 50 % duty and 3.6 V (0.25 x 3.6 V x 390 ohm / 390 kohm = 0.9 mV) | 0.01825 | 0.01825 | 0.1094 | 0 to 1 | mV | extracted lf_pwmdrv | 3 corners (tt, ss_cold, ff_hot) |
| buffer_floor | buffer unity-gain offset at 12.5 % of VDD against its value at the working range's centre (31.25 %) (design review R6) | -0.001844 | 0.000623 | 0.002186 | -0.5 to 0.5 | mV | extracted lf_bias, lf_ota | 3 corners (tt, ss_cold, ff_hot) |
| bias_start | bias reaches 90 % of its expected running current from ENH rising and from a VDD ramp, the worse of the two; no figure when it never gets there (the drawn bias alone, extracted) |  |  |  | 0 to 10 | us | extracted lf_bias | not in this run |
| bias_lu_b | farthest N+ point outside the n-well from a substrate tie, the drawn block on its own (LU.b) |  |  |  | <= 20 | um | extracted lf_bias | not in this run |
| bias_wide_space | places closer than the wide-line spacing rules (Metal1 0.22, Metal2-5 0.24 and 0.6, TopMetal2 5 um), the drawn block on its own |  |  |  | <= 0 |  | extracted lf_bias | not in this run |
| clkgen_nonoverlap | nonoverlap at both switch polarities with every phase present and RUN toggling: smallest gap from one phase's net off to the other's on, over every pair of P1/P1B against P2/P2B and every pulse; valid only with 6 whole pulses on each net, no runt, no pulse while RUN is low; the drawn clkgen alone, extracted, each phase loaded by 3 lf_tgate and 100 fF |  |  |  | >= 10 | ns | extracted lf_clkgen; lf_tgate as schematic | not in this run |
| clkgen_lu_b | farthest N+ point outside the n-well from a substrate tie, the drawn lf_clkgen on its own (LU.b) |  |  |  | <= 20 | um | extracted lf_clkgen | not in this run |
| clkgen_wide_space | places closer than the wide-line spacing rules (Metal1 0.22, Metal2-5 0.24 and 0.6, TopMetal2 5 um), the drawn lf_clkgen on its own |  |  |  | <= 0 |  | extracted lf_clkgen | not in this run |
| core_tau1 | first-section time constant in clock periods against its design value, the drawn core alone with its phases from the bench (extracted core) | -1.935 | -0.649 | 0.7614 | -3 to 3 | % | extracted lf_core | 3 corners (tt, ss_cold, ff_hot) |
| cs_unshared | switched node's capacitance besides its unit (wires, vias, pads; extracted), worst of S1..S3 (design review DR3) | 11.58 | 11.58 | 11.58 | <= 5 | fF | extracted lf_core | 3 corners (tt, ss_cold, ff_hot) |
| cs_n3_coupling | switched node's coupling to N3 (extracted), worst of S1..S3 (design review DR3) | 0.0479 | 0.0479 | 0.0479 | <= 1 | fF | extracted lf_core | 3 corners (tt, ss_cold, ff_hot) |
| cs_eff_err_pct | switched node's total (trimmed unit and its wiring) over an array unit with its share of the array's wiring, minus 1, worst of sections 1..3 (extracted, typical cap_cmim; design review DR3) | -0.1719 | -0.1719 | -0.1719 | -1 to 1 | % | extracted lf_core | 3 corners (tt, ss_cold, ff_hot) |
| n3_na_coupling | N3's coupling to NA (extracted): NA swings about 2 V at the PWM rate, so 10 fF over N3's 38 pF is about 0.5 mV of ripple on N3 | 2.252 | 2.252 | 2.252 | <= 10 | fF | extracted lf_core | 3 corners (tt, ss_cold, ff_hot) |
| n3_n1_coupling | N3's coupling to N1 (extracted): the array's columns and the straps keep N1 off N3 | 1.182 | 1.182 | 1.182 | <= 10 | fF | extracted lf_core | 3 corners (tt, ss_cold, ff_hot) |
| kit_lu_b | farthest N+ point outside the n-well from a substrate tie, the drawn core on its own (LU.b) | 2 | 2 | 2 | <= 20 | um | extracted lf_core | 3 corners (tt, ss_cold, ff_hot) |
| kit_wide_space | places closer than the wide-line spacing rules (Metal1 0.22, Metal2-5 0.24 and 0.6, TopMetal2 5 um), the drawn core on its own | 0 | 0 | 0 | <= 0 |  | extracted lf_core | 3 corners (tt, ss_cold, ff_hot) |
| lvlshift_delay | shift delay, IN's 50 % crossing to OUT's and OUTB's, worst of both edges, with VDDL at 1.08 V at each corner's VDD; the drawn shifter alone, extracted, loaded as the RUN instance (20 fF of route and the gates of RUNH and RUNHB) |  |  |  | <= 5 | ns | extracted lf_lvlshift | not in this run |
| lvlshift_skew | rise against fall delay of OUT and of OUTB, the worse, with VDDL at 1.08 V at each corner's VDD; the drawn shifter alone, extracted, loaded as the RUN instance |  |  |  | <= 2 | ns | extracted lf_lvlshift | not in this run |
| lvlshift_lu_b | farthest N+ point outside the n-well from a substrate tie, the drawn lf_lvlshift on its own (LU.b) |  |  |  | <= 20 | um | extracted lf_lvlshift | not in this run |
| lvlshift_wide_space | places closer than the wide-line spacing rules (Metal1 0.22, Metal2-5 0.24 and 0.6, TopMetal2 5 um), the drawn lf_lvlshift on its own |  |  |  | <= 0 |  | extracted lf_lvlshift | not in this run |
| ota_pm | unity-gain buffer phase margin into 10 pF, worst over inputs at 12.5 % and 50 % of VDD, the drawn buffer alone with its bias from a bench source (extracted) |  |  |  | >= 55 | deg | extracted lf_ota | not in this run |
| ota_lu_b | farthest N+ point outside the n-well from a substrate tie, the drawn block on its own (LU.b) |  |  |  | <= 20 | um | extracted lf_ota | not in this run |
| ota_wide_space | places closer than the wide-line spacing rules (Metal1 0.22, Metal2-5 0.24 and 0.6, TopMetal2 5 um), the drawn block on its own |  |  |  | <= 0 |  | extracted lf_ota | not in this run |
| pwmdrv_match | drawn PWM driver alone (extracted): pull-up against pull-down resistance, (Rup - Rdn) over their mean, 10 uA through OUT near VDD and near 0 as when driving R_aa (the plan, Drawn blocks) |  |  |  | -10 to 10 | % | extracted lf_pwmdrv | not in this run |
| pwmdrv_r | drawn PWM driver alone (extracted): the larger of the pull-up and pull-down resistances, at most 1 % of R_aa as drv_r; a driver with both legs open leaves pwmdrv_match near 0, and fails here |  |  |  | 0 to 3900 | ohm | extracted lf_pwmdrv | not in this run |
| pwmdrv_lu_b | farthest N+ point outside the n-well from a substrate tie, the drawn driver on its own (LU.b) |  |  |  | <= 20 | um | extracted lf_pwmdrv | not in this run |

<!-- datasheet:end -->

## Typical performance curves

![frequency response](freq_response.png)

*Frequency response at tt.*  Lines: the model (ladder's exact charge equations, design values);
G(f) is the response of the output's frame means to a duty that moves as a sine frame by frame
(31.25 % +- 15 %), the stimulus the PLL gives; H(z) is the clock-rate transfer function with the
input held over each clock.  Points: the extracted core with its clock generator, level shifters
and PWM driver under that stimulus, states preset to the model's periodic orbit, the sine fitted to
node 3's frame means over whole modulation periods (`make curves`, tt); crosses: the model for the
same stimulus and window.

| modulation | transistors (extracted core, tt) | model, same stimulus | model G(f), small signal |
|---|---|---|---|
| 250 Hz (32 frames) | -8.93 dB, -94.3 deg | -9.00 dB, -94.8 deg | -9.01 dB, -94.6 deg |
| 500 Hz (16 frames) | -15.76 dB, -128.4 deg | -15.84 dB, -129.2 deg | -15.89 dB, -129.0 deg |
| 1 kHz (8 frames) | -25.55 dB, -168.7 deg | -25.62 dB, -170.2 deg | -25.63 dB, -170.2 deg |
| 2 kHz (8 frames) | -39.86 dB, -210.0 deg | -39.88 dB, -212.6 deg | -39.80 dB, -212.4 deg |

![step response](step_response.png)

*Step response at tt* (the run named in the figure's title, the same as the table's): the whole analog part (extracted core), duty 25 % to 50 % at the second frame,
states preset to the 25 % orbit, against the model's node 3 for the same PWM.  The row func
(output step after 8 frames over the model's) is 1.013 at tt, 0.990-1.035 over the corners.

![DC error](dc_error.png)

*DC error against duty x VDD* at each corner (the table's run): nominal runs and 8 mismatch samples a corner
(extracted core, states preset, before any trim), with the off-grid case (40 %, edges 0.37 T after a
clock edge).

![wake](wake.png)

*Wake* after 2.1 ms asleep at tt, 85 C, 50 % duty (the table's run; sleep bench: the analog part with every
drawn block extracted and the sequencer's gate netlist).  SLEEP falls at 0; EN rises with it; VOUT is back within
1 mV of its value at the stop 0.79 us later (the output stage takes over from its dummies about 0.4
us after EN); READY rises at 6.8 us; RUN rises at the clock of the frame where the ladder stopped,
171 us after the wake here.

![lf_core layout](lf_core_layout.png)

*The drawn core lf_core*: the unit array (C_aa, C1-C3, the three switched units, dummy ring), the
switch row and R_aa; clean in the kit's DRC, matched in LVS.  The other drawn blocks: doc/blocks.md
and the README.

## Sleep and wake

| step | when | what |
|---|---|---|
| SLEEP rises | any time | |
| RUN falls | 2nd CLK rising edge after SLEEP rises | the switches and the isolation gate open and the PWM driver turns three-state: the ladder, NA included, holds its state; the frame's clock count is kept as the stop phase |
| EN, READY fall | one clock later | bias and buffer off; VOUT floats on its load |
| CLK, PWM | after READY is low | may stop (CLK) or stop high or low or keep running (PWM); until then both run unchanged (below).  After the wake PWM must run its frames again by READY (low outside its pulses), so that a frame start comes within 40 clocks of READY. |
| SLEEP falls | wake | EN rises at once: the bias and the buffer's first stage start, the output stage's current runs through dummies; about 0.4 us later (a timer on a bias unit in lf_ota) the output stage takes over and brings VOUT back to its value before the sleep; VOUT within 1 mV of the held value in 0.67-0.79 us (row wake_settle) |
| READY rises | 2nd CLK rising edge after SLEEP falls (3.9-7.8 us) | output valid: 6.84 us in the run below (row ready) |
| RUN rises | at the stop phase of the first full frame after READY (at most two frames) | the ladder resumes at the clock of the frame where it stopped; with no PWM rising edge within 40 clocks of READY (a PWM held high past the first frame start after the wake gives none), RUN rises then, at another clock of the frame: the restart slips, and the output's frame means move as with a CLK slip (Known limitations) |

In the run of the table (after 2.1 ms asleep at 85 C, PWM stopped high through the sleep, 50 %
duty): VOUT after the wake differs from its value at the stop by 0.006-0.086 mV (row hold_step),
the node NA by -0.32 to 1.13 mV (na_hold; most of it is ngspice's round-off on the kit's MIM model,
doc/notes_sleep_long.md), and the output's frame means after the restart from the orbit before the
sleep by at most 0.089 mV (wake_phase).  The wake itself (rows wake_glitch, wake_area,
ready_valid; tt / ss_cold / ff_hot): VOUT steps -9.1 / -9.0 / -9.5 mV at sleep entry and drifts
about -0.5 to -1.2 mV/ms while the buffer is off (85 C; the buffer wake bench, doc/notes_wake.md);
at the wake it returns without leaving the band between its value at the wake and its value
before the sleep by more than 0.31 / 0.40 / 0.46 mV, 2.12 / 3.06 / 2.36 mV us of |VOUT - VOUT
before the sleep| in the first 10 us, and within 0.002 / 0.07 / 0.08 mV of its value before the
sleep from the earliest READY on.  Supply current asleep of the analog part (VDD and VDDL, 85 C,
the sequencer run as logic): 3.6 nA at tt, 0.46 nA at ss, 23.8 nA at ff, 3.6 V.  The sequencer's
standard cells stay powered from VDDL in sleep; their leakage is not in these figures and
dominates the sleep current.

**After 25 ms asleep** (bench sleep_long: 85 C, CLK stopped, PWM stopped low at 12.5 % duty, each
held node judged on a copy of the analog part whose ngspice ground sits at its level; tt / ss_cold
/ ff_hot): VOUT returns within 0.07 / 0.04 / 0.42 mV of its value before the sleep (hold_long), NA
within 0.26 / 0.12 / 1.69 mV (na_hold_long: NA's leakage, 5.8 pA at ff_hot, is the isolation
gate's), the frame means after the restart within 0.23 / 0.15 / 1.03 mV (wake_phase_long).  Held
nodes' drift per ms: NA 0.010 / 0.005 / 0.067 mV, N3 0.003 / 0.0015 / 0.016 mV; the output would
keep 5 mV for 1.8 / 3.4 / 0.31 s asleep (from N3's drift).  VOUT with the buffer off drifts -0.23 /
-0.10 / -0.47 mV/ms, and the wake after 25 ms overshoots by 2.4 / 0.5 / 13.4 mV (Known limitations).

## Output noise

An estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so
the clocked ladder's noise is computed and the buffer's comes from a small-signal .noise run.

- **Buffer and bias** (`signoff sim curves/curves.toml noise --corner C`, schematic): lf_bias and
  lf_ota as the unity-gain follower of lf_chan, its input held at 31.25 % of VDD by a noiseless
  source, 10 pF on VOUT, the .noise analysis at that operating point from 1 Hz to 100 MHz.  Output
  noise density at 1 Hz 7.7 uV/rtHz, at 1 kHz 185 nV/rtHz (tt; flicker noise dominates below a few
  kHz).
- **Ladder**: a passive network of capacitors, switches and one resistor at one temperature, fed by
  a noiseless driver: each switch opening leaves the equilibrium charge distribution, so node 3 holds
  kT/C3 of variance (C3 = 38 pF), spread over the ladder's band.  The driver's and the PWM source's
  own noise are not counted.
- **Total**: the two added in power.  The ladder's part is its whole variance, so the in-band totals
  are upper bounds for it.

| rms output noise (uV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| buffer, 1 Hz - 100 Hz | 14.7 | 12.7 | 16.4 |
| buffer, 1 Hz - 4 kHz | 18.7 | 16.1 | 20.7 |
| buffer, 1 Hz - 100 MHz | 98.0 | 85.8 | 108.9 |
| ladder kT/C3 (all frequencies) | 10.4 | 9.2 | 11.4 |
| total, 1 Hz - 100 Hz | 18.0 | 15.7 | 19.9 |
| total, 1 Hz - 4 kHz | 21.4 | 18.6 | 23.6 |

The kit's noise was checked in the same runs: every noise source (per device and mechanism,
drain thermal, flicker, induced gate, junction, resistor body) is zero or positive at every
frequency, both poly resistors make thermal noise, the fully-on switches (the buffer's source and
Miller switches) read positive channel thermal noise (7.4 and 19.8 uV of the 109 uV total at
ff_hot), and the sources add up in power to ngspice's total within 1 %.  The device-level total that ngspice prints for the kit's compiled MOS and
resistor models does not equal the sum of their sources (it reads up to 33 times the whole
circuit's total), so the estimate integrates the output spectrum and never uses those lines.

## Known limitations

- **CLK shifted against PWM at wake** (design review R13).  The sequencer counts CLK edges, so it
  cannot recover a phase that CLK lost against PWM during sleep: the restart then slips by that
  shift, about 2.9 mV (50 %) and 5.1 mV (12.5 %) of frame-mean deviation per clock period of slip
  (model).  Measured once (`make sleep-r13`: tt, 27 C, extracted core, CLK resumed 0.9 T late):
  the restart came 0.1 T early against PWM's edges and the output's frame means deviated by
  0.43 mV (0.018 mV on time).  The interface contract keeps PWM's edges fixed against CLK.
- **PWM must run until READY falls.**  The ladder stops at the second CLK rising edge after SLEEP
  rises, so a PWM that stops at SLEEP at the level it would not have had feeds it a wrong input
  for up to two clock periods: the output's frame mean after the restart then moves by up to
  11.86 mV at 3.3 V and 12.94 mV at 3.6 V (model: `python3 -m leifilt.design.ladder`, worst over the clock
  of the frame, the stuck level and 12.5, 25 and 50 % duty).  Keep PWM (like CLK) running
  unchanged until READY is low; a PWM that stops in its high half and stays high until then is
  the sleep bench's case (row wake_phase).
- **Switched-node wiring** (design review DR3): each switched node carries 11.6 fF of its own
  wiring against a 5 fF budget (row cs_unshared, extracted); its effect on the ratio is trimmed
  out in the drawn unit (cs_eff_err_pct -0.17 %) and the time-constant rows are met with it.
- **The wake after a long sleep at ff_hot.**  After 25 ms asleep at 85 C, fast MOS, 3.6 V (12.5 %
  duty), VOUT overshoots its value before the sleep by 13.4 mV at the wake and is back within 1 mV
  about 1 us later (13.0 mV us over 10 us; tt 2.4 mV, ss_cold 0.5 mV; bench sleep_long): the
  buffer's X node, isolated in sleep, leaks from 0.57 to 0.12 V and takes its share of the Miller
  plate's charge at the wake.  After 2 ms the excursion is 0.31-0.46 mV (rows wake_glitch,
  wake_area).  Listed in signoff/pending.
- Noise is an estimate (above); the PWM driver's and the source's noise are not included.

## How the figures are made

- Electrical characteristics: `python3 -m leifilt.docs.datasheet RUN VALUES.csv ...` from the spec/values.csv
  that `signoff run` leaves for signoff/leifilt.toml and signoff/lf_core.toml (`make datasheet
  RUN=...`); the README's and the design review's results tables come from the same files.
- Curves: `make curves` (once, outside CI: the frequency-response decks on the extracted core at tt,
  38 CPU minutes, two runs at a time, and the noise runs at the three corners) and `make
  datasheet` (step, DC error and wake curves from the records and values of the named run).
