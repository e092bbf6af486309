leifilt sleep: hold through 2 ms of sleep and a frame-aligned wake, the whole circuit with the sequencer
* leifilt as a whole (lf_seq gate netlist on VDDL).  Bench sources on 1.2 V levels, 1 ns edges,
* 1 kohm, 100 fF of input wire.  Times in clock periods T of the CLK grid, rising edges at
* tg + n T, tg = 1 us (design/gen_stimuli.py holds the schedule):
*   RST_N rises at 0.5 us; PWM 50 %, rising at 4.25 T + 32 k T; READY at edge 1, RUN at edge 8
*   (the sequencer's start after reset); states preset to the model's periodic state there;
*   SLEEP rises at 50.5 T in PWM's high half: RUN falls at edge 52 (stop phase 12), EN and READY
*   at edge 53; CLK stops after edge 54; PWM stays high from SLEEP (NA's worst case) until the
*   natural fall of its frame that holds the wake, and runs at its old phase after;
*   CLK runs again from edge 582; SLEEP falls at 584.25 T (533.75 T = 2.085 ms, 16.7 frames, asleep;
*   the wake in PWM's high half); READY at edge 586; the next frame start restarts the ladder at
*   edge 628 (the stop phase); two frames are observed, to edge 692.
* benches/sleep_post.py prints step_mv, settle_us, ready_us, wake_dev_mv, na_drift_mv,
* en_asleep_max_v and times of the bias and buffer.  The rows judge it at 85 C.

.include benches/presets.inc
.include benches/stim_sleep.inc

.param tck = 3.90625u
.param tg = 1u
.csparam tg = {tg}

VDD vdd 0 pwl(0 0 0.2u {vdd})
VDDL vddl 0 pwl(0 0 0.2u {vddl})
* CLK and PWM (VCLK, VPWM): benches/stim_sleep.inc
RCLK clk_s clk 1k
VRST rst_s 0 pwl(0 0 0.5u 0 {0.5u+1n} {vddl})
RRST rst_s rst_n 1k
VSLP slp_s 0 pwl(0 0 {tg+50.5*tck} 0 {tg+50.5*tck+1n} {vddl} {tg+584.25*tck} {vddl} {tg+584.25*tck+1n} 0)
RSLP slp_s sleep 1k
RPWM pwm_s pwm 1k
CWCLK clk 0 100f
CWRST rst_n 0 100f
CWSLP sleep 0 100f
CWPWM pwm 0 100f

XDUT vdd 0 vddl clk pwm sleep rst_n vout ready leifilt
CLOAD vout 0 10p
* READY goes to the user's logic: one gate input and its route
CREADY ready 0 5f

XPRE xdut.xana.xch.xcore.na xdut.xana.xch.n1 xdut.xana.xch.n2 xdut.xana.xch.n3 xdut.xana.xch.xcore.s1 xdut.xana.xch.xcore.s2 xdut.xana.xch.xcore.s3 vdd lf_state_p50s

.save v(vout) v(xdut.xana.xch.xcore.na) v(xdut.xana.xch.n1) v(xdut.xana.xch.n2) v(xdut.xana.xch.n3) v(xdut.run) v(ready) v(xdut.en) v(xdut.xana.xch.vbp) i(vdd) i(vddl)

.control
set wr_singlescale
set wr_vecnames
tran 1u 2.7075m 0 0.5u uic
let t0v = tg + 0*time
wrdata sleep_rec.txt v(vout) v(xdut.xana.xch.xcore.na) v(xdut.xana.xch.n1) v(xdut.xana.xch.n2) v(xdut.xana.xch.n3) v(xdut.run) v(ready) v(xdut.en) v(xdut.xana.xch.vbp) i(vdd) i(vddl) t0v
.endc
.end
