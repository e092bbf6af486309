# leifilt blocks

The blocks' ports, jobs and main figures (the block files carry only the reasons for their sizes);
ip/ holds one block a file.  Each figure names its run and whether it comes from the schematic or
the extraction.  Every analog leaf is drawn by its own KLayout script under layout/ (the kit's
PCells, placement and straight straps) and judged alone on its extraction by its own
configuration in signoff/; every whole-circuit bench of signoff/leifilt.toml simulates the six
drawn leaves from their extractions (capacitance only).

## Drawn leaves

The row figures at tt / ss_cold / ff_hot come from `signoff run signoff/<block>.toml` in the CI run
that README names (extracted; areas from the same runs).  Fingers are drawn only where a matching
needs them: each drawn finger and dummy is a device of its own in every whole-circuit simulation,
whose CPU follows the device count (doc/failures.md).

| block | ports | job | drawn (layout script, matching, area) | its row on the block alone, extracted |
|---|---|---|---|---|
| lf_bias | VDD VSS ENH ENHB VBP | beta multiplier (XMN1 against 8 units XMN2 over a rppd resistor), start-up latch and injector; off with every gate at its off rail while ENH = 0.  VBP is the gate of the unit PMOS (w 4 um, l 2 um), which carries IB; each device of lf_ota on VBP is a copy of it.  IB 1.0 / 1.36 / 1.8 uA at ss_cold / tt / ff_hot (schematic, first cut). | layout/lf_bias.py: XMN1 at the centre of a 3 x 3 with XMN2's eight units around it; XMP3, XMP4, XMTP in one row between dummies; XR1 as six straight rppd strips (the schematic restated to match) between dummy strips; 4150 um^2 | bias_start (locked, 0 to 10 us): 0.682 / 0.767 / 0.619 us (the supply ramp the slower case) |
| lf_ota | VDD VSS ENH ENHB VBP INP INN OUT | two-stage Miller OTA, PMOS pair in its own n-well, NMOS mirror load, NMOS common source, Cc with nulling resistor; the unity-gain buffer into 10 pF.  In sleep OUT floats on its load and Cc keeps its charge; X is not clamped.  The wake is in two steps (doc/notes_wake.md): at ENH the bias and the first stage start (the stage balanced on its own mirror, X1 tied to D1) and the output current runs through XM7D and XM6D, dummies of XM7's and XM6's size; at ENO, from a timer on a bias unit (0.34 pF to an inverter's threshold, about 0.4 us at tt), X1 joins X and the current moves to XM7 and XM6; XM7 has a source switch (ENO) and a 1/1 um drain switch (closed from ENH). | layout/lf_ota.py: input pair ABBA with end dummies in its own n-well tied to CS; the NMOS mirror ABBA with dummies; XMT, XM7, XM7D and the timer's XMTI as 4/2 um units of lf_bias's PMOS between dummies; XM6 and XM6D three 13.3 um fingers each; the switches, the timer's reset and four inverters in the two rows; Rz one straight rppd, Cc one MIM, the timer's XCT one MIM left of the rows; 56 devices (dummies included), 3 MIM; 10457 um^2 | ota_pm (locked, >= 55 deg), VBP from a bench diode at 1.36 uA: 74.90 / 77.82 / 71.56 deg (`signoff run signoff/lf_ota.toml`; 77.51 / 80.93 / 73.96 before the wake's mend) |
| lf_lvlshift | VDDL VDD VSS IN OUT OUTB | 1.2 V to VDD: two lv inverters, hv cross-coupled core, hv output inverters; no static current.  Four instances: CLK, RUN, EN (lf_clocks) and PWM (lf_chan). | layout/lf_lvlshift.py: the lv input side in its own row and n-well on VDDL, the hv core and output inverters beside it under TGO; one cell for every instance; 291 um^2 | lvlshift_delay (<= 5 ns) and lvlshift_skew (<= 2 ns) with VDDL 1.08 V, loaded as the RUN instance: 2.667 / 2.912 / 2.410 ns and 0.344 / 0.399 / 0.289 ns (schematic at tt: 1.820 and 0.129 ns) |
| lf_clkgen | VDD VSS CK RUNH P1 P1B P2 P2B | two non-overlapping phases from NOR latches with asymmetric delays; phi1 while CK is high, phi2 while low; RUNH low holds both off; a RUN edge at a CK rising edge gives a whole phi1 first and a whole phi2 last. | layout/lf_clkgen.py: phase 2 the mirror image of phase 1 about the CK inverter and RUN chain in the middle, the delay capacitors at the outer ends; mirrored phase tracks (extracted P1 17.36 / P2 17.77 fF, P1B 8.94 / P2B 8.99 fF); 1793 um^2 | clkgen_nonoverlap (>= 10 ns) at both polarities, every phase present, RUN toggling: 30.53 / 30.70 / 29.12 ns (schematic at tt: 24.99 ns: the wiring adds about 13 fF to each delay node's 96 fF) |
| lf_pwmdrv | VDD VSS IN RUNH RUNHB OUT | the PWM driver into R_aa: NAND/NOR gate logic, each leg a wide MOS pair and a 1.2 kohm rppd (about 85 % of the leg, so the MOS skew moves Rup against Rdn by a few %); three-state while RUNH is low | layout/lf_pwmdrv.py: one row, the legs mirrored about the two leg resistors XRP and XRN, which sit side by side between dummy strips; XMP1 and XMP2 as two 23.5 um fingers each; tie strips over the row and under its track channel; 18 devices; 2396 um^2 | pwmdrv_match (-10 to 10 %): -0.44 / +4.72 / -4.14 %; pwmdrv_r (<= 3900 ohm, added after the CI run: `signoff run signoff/lf_pwmdrv.toml` on 6c62b7b): 1432 / 1582 / 1343 ohm |
| lf_core | VDD VSS VIN RUNH RUNHB P1 P1B P2 P2B N1 N2 N3 | anti-alias R_aa (390 kohm rppd) through lf_tgiso into C_aa (180 Cu) at NA, three switched-capacitor sections (Cs 1 Cu drawn at 18.17 um to absorb its wiring, C_k 76 Cu, Cu 0.5 pF); netlist generated by leifilt/gen/core.py from leifilt/constants.py | layout/lf_core.py: one grid of 22 x 21 units in a ring of dummies, columns ordered by loudness, mirrored; the switch row under the array; R_aa as ten straight strips; 304150 um^2 | core_tau1 and the DR3 rows (signoff/lf_core.toml); corner 99.59 Hz (model, `python3 -m leifilt.design.ladder`) |

Every leaf also has an LU.b row (farthest N+ point from a substrate tie: 5.2, 11.2, 2.6, 2.1,
14.0 um for lf_bias, lf_ota, lf_lvlshift, lf_clkgen, lf_pwmdrv; limit 20 um) and a wide-line
spacing row (0 places), from leifilt/layout/rules.py on its drawing.  The drawn leaves come to
about 0.321 mm^2 with four shifters, 95 % of it the core; the sequencer's routed block (140 um
die) and the macro's straps come with the hard macro.

## Other blocks

| block | ports | job | figures |
|---|---|---|---|
| lf_tgate | A B G GB VDD VSS | transmission gate, minimum hv NMOS and PMOS, half-width charge-cancelling dummies on the switched side B; drawn inside lf_core | row injection (bench inject, the drawn clkgen and shifters extracted, lf_tgate as schematic): -0.055 / -0.053 / -0.053 fC an opening at 12.5 % (`signoff sim signoff/leifilt.toml inject --corner C`); Ron 10.5 kohm at tt |
| lf_tgiso | A B G GB VDD VSS | the isolation gate between R_aa and NA: NMOS 1.2/0.6 um, PMOS 1.2/0.4 um, no dummies; open while RUN is low, so NA holds; drawn inside lf_core | NA's leakage asleep, 85 C, worst stop: 1.06 / 0.48 / 5.83 pA at tt / ss / ff (rows na_leak, leak bench, extracted; was 1.95 / 0.81 / 11.33 with the 2.4 um PMOS); the 2.4 um PMOS's DC error at ss_cold, 50 %: about 0.2 mV (scratch, schematic core) |
| lf_seq | VDDL VSS CLK RST_N SLEEP PWM EN RUN READY | sleep/wake sequencer, kit standard cells (80 cells, 19 flops, 954 transistors), gate netlist generated by leifilt/gen/seq.py from rtl/lf_seq.sv | make seq-rtl, seq-gl (alone); rows seq_bench (around the model, bench seq), seq_reset (gate netlist), flow_route/setup/hold/sleep_en (kit's stock OpenROAD flow, 140 um die: `signoff sim signoff/leifilt.toml flow --corner tt`: 0 violations, register-to-register setup slack 3903.8 ns (slow corner) and hold slack 0.134 ns (fast corner), SLEEP -> EN 0.60 ns against its 100 ns max-delay, slack 99.4 ns (slow corner)) |
| lf_analog | VDD VSS VDDL CLK PWM EN RUN VOUT | lf_clocks (CLK, RUN, EN shifters, lf_clkgen), lf_bias, and lf_chan (PWM shifter and driver, lf_core, lf_ota); wiring only (the wiring between the leaves is drawn with the hard macro) | |
| leifilt | VDD VSS VDDL CLK PWM SLEEP RST_N VOUT READY | lf_seq and lf_analog; wiring only | |
