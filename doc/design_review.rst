leifilt design review: the project's table
==========================================

The plan was reviewed before any circuit (faults DR1-DR6), a second review of the plan gave
three more cases (second review, cases 1-3), the built first cut was reviewed (R1-R9) and the
revised plan once more (R10-R14); the model and the logic brought M1-M2 and L1-L3; the review of
the landed design brought LD1-LD9, the review of the plan beyond the specification G1-G5, the
review of the drawn leaves DL1-DL9 and the review of the plan for a quiet wake W1-W5.  Each
row: the failing case found in the plan, its severity, the fix taken, the test or run that covers
it, and its status now (done here, planned for the hard macro or the gear, or listed).  Figures
name their run and source (model: leifilt/design/ladder.py; schematic: the transistor benches with
estimated wire loads, as the first cut had them; extracted: the drawn leaves' extractions inside
the transistor-level circuit, all six since the leaves were drawn).  The
failing-case column quotes the reviews' own figures, not runs of the project.  The results of the
named run follow the table.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 24 18 12

   * - tag
     - failing case (in a line)
     - severity
     - fix taken
     - test or run that covers it
     - status now
   * - DR1 injection
     - at 12.5 % duty only the NMOS of a switch conducts; an uncancelled minimum NMOS leaves about
       0.87 fC an opening and moves V3 by 9 Q/Cu (-31 mV with Cu = 0.25 pF)
     - serious
     - complementary dummies on the switched side of every transmission gate (lf_tgate); Cu = 0.5 pF
     - inject bench (row injection, residual per opening); dcerr at 12.5/25/50 % at all corners
     - first cut (schematic, `signoff run`): residual -0.063 / -0.061 / -0.064 fC an opening (tt / ss_cold / ff_hot), dc_err_12p5 -1.67 / -2.31 / -1.19 mV; now on the extracted core: see the results
   * - DR2 off-grid duty
     - without an anti-alias filter a PWM edge inside a clock period counts as a whole period: up
       to 60 mV of error between grid duties
     - serious
     - anti-alias RC in lf_core ahead of the first switch (R_aa 390 kohm, C_aa 180 Cu, 9.0 T)
     - pytest tests/test_ladder.py -k dr2 (model: 1.43 mV worst at 3.3 V with the RC, 90 mV
       without); dcerr err_offgrid_mv (project row dc_err_offgrid)
     - first cut (schematic, `signoff run`): err_offgrid -3.01 / -4.73 / -2.28 mV; now see dc_err_offgrid in the results
   * - DR3 switched-unit wiring
     - a switched unit placed far from its switches carries 5-18 fF of unshared route: tau1 -2.4
       to -5.6 %
     - serious
     - each Cs unit beside its two switches (layout rule for the drawn core); the schematic carries
       an estimated 2 fF a switched node
     - tau1 and core_tau1 on the extracted core; the dr3 report of each Cs node (rows cs_unshared,
       cs_eff_err_pct) and of N3's coupling
     - drawn: 11.6 fF a switched node, over the 5 fF budget (pending, three attempts); its effect
       trimmed out of the Cs units (cs_eff_err_pct -0.16 %); tau1 met (see the results)
   * - DR4 ripple read as drift
     - a bench that starts late or still drifts reads 1.7-4.5 mV of ripple against a true 1.22 mV
     - serious
     - states preset to the model's periodic state at the first phi1, EN and RUN from bench
       sources in dcerr; ripple from the periodic part (the decaying part predicted by the frame
       map is removed)
     - pytest tests/test_measure.py -k dr4 (known ripple within 0.05 mV); dcerr ripple_mv
     - first cut (schematic): ripple 0.613 / 0.530 / 0.796 mV (model 0.599 mV at 3.3 V, `python3 -m leifilt.design.ladder`); on the extracted core see ripple in the results (N3's coupling to NA: R-series failure in doc/failures.md)of nominal (`signoff run`)
   * - DR5 wake release
     - a long wake count released the clocks and READY 16-23 us after wake, past 10 us
     - serious
     - RUN and READY at the second CLK rising edge after SLEEP falls (rtl/lf_seq.sv)
     - sleep bench: ready_us (project row ready) beside settle_us
     - READY at the second CLK edge after SLEEP falls (6.84 us at tt, 85 C); the clocks now restart later, at the frame's stop phase (R3): see ready in the results
   * - DR6 CPU
     - a gate-level sequencer toggling on every edge could cost 0.4-1.5 s a clock period in every
       whole-circuit bench
     - serious
     - sequencer netlist only in sleep and idd; func and dcerr drive EN and RUN from bench sources;
       CLK stopped while asleep in the sleep bench
     - seconds per period measured and listed in the README with every bench's length
     - measured: sequencer 3.30 s against 1.96 s of CPU a clock period (scratch: the idd deck at tt with and without lf_seq, schematic, beside `signoff run`); func 1.7 s a period (`signoff run`, tt); whole `signoff run` 59 min, over the 30-minute aim (pending ci_time); README lists each bench
   * - second review, case 1
     - R_aa (3.1 Mohm in the plan) in series with the first switched resistor lowered the corner to
       about 82 Hz and made it depend on an absolute RC
     - serious
     - R_aa cut to 390 kohm (1/20 of T/Cu), C_aa 180 Cu, C_k 76 Cu; the model counts R_aa in tau1
       and in the corner; the tau1 bench measures the corner's R_aa and Cu beside the core and fits
       on them (holding them at design read the corners' 20 % move of R_aa C_aa as a 5 % tau1
       error)
     - pytest tests/test_ladder.py (corner 99.59 Hz with R_aa; tau1 includes R_aa C1);
       tests/test_measure.py (fit with and without the corner's R_aa C); tau1 bench at the three
       corners (schematic, `signoff sim signoff/leifilt.toml tau1 --corner CORNER`): R_aa C x0.986 / x1.181 / x0.809, err_pct -0.43 / +0.67 / -1.42 %
       (tt / ss_cold / ff_hot)
     - fixed in the model and the tau1 bench; the model bench that feeds each corner's R_aa and
       C_aa to the corner row is not built (pending)
   * - second review, case 2
     - with PWM running through a sleep of 16.5 frames, V1 restarts at another phase of its ripple
       and VOUT moves by about 20 mV after wake
     - serious
     - the sequencer restarts the ladder at the clock of the frame where it stopped (R3, R10-R12)
     - a scratch copy of the sleep deck (tt, 85 C, PWM 50 % through sleep, schematic), observed
       1 ms after wake: VOUT's frame mean moved -15.8 mV after 16.5 frames asleep, -2.8 mV after
       16; the committed bench for it is not built
     - fixed: the sleep bench's row wake_phase (16.7 frames asleep, PWM stopped high)
   * - second review, case 3
     - a user who stops CLK with SLEEP (or when READY falls with RUN) leaves EN high: bias and
       buffer draw their current through the whole sleep
     - serious
     - READY falls with EN (one flop, en_q); the contract says CLK must run until READY is low
     - rtl/tb_lf_seq.sv (Icarus, RTL and gate netlist, in make test); sleep bench sleep_en_off
     - fixed; the sequencer's Icarus bench checks EN low whenever CLK is stopped after READY fell
       (seq_failures 0); the row sleep_en_off holds it on the whole circuit
   * - R1 start-up bench
     - with the start-up injector's gate on VSS the bias never starts, yet bias_startup read met:
       the time was taken to 90 % of the record's own end
     - serious
     - time to 90 % of the expected running current (a reference copy started by a bench current
       pulse); the settled tail over it as the row bias_itail; a planted fault (the injector's gate
       on VSS)
     - startup bench and its post (leifilt/measure/startup_post.py); pytest of start_time on a dead and a
       low record; [[fault]] bias_injector_gate_vss
     - fixed: bias_itail 1.0 at tt (`signoff sim signoff/leifilt.toml startup --corner tt`); the
       fault reads itail_ratio 0 and no start-up time at ss_cold (scratch copy with the patch)
   * - R2 clock bench
     - with phi2 never firing, clk printed gap_ns = 1e9 and nonoverlap met
     - serious
     - the gap is measured in Python and valid only with six whole pulses on each phase net, no
       runt and no pulse while RUN is low, else the run gives no figure
     - leifilt/measure/clk_post.py, measure.clock_gaps; pytest on a missing phase, a dead phase, a runt, a
       pulse in sleep, both orders
     - fixed: gap 24.99 ns at tt, as before
   * - R3 wake phase
     - a 16.5-frame sleep with PWM running restarted half a frame off its stop phase: -15.8 mV
     - serious
     - the sequencer takes PWM and restarts RUN at the clock of the frame where it stopped
     - sleep bench: wake_dev_mv (row wake_phase); the sequencer's Icarus bench
     - fixed: see wake_phase in the results; restart_slip 0 periods at tt, 85 C
   * - R4 NA not held
     - a PWM stopped high charges NA through R_aa in sleep: up to +52 mV after wake (model)
     - serious
     - a transmission gate between R_aa and NA (lf_tgiso, 1.2 / 2.4 um), open while RUN is low
       (the driver's three-state alone leaked up to 261 pA at ff_hot; the minimum gate's
       resistance cost 2.1 mV of DC error at ss_cold: doc/failures.md)
     - sleep bench with PWM stopped high from SLEEP: na_drift_mv (row na_hold)
     - fixed: see na_hold in the results
   * - R5 PWM driver
     - the shared shifter's unequal pull-up and pull-down made most of the DC error (-2.65 mV at tt,
       -5.31 at ss, 85 C, 3.6 V)
     - moderate
     - lf_pwmdrv: matched legs, rppd-dominated, about 1.4 kohm
     - drv bench (rows drv_match, drv_r, drv_err); dcerr at every corner and sample; crossings
     - fixed: dc_err_50 -0.05 mV at tt nominal, every mismatch sample within +-3.6 mV (results
       below); -0.14 mV at ss, 85 C, 3.6 V (doc/crossings.md)
   * - R6 buffer input floor
     - the PMOS pair neared triode at 12.5 % of 3.0 V at sf, 85 C: -1.6 mV
     - moderate
     - mirror W/L 2 (w 12 um, l 6 um)
     - bufdc bench (row buffer_floor); pm at the crossings
     - fixed: -0.0002 mV at sf, 85 C, 3.0 V; phase margin 75.8-79.3 deg over the crossings
       (doc/crossings.md)
   * - R7 tau1 definition
     - the design tau1 added R_aa C1/T to C1/Cs: 0.62 % short of the exact first-section mode
     - moderate
     - tau1 is the slow mode of the first section behind the exact anti-alias node, from its frame
       map (80.80 periods); the corner is normalised to the DC gain
     - pytest against the step response's own slow mode and the plan's 80.80
     - fixed
   * - R8 CPU
     - CI took 355-381 CPU minutes
     - serious
     - dcerr: one clock set for its channels (three; the off-grid duty in dcoff, nominal runs only), 44 periods from period 12; func 8 frames; the
       sequencer in d_cosim in the sleep bench; idd over one frame
     - .ci/run prints its CPU; README's CPU table
     - see README (CPU time) and the closing run
   * - R9 fresh machine
     - make main ran 16 minutes silent and failed on a missing package; make pytest failed at once
     - moderate
     - both commands check or install their packages and tools first; make main prints progress
       every 30 s and runs about 6 minutes; seq-rtl, seq-gl, the generators' checks in make test
     - a clean clone with an empty HOME (.ci/run)
     - fixed
   * - R10 PWM stops at SLEEP
     - a PWM stopped at SLEEP gives no edge to stop at
     - serious
     - stop at once (second CLK edge after SLEEP), keep the frame phase p
     - sequencer bench (PWM stopping high and low); sleep bench (stopped high)
     - fixed: seq_failures 0
   * - R11 time-out fires the restart
     - an expired time-out gave a forced start before PWM's real edge
     - serious
     - the counter is held while READY is low; a forced start 40 clocks after READY
     - sequencer bench: CLK running through sleep with PWM stopped; PWM absent
     - fixed: seq_failures 0
   * - R12 stale edge detector
     - a wake in PWM's high half read a stale rising edge
     - serious
     - while READY is low and in reset the history flop follows the synchroniser
     - sequencer bench: CLK stopped in the low half, woken in the high half; reset in sleep
     - fixed: seq_failures 0 (a scratch sequencer without the fix: 48-89 failures)
   * - R13 PWM shifted against CLK
     - a CLK that comes back shifted against PWM slips the restart
     - moderate
     - the contract fixes PWM's edges against CLK; the shifted case is recorded
     - `make sleep-r13` (once, outside CI); the sequencer bench prints the slip (0 clocks, 0.1 T
       early)
     - recorded: wake_dev 0.43 mV at tt, 27 C, extracted core (README)
   * - R14 CPU does not close
     - the plan's own figures summed past the allowance
     - serious
     - reltol 1e-4 everywhere, the allowance by bench (the plan's Budgets)
     - README's CPU table; .ci/run's total
     - see R8
   * - M1 model and corner
     - the corner row (8 samples a corner) and tau1_agree are judged on a real-number model that
       takes its values from block simulations at the same corner and sample
     - serious (rows not built)
     - model/lf_filter.sv (the charge equations, the anti-alias RC solved exactly between edges, RUN
       gating as lf_clkgen); the model bench measures each Cs_eff, C_eff, C_aa and R_aa (with the
       PWM driver) on the extracted core at the corner and sample, runs the model in Icarus for its
       corner and tau1, and simulates the first section's tau1 on the extracted core
     - model bench (rows corner, corner_stretch, tau1_agree); pytest holds the model against
       leifilt/design/ladder.py (corner and tau1 within 0.1 %) and a single-section pole; planted fault
       cs_side_typo (switched units typed 17.17 um) caught by corner
     - built; figures in the results below
   * - M2 tau1_agree and the fit window
     - fitted over 28 periods the transistors' tau1 read 1.1-1.6 % short of the model's (2.7 % over
       16 periods): the extracted core couples NA to N1 by 129 fF, which the model's grounded
       capacitors lack, and it weighs most early in the step
     - moderate
     - the transistor step runs the tau1 bench's 64 periods (nominal runs only, where tau1_agree is
       judged)
     - `signoff sim signoff/leifilt.toml model --corner C --samples 0`: +0.64 / +0.44 / +0.75 %
       (tt / ss_cold / ff_hot, model against extracted core)
     - fixed
   * - L1 sequencer around the model
     - the sequencer was checked alone, not with the filter whose state it must keep
     - serious (row not built)
     - rtl/tb_lf_seq_model.sv: lf_seq (RTL) drives a model copy through sleeps of every length and
       phase; a reference copy runs the same ladder periods with no stop; frame means compared
       within 0.1 mV; the output held while RUN is low; READY within 10 us; EN low while CLK is
       stopped; the cases of the sequencer's own bench
     - seq bench (row seq_bench); planted fault seq_restart_at_frame_start caught by it
     - built
   * - L2 PWM stops at SLEEP at the other level
     - RUN falls at the second CLK edge after SLEEP, so a PWM that stops at SLEEP at the level it
       would not have had feeds the ladder a wrong input for up to two clocks: the frame mean after
       the restart moves by up to 11.86 mV at 3.3 V and 12.94 mV at 3.6 V (model: `python3 -m
       leifilt.design.ladder`, stop_window_deviation, worst over stop clock, level and 12.5/25/50 % duty)
     - moderate (outside the contract as now written)
     - the contract: PWM, like CLK, runs unchanged until READY falls (the datasheet's Sleep and wake
       and Known limitations); stopping the ladder at SLEEP itself would cut a phase and lose the
       frame's clock count
     - the seq bench compares its episodes with PWM running to the stop; the sequencer's own bench
       stops PWM at SLEEP; the sleep bench stops PWM high in its high half (no wrong input)
     - open as a contract term (datasheet)
   * - L3 reset and flow
     - the sequencer's gate netlist had no reset test of its own, and had not been placed and routed
     - moderate (rows not built)
     - rtl/tb_seq_reset.sv: six copies of the gate netlist, every flop unknown at the start, RST_N
       low before the first CLK edge, EN/RUN/READY watched for X or Z; flow/: the kit's stock
       OpenROAD flow at the slow and fast Liberty corners with a 5 % derate
     - seq_reset bench (a planted copy with READY's flop unreset counted 9); flow bench (rows
       flow_route, flow_setup, flow_hold); the flow counts router DRC, antenna, slew, capacitance,
       fanout and the kit's DRC deck's findings after the platform's density fill, and prints the
       deck's 13 global density and 800 x 800 um coverage findings apart (drc_density): those
       rules read a chip, not a 140 um block
     - built
   * - L4 PWM's return
     - PWM held high past the wake's first frame start hides its edge: RUN rises at the time-out, off the stop phase
     - serious
     - datasheet: PWM runs its frames again by READY
     - none (documents only)
     - done here
   * - LD1 flow figure
     - the flow's setup slack (975 ns) was the asynchronous SLEEP -> EN path built from the input delay T/2 and the output delay T/4; the register-to-register paths never set it, so the row could not move
     - moderate
     - SLEEP -> EN has its own max-delay (T/2 + 100 ns: 100 ns of logic, a quarter of the wake budget's 0.4 us to spare); EN has no clocked output delay; the flow prints the register-to-register setup and hold slack and the SLEEP -> EN delay and slack apart (leifilt/measure/flow_figures.py)
     - flow rows flow_setup and flow_hold on the register-to-register figures; new row flow_sleep_en; tests/test_flow_figures.py
     - done here: setup 3903.8 ns (slow), hold 0.134 ns (fast), SLEEP -> EN 0.60 ns, slack 99.40 ns (`signoff sim signoff/leifilt.toml flow --corner tt`)
   * - LD2 ENH not measured
     - sleep_en_off read the ideal 1.2 V EN of the d_cosim bridge, not ENH after its level shifter
     - moderate
     - the sleep bench reads ENH and ENHB at lf_bias's pins; the figure is the larger of ENH and VDD - ENHB while CLK is stopped; EN itself is printed apart (en_in_asleep_max_v)
     - sleep bench, row sleep_en_off
     - done here (see the results)
   * - LD3 shifter's worst ratio
     - VDDL 1.08 V with VDD 3.6 V (and 1.32 V with 3.0 V) was never simulated: the crossings tied VDDL to VDD
     - moderate
     - six crossing corners (tt, ss_cold, sf_cold at 3.6 V and 1.08 V; tt, ff_hot, fs_hot at 3.0 V and 1.32 V) for the clk bench, the drawn shifter's own bench (its rows hold VDDL at 1.08 V) and the sleep bench
     - `make crossings`, doc/crossings.md
     - done here (doc/crossings.md names its run)
   * - LD4 wake glitch
     - VOUT moves +-19 mV in the first 0.3 us after SLEEP falls (tt, 85 C), before READY; no figure gives it to the PLL designer
     - moderate
     - the buffer wakes in two steps (DL8, W2): the output stage's current moves to it from dummies about 0.4 us after ENH, once the bias and the first stage run
     - project rows wake_glitch, wake_area, ready_valid on the sleep bench; the peak, area and entry step printed beside them
     - done here for the rows (see DL8 and the results); the datasheet's figures with the integration data
   * - LD5 model phase
     - the transistors' frequency response sits +0.5 to +2.6 deg (about 0.9 T of delay) off the model, 0.02-0.08 dB in gain, unexplained
     - moderate
     - find the delay (measurement instant or the model's output definition) and fix the model or the bench
     - the curves' run against the model
     - planned with the integration data
   * - LD6 datasheet text
     - 'bias ready in 0.15 us' contradicts bias_startup (0.69-0.80 us); parameter texts cite the plan and the design review by tag; the frequency-response plot names a commit that is not on main
     - minor
     - words fixed; curves rerun on a landed commit
     - datasheet generator
     - in part here: the wake row's words now name their figure (VBP within 2 % of its running value, 0.19-0.22 us, the sleep bench's bias_ready_us; bias_startup times the OTA's current from a cold start); the rest planned with the integration data
   * - LD7 fresh machine
     - `make pytest` failed in a bare Python (no dependency on deps); `make main` took 9 min 39 s against the README's 7; its terminal said schematic where the plot said extracted
     - minor
     - make pytest depends on deps; README gives make main's time and words from a run on a clean clone with a bare venv and an empty HOME; with every leaf drawn signoff's own line says 'met' (it said 'met on the schematic' while a listed leaf had no layout)
     - a clean clone with an empty HOME
     - done here (README, Commands)
   * - LD8 cs_unshared
     - the out-of-reach argument (6.0 fF of fringe to the four dummy neighbours) holds only at the present spacing
     - minor
     - a fourth attempt with more room around the switched units when the array is re-planned for the gear
     - lf_core's cs_unshared row
     - planned for the gear; the row stays pending
   * - LD9 one source
     - the clock period, the unit's side and R_aa's strips were typed in about 13 places (8 decks, RTL, SDC, layout, a generator); 17 sys.path.insert lines
     - minor
     - leifilt/constants.py holds the constants; leifilt.gen.constants writes benches/constants.inc (the one `.param tck`), rtl/lf_constants.svh and flow/lf_seq.sdc; the layout scripts and the Python import it; the Python is one package by role (leifilt.design, measure, gen, docs, layout) run from the root, no sys.path lines
     - `make check-generated` (every output); pytest (tests/test_measure.py checks the tau1 bench's copy of R_aa and Cu against the core through constants.inc)
     - done here
   * - G1 gear kick
     - a gear change 3 -> 0 at the worst clock moves VOUT's frame mean by 28 mV (3.3 V, 50 %), 0 -> 3 by 17 mV; gear_step against the ideal ladder kicks the same way and cannot see it
     - serious
     - one step at a time, at most every 8 frames, at the quiet clock c* = 22 + floor(d/2) after PWM's rising edge: <= 2.1 mV ideal at 3.6 V
     - gear_kick (model with the sequencer's RTL); gear_step (transistors against the ideal)
     - planned for the gear
   * - G2 tau1_g3
     - R_aa carries 24 % of tau1 at g = 3, so the passive corners move tau1 by +6.8 % (ss_cold) and -5.8 % (ff_hot) against one design value
     - serious
     - tau1_g3_agree: transistors against the model with the same corner's measured passives, +-2 %
     - model bench
     - planned for the gear
   * - G3 CPU
     - the work beyond the specification adds about 50-115 CPU min to 169.6; both totals pass 200
     - serious
     - savings measured before they land: idd in two runs (the analog part with the sequencer in d_cosim, the sequencer's transistors over four periods: 186 s against 597 s in CI); one bias for dcerr's three channels (203.3 s against 231.4 s of CPU for one run at tt, side by side); fingers drawn only where a matching needs them (each drawn finger is a device in every simulation: dcerr +48 % over the schematic leaves as first drawn, +18 % after); an allowance per item
     - .ci/run's CPU line; README's CPU table
     - the leaves' step: 183.9 CPU min on a clean clone (bb681bc), within 200 but 3.9 over the aim of 180, and the leaves' +18 % in the whole-circuit benches over the plan's +5 % (listed in signoff/pending); the gear's and the macro's allowances stand
   * - G4 sequencer netlist
     - ip/lf_seq.spice is Yosys's mapping (80 cells); the routed design has 120, so the macro's LVS cannot match and idd and seq_reset simulate a netlist that is not built
     - serious
     - ip/lf_seq.spice generated from the flow's final Verilog; one netlist for idd, seq_reset, d_cosim and LVS
     - LVS of the routed sequencer, then of the macro
     - planned for the hard macro
   * - G5 supply rejection
     - an .ac run freezes every switch, N3 has no DC path, and VDD -> VOUT reads junction coupling
     - serious
     - transients with a VDD tone at 1 kHz and 8 kHz, demodulated, D H(f) v_dd taken out; at 100 Hz the model and lf_ota's own .ac
     - recorded runs named in the datasheet
     - planned with the integration data
   * - DL1 stray file
     - an empty dbg.sp sits at the root
     - minor
     - removed
     - the before-stop check for empty files
     - done here (dbg.sp removed; nothing referred to it)
   * - DL2 two row helpers
     - leifilt/layout/rows.py and tworows.py both place rows of devices, and lf_core and lf_pwmdrv keep their own row code
     - minor
     - one row module for every leaf and the macro
     - each leaf's DRC and LVS, figures unchanged
     - planned with the hard macro
   * - DL3 drawn sizes
     - lf_ota's XM6 was drawn 3 x 13.33 = 39.99 um against 40 um in the schematic; LVS's 1 % hides it
     - minor
     - XM6 typed and drawn 3 x 13.3 um (w = 39.9 um: a 10 nm finger, the drawing the better choice); every leaf's MOS (per finger), rppd and MIM sizes compared with its extraction
     - `make check-sizes` (leifilt/layout/sizes.py, tested: each drawn leaf's extraction against its schematic by device model, w and l to 0.1 nm, fingers split by ng, dummies left out); outside CI
     - done here: all six leaves equal exactly (`make check-sizes` on the tree of this issue's closing run)
   * - DL4 README
     - the README runs to 311 lines, most of it CPU notes
     - minor
     - the README keeps what a new user needs; the CPU notes move to a document of their own
     - a clean clone, read as a new user would
     - planned: "CI at <= 140 CPU minutes, and a README a new user reads"
   * - DL5 CPU
     - CI took 183.9 CPU minutes before the macro, the 25 ms sleep and the gear
     - serious
     - profile the costliest benches, KLU where it agrees, fewer rejected steps, <= 140 CPU minutes
     - .ci/run's CPU line
     - planned: "CI at <= 140 CPU minutes, and a README a new user reads"
   * - DL6 DC-error budget
     - dc_err's worst mismatch sample is -4.79 mV, 0.2 mV inside the +-5 mV stretch, with no split by cause
     - moderate
     - the DC error by cause from named runs
     - the datasheet's DC-error budget
     - planned with the integration data; in the closing run of the quiet wake two of the 24 samples (sample 6, 50 % duty) read -5.86 mV (ss_cold) and -5.52 mV (ff_hot), past the stretch's 5 mV (the stretch rows are judged on the nominal runs: met, worst -2.22 mV)
   * - DL7 model bench label
     - the model bench lists lf_tgate and lf_tgiso beside the drawn lf_core, so signoff reports a figure of the extracted core as the schematic's
     - minor
     - the cell list names only what the bench reads
     - signoff's report names the extraction
     - planned: "CI at <= 140 CPU minutes, and a README a new user reads"
   * - DL8 wake glitch, extracted
     - with the leaves extracted VOUT moved +32.5 mV (tt), +-21 (ss_cold), +41.7 / -22.6 mV (ff_hot) within 1 us of SLEEP falling, 10-12 mV us, every run at 85 C
     - moderate
     - mechanism read at the three corners (doc/notes_wake.md: X's clamp took plate charge, VBP undershot 110-170 mV while the bias started, the first stage's mirror started from 0 V); lf_ota wakes in two steps: no clamp on X, the first stage balanced on its own mirror and the output current through dummies of XM7's and XM6's gate area until ENO, a timer on a bias unit about 0.4 us after ENH
     - project rows wake_glitch (<= 2 mV), wake_area (<= 4 mV us), ready_valid (<= 1 mV) on the sleep bench, every corner at 85 C
     - done here (see the results)
   * - DL9 crossings' run
     - doc/crossings.md named its run as a commit "with uncommitted changes"
     - minor
     - recorded runs on a committed tree, rerun for every block that changes
     - the run line of doc/crossings.md
     - done here: the buffer's, the PWM path's and the sleep bench's crossings rerun on a committed tree (doc/crossings.md names it), the sleep bench also at -40 C
   * - W1 wake rows
     - a mend that keeps the output stage off and recovers smoothly reads 0 on an excursion row yet gives 15.9 mV us; at the earliest READY a wake that settles in 5 us passes every row
     - serious
     - rows on the area and on VOUT from the earliest READY beside the excursion
     - project rows wake_area and ready_valid, every corner
     - done here (see the results)
   * - W2 X clamp
     - closing the Miller switch onto X clamped at 0 V takes C_X dX out of Cc's held plate: VOUT -8 mV within 20 ns, whatever the order of release
     - serious
     - X is not clamped in sleep (XM6 stays cut off by its source switch); the Miller switch closes onto X at the plate's voltage
     - wake_glitch
     - done here
   * - W3 aborted wake
     - SLEEP rising again between the two CLK edges of a wake raises READY and EN for one period while SLEEP is high
     - moderate
     - READY only after an uninterrupted wake; no wake state survives a CLK stop
     - a new case in the sequencer bench; the datasheet's minimum SLEEP low time
     - planned with the hard macro
   * - W4 NA's leakage
     - NA drifted 0.53 mV/ms at tt, 85 C (about 48 pA on 90 pF): 13 mV in 25 ms
     - moderate
     - the 0.53 mV/ms was mostly ngspice's round-off on the kit's cap_cmim (55 mohm in series with each unit; a node of many units drifts in proportion to its potential): NA's real leakage was 1.95 pA at tt, 11.3 pA at ff_hot with PWM stopped low (the isolation gate's PMOS, gate-induced drain leakage); lf_tgiso resized (NMOS 1.2/0.6, PMOS 1.2/0.4 um): 5.8 pA at ff_hot (doc/notes_na_leak.md); the 25 ms bench judges each held node on a copy whose ngspice ground sits at its level (doc/notes_sleep_long.md)
     - project rows na_leak and n_leak (bench leak, ground at the judged node), na_hold_long, wake_phase_long and hold_long (bench sleep_long), every corner at 85 C
     - done here (see the results); the 2 ms bench's na_hold still carries the round-off (ground at VSS)
   * - W5 CPU
     - a 25 ms sleep at the bench's 1 us step costs about 12 min a corner; with the allowances the gear would land past 180
     - serious
     - the long sleep's step on its own scale (doc/notes_sleep_long.md); the targets of the next steps (<= 140 after the CPU work)
     - .ci/run's CPU line
     - in part here: the 25 ms sleep at a 20 us step cap, EN and RUN from bench sources, about 20 clocked periods for its two copies (42-60 s of ngspice a corner); the 2 ms bench at the long step moved na_hold, wake_area and ready_valid past their bars and stays at 0.5 us (hold_step moved 0.14 mV); the <= 140 target planned: "CI at <= 140 CPU minutes, and a README a new user reads"

Results of the named run (generated):

.. results:begin
(GENERATED by leifilt/docs/results_table.py from signoff's values.csv; do not edit.)

.. csv-table:: Results, Results, `.ci/run` on a clean clone of commit b092177 with an empty HOME (`signoff run` of signoff/leifilt.toml and of the six leaves' configurations, 2026-12-26)
   :header: "row", "limit", "unit", "tt", "ss_cold", "ff_hot", "worst sample", "source"

   "corner", "95 to 105", "Hz", "100.059 (worst of 8)", "99.3407 (worst of 8)", "100.771 (worst of 8)", "100.771 (of 24)", "model, from extracted lf_core, lf_clkgen, lf_lvlshift, lf_pwmdrv"
   "corner_stretch", "98 to 102", "Hz", "100.049", "99.3876", "100.761", "", "model, from extracted lf_core, lf_clkgen, lf_lvlshift, lf_pwmdrv"
   "tau1", "-3 to 3", "%", "-0.3768", "1.1269", "-1.7258", "", "extracted lf_core, lf_clkgen, lf_lvlshift"
   "tau1_agree", "-2 to 2", "%", "0.5905", "0.364", "0.7203", "", "model, from extracted lf_core, lf_clkgen, lf_lvlshift, lf_pwmdrv"
   "dc_err_12p5", "-15 to 15", "mV", "-1.9806 (worst of 8)", "-2.3789 (worst of 8)", "-2.2646 (worst of 8)", "-2.3789 (of 24)", "extracted (all six leaves)"
   "dc_err_25", "-15 to 15", "mV", "2.5868 (worst of 8)", "-3.1061 (worst of 8)", "-2.8156 (worst of 8)", "-3.1061 (of 24)", "extracted (all six leaves)"
   "dc_err_50", "-15 to 15", "mV", "-3.9527 (worst of 8)", "-5.8556 (worst of 8)", "-5.5189 (worst of 8)", "-5.8556 (of 24)", "extracted (all six leaves)"
   "dc_err_12p5_stretch", "-5 to 5", "mV", "-0.1789", "-0.5353", "-0.4186", "", "extracted (all six leaves)"
   "dc_err_25_stretch", "-5 to 5", "mV", "-0.1407", "-1.0382", "-0.6339", "", "extracted (all six leaves)"
   "dc_err_50_stretch", "-5 to 5", "mV", "-0.1435", "-2.2202", "-1.6213", "", "extracted (all six leaves)"
   "ripple", "0 to 2", "mV", "0.5914", "0.4997", "0.775", "", "extracted (all six leaves)"
   "hold_step", "-5 to 5", "mV", "0.0056", "0.0745", "0.0862", "", "extracted (all six leaves)"
   "wake_settle", "0 to 10", "us", "0.7934", "0.7949", "0.666", "", "extracted (all six leaves)"
   "buffer_pm", ">= 55", "deg", "74.8691", "75.5798", "73.325", "", "extracted lf_bias, lf_ota"
   "bias_startup", "0 to 10", "us", "0.7354", "0.8378", "0.6599", "", "extracted lf_bias, lf_ota"
   "idd", "0 to 60", "uA", "16.7289", "-", "-", "", "extracted (all six leaves); lf_seq as schematic"
   "func_tt", "0.95 to 1.05", "", "1.01153", "-", "-", "", "extracted (all six leaves)"
   "func", "0.95 to 1.05", "", "1.01153", "0.98843", "1.03342", "", "extracted (all six leaves)"
   "seq_bench", "0 to 0", "", "0", "-", "-", "", "sequencer RTL around the model"
   "seq_reset", "0 to 0", "", "0", "-", "-", "", "sequencer gate netlist"
   "flow_route", "0 to 0", "", "0", "-", "-", "", "routed sequencer"
   "flow_setup", ">= 0", "ns", "3903.79", "-", "-", "", "routed sequencer"
   "flow_hold", ">= 0", "ns", "0.1344", "-", "-", "", "routed sequencer"
   "flow_sleep_en", ">= 0", "ns", "99.4028", "-", "-", "", "routed sequencer"
   "dc_err_offgrid", "-15 to 15", "mV", "-0.6337", "-2.2443", "-1.9032", "", "extracted (all six leaves)"
   "ready", "<= 10", "us", "6.8391", "6.8391", "6.8391", "", "extracted (all six leaves)"
   "wake_phase", "-2 to 2", "mV", "0.0113", "0.0784", "0.0885", "", "extracted (all six leaves)"
   "na_hold", "-2 to 2", "mV", "1.1251", "0.9608", "-0.3236", "", "extracted (all six leaves)"
   "wake_glitch", "<= 2", "mV", "0.3145", "0.3962", "0.4609", "", "extracted (all six leaves)"
   "wake_area", "<= 4", "mV*us", "2.1178", "3.0555", "2.3562", "", "extracted (all six leaves)"
   "ready_valid", "<= 1", "mV", "0.0023", "0.07", "0.081", "", "extracted (all six leaves)"
   "na_leak", "-7 to 7", "pA", "1.058", "0.4766", "5.8258", "", "extracted lf_core, lf_pwmdrv"
   "n_leak", "-6 to 6", "pA", "0.2222", "0.1394", "1.1515", "", "extracted lf_core, lf_pwmdrv"
   "hold_long", "-5 to 5", "mV", "0.0734", "0.0425", "0.4227", "", "extracted (all six leaves)"
   "wake_phase_long", "-2 to 2", "mV", "0.2341", "0.1531", "1.0252", "", "extracted (all six leaves)"
   "na_hold_long", "-2 to 2", "mV", "0.2559", "0.1155", "1.688", "", "extracted (all six leaves)"
   "bias_itail", ">= 0.7", "", "1", "1", "1", "", "extracted lf_bias, lf_ota"
   "injection", "-0.25 to 0.25", "fC", "-0.054532", "-0.0534148", "-0.0526103", "", "extracted lf_clkgen, lf_lvlshift; lf_tgate as schematic"
   "nonoverlap", ">= 10", "ns", "30.5291", "30.6992", "29.1228", "", "extracted lf_clkgen, lf_lvlshift; lf_tgate as schematic"
   "sleep_en_off", "<= 0.1", "V", "0", "0", "0", "", "extracted (all six leaves)"
   "drv_match", "-10 to 10", "%", "-0.43805", "4.72206", "-4.14203", "", "extracted lf_pwmdrv"
   "drv_r", "0 to 3900", "ohm", "1432.48", "1581.74", "1343.1", "", "extracted lf_pwmdrv"
   "drv_err", "0 to 1", "mV", "0.0182508", "0.101273", "0.109367", "", "extracted lf_pwmdrv"
   "buffer_floor", "-0.5 to 0.5", "mV", "0.00062313", "0.00218617", "-0.00184437", "", "extracted lf_bias, lf_ota"
   "core_tau1", "-3 to 3", "%", "-0.649", "0.7614", "-1.935", "", "extracted lf_core"
   "cs_unshared", "<= 5", "fF", "11.5804", "11.5804", "11.5804", "", "extracted lf_core"
   "cs_n3_coupling", "<= 1", "fF", "0.0479", "0.0479", "0.0479", "", "extracted lf_core"
   "cs_eff_err_pct", "-1 to 1", "%", "-0.1719", "-0.1719", "-0.1719", "", "extracted lf_core"
   "n3_na_coupling", "<= 10", "fF", "2.2515", "2.2515", "2.2515", "", "extracted lf_core"
   "n3_n1_coupling", "<= 10", "fF", "1.1824", "1.1824", "1.1824", "", "extracted lf_core"
   "kit_lu_b", "<= 20", "um", "2", "2", "2", "", "extracted lf_core"
   "kit_wide_space", "<= 0", "", "0", "0", "0", "", "extracted lf_core"
   "ota_pm", ">= 55", "deg", "74.9015", "77.8182", "71.5611", "", "extracted lf_ota"
   "ota_lu_b", "<= 20", "um", "14.5", "14.5", "14.5", "", "extracted lf_ota"
   "ota_wide_space", "<= 0", "", "0", "0", "0", "", "extracted lf_ota"
   "bias_start", "0 to 10", "us", "0.6816", "0.7673", "0.6189", "", "extracted lf_bias"
   "bias_lu_b", "<= 20", "um", "5.2", "5.2", "5.2", "", "extracted lf_bias"
   "bias_wide_space", "<= 0", "", "0", "0", "0", "", "extracted lf_bias"
   "clkgen_nonoverlap", ">= 10", "ns", "30.5296", "30.6999", "29.1209", "", "extracted lf_clkgen; lf_tgate as schematic"
   "clkgen_lu_b", "<= 20", "um", "2.1", "2.1", "2.1", "", "extracted lf_clkgen"
   "clkgen_wide_space", "<= 0", "", "0", "0", "0", "", "extracted lf_clkgen"
   "lvlshift_delay", "<= 5", "ns", "2.66734", "2.91217", "2.4104", "", "extracted lf_lvlshift"
   "lvlshift_skew", "<= 2", "ns", "0.343922", "0.399484", "0.289091", "", "extracted lf_lvlshift"
   "lvlshift_lu_b", "<= 20", "um", "2.6", "2.6", "2.6", "", "extracted lf_lvlshift"
   "lvlshift_wide_space", "<= 0", "", "0", "0", "0", "", "extracted lf_lvlshift"
   "pwmdrv_match", "-10 to 10", "%", "-0.43805", "4.72206", "-4.14203", "", "extracted lf_pwmdrv"
   "pwmdrv_r", "0 to 3900", "ohm", "1432.48", "1581.74", "1343.1", "", "extracted lf_pwmdrv"
   "pwmdrv_lu_b", "<= 20", "um", "14", "14", "14", "", "extracted lf_pwmdrv"

.. results:end
