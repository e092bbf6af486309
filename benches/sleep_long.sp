leifilt sleep_long: hold through 25 ms of sleep at 85 C with CLK and PWM stopped, the whole circuit with the sequencer
* The 2 ms sleep bench (benches/sleep.sp) for the long quiet of low-power idle (the plan, Integration
* data; design review W4, W5): the same circuit, sources and sequencer in d_cosim, with as few clocked
* periods as the rows need.  Times in clock periods T of the CLK grid, rising edges at tg + n T,
* tg = 1 us (leifilt/gen/stimuli.py holds the schedule, LONG_*):
*   RST_N low until 0.5 us; PWM 50 %, rising at 1.25 T + 32 k T; READY at edge 1, RUN at edge 5 (3.75 T
*   after PWM's rise, so the states are preset to the same periodic state as in the 2 ms bench);
*   SLEEP rises at 5.5 T in PWM's high half: RUN falls at edge 7 (stop phase 2), EN and READY at
*   edge 8; CLK stops after edge 9; PWM stays high from SLEEP (NA's worst case) until the natural
*   fall of the frame before the wake's; CLK runs again from edge 6430; SLEEP falls at 6432.25 T
*   (6426.75 T = 25.10 ms asleep, 1 T before a PWM rise); READY at edge 6434; the frame start
*   restarts the ladder at edge 6439 (the stop phase), where the run ends.
* The step cap (tran's tmax, 20 us) is on the sleep's own scale: ngspice caps every step at tmax, and
* the PWL sources' breakpoints still force steps at every CLK and PWM edge; at the 2 ms bench's
* 0.5 us the 25 ms would take 50,000 steps (design review W5).  doc/notes_sleep_long.md has the runs.
* leifilt/measure/sleep_long_post.py prints hold_long_mv, na_drift_long_mv, wake_dev_long_mv, each
* held node's drift per ms, the longest sleep that keeps 5 mV, and the wake's figures.  85 C.

.include benches/presets.inc
.include benches/stim_sleep_long.inc

.include benches/constants.inc
.param tg = 1u
.csparam tg = {tg}

VDD vdd 0 pwl(0 0 0.2u {vdd})
VDDL vddl 0 pwl(0 0 0.2u {vddl})
* CLK and PWM (VCLK, VPWM): benches/stim_sleep_long.inc
RCLK clk_s clk 1k
* RST_N pulses low from 0.35 us to 0.5 us: d_cosim hands the logic no level before its first change
VRST rst_s 0 pwl(0 0 0.25u 0 0.251u {vddl} 0.35u {vddl} 0.351u 0 0.5u 0 0.501u {vddl})
RRST rst_s rst_n 1k
VSLP slp_s 0 pwl(0 0 {tg+5.5*tck} 0 {tg+5.5*tck+1n} {vddl} {tg+6432.25*tck} {vddl} {tg+6432.25*tck+1n} 0)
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

.save v(vout) v(xana.xch.xcore.na) v(xana.xch.n1) v(xana.xch.n2) v(xana.xch.n3) v(xana.xch.xcore.s1) v(xana.xch.xcore.s2) v(xana.xch.xcore.s3) v(run) v(ready) v(en) i(vdd) i(vddl)

.control
set wr_singlescale
set wr_vecnames
* to 6439.3 T on the CLK grid: just past RUN's rise at edge 6439
tran 1u 25.1545m 0 20u uic
rusage all
let t0v = tg + 0*time
wrdata sleep_long_rec.txt v(vout) v(xana.xch.xcore.na) v(xana.xch.n1) v(xana.xch.n2) v(xana.xch.n3) v(xana.xch.xcore.s1) v(xana.xch.xcore.s2) v(xana.xch.xcore.s3) v(run) v(ready) v(en) i(vdd) i(vddl) t0v
.endc
.end
