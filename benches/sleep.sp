leifilt sleep: hold through 2 ms of sleep and a frame-aligned wake, the whole circuit with the sequencer
* lf_analog on transistors with the sequencer's logic acting: its gate netlist (kit cell models) runs
* in Icarus through ngspice's d_cosim (build/lf_seq/lf_seq_cosim, `make seq-cosim`), its inputs read
* at half VDDL, its outputs as 1.2 V-domain edges (1 ns) through 1 kohm and 20 fF of route.  The
* transistor netlist of lf_seq costs about 8 s of CPU a clock period here (idd bench), 6 times the
* analog part; the idd bench keeps it on transistors.  Bench sources on 1.2 V levels, 1 ns edges,
* 1 kohm, 100 fF of input wire.  Times in clock periods T of the CLK grid, rising edges at
* tg + n T, tg = 1 us (leifilt/gen/stimuli.py holds the schedule):
*   RST_N low until 0.5 us (a pulse from 0.35 us); PWM 50 %, rising at 4.25 T + 32 k T; READY at edge 1, RUN at edge 8
*   (the sequencer's start after reset); states preset to the model's periodic state there;
*   SLEEP rises at 50.5 T in PWM's high half: RUN falls at edge 52 (stop phase 12), EN and READY
*   at edge 53; CLK stops after edge 54; PWM stays high from SLEEP (NA's worst case) until the
*   natural fall of its frame that holds the wake, and runs at its old phase after;
*   CLK runs again from edge 582; SLEEP falls at 584.25 T (533.75 T = 2.085 ms, 16.7 frames, asleep;
*   the wake in PWM's high half); READY at edge 586; the next frame start restarts the ladder at
*   edge 628 (the stop phase); two frames are observed, to edge 692.
* leifilt/measure/sleep_post.py prints step_mv, settle_us, ready_us, wake_dev_mv, na_drift_mv,
* en_asleep_max_v and times of the bias and buffer.  The rows judge it at 85 C.

.include benches/presets.inc
.include benches/stim_sleep.inc

.include benches/constants.inc
.param tg = 1u
.csparam tg = {tg}
* CLK's lateness against PWM after the wake, in periods (0 here; `make sleep-r13` runs a copy at 0.9)
.param clk_late = 0
.csparam clk_late = {clk_late}

VDD vdd 0 pwl(0 0 0.2u {vdd})
VDDL vddl 0 pwl(0 0 0.2u {vddl})
* CLK and PWM (VCLK, VPWM): benches/stim_sleep.inc
RCLK clk_s clk 1k
* RST_N pulses low from 0.35 us to 0.5 us: d_cosim hands the logic no level before its first change
VRST rst_s 0 pwl(0 0 0.25u 0 0.251u {vddl} 0.35u {vddl} 0.351u 0 0.5u 0 0.501u {vddl})
RRST rst_s rst_n 1k
VSLP slp_s 0 pwl(0 0 {tg+50.5*tck} 0 {tg+50.5*tck+1n} {vddl} {tg+584.25*tck} {vddl} {tg+584.25*tck+1n} 0)
RSLP slp_s sleep 1k
RPWM pwm_s pwm 1k
CWCLK clk 0 100f
CWRST rst_n 0 100f
CWSLP sleep 0 100f
CWPWM pwm 0 100f

XANA vdd 0 vddl clk pwm en run vout lf_analog
CLOAD vout 0 10p
* SEQUENCER (logic in Icarus)
* one threshold: an input between two would read X, and 0-X-1 is two rising edges in Verilog
.model seq_in adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl})
.model seq_out dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/lf_seq/lf_seq_cosim"]
ASEQIN [clk rst_n sleep pwm] [dclk drst dslp dpwm] seq_in
ASEQ [dclk drst dslp dpwm] [den drun drdy] seq_logic
ASEQOUT [den drun drdy] [en_s run_s ready_s] seq_out
REN en_s en 1k
RRUN run_s run 1k
RRDY ready_s ready 1k
CWEN en 0 20f
CWRUN run 0 20f
* READY goes to the user's logic: one gate input and its route
CREADY ready 0 5f

XPRE xana.xch.xcore.na xana.xch.n1 xana.xch.n2 xana.xch.n3 xana.xch.xcore.s1 xana.xch.xcore.s2 xana.xch.xcore.s3 vdd lf_state_p50s

.save v(vout) v(xana.xch.xcore.na) v(xana.xch.n1) v(xana.xch.n2) v(xana.xch.n3) v(run) v(ready) v(en) v(xana.vbp) v(xana.enh) v(xana.enhb) i(vdd) i(vddl)

.control
set wr_singlescale
set wr_vecnames
tran 1u 2.7075m 0 0.5u uic
let t0v = tg + 0*time
let latev = clk_late + 0*time
wrdata sleep_rec.txt v(vout) v(xana.xch.xcore.na) v(xana.xch.n1) v(xana.xch.n2) v(xana.xch.n3) v(run) v(ready) v(en) v(xana.vbp) v(xana.enh) v(xana.enhb) i(vdd) i(vddl) t0v latev
.endc
.end
