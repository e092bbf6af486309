leifilt sleep: hold through 2 ms of sleep and wake, the whole circuit with the sequencer's gates
* leifilt as a whole (lf_seq gate netlist on VDDL).  Bench sources on 1.2 V levels, 1 ns edges,
* 1 kohm.  Times in clock periods T from t0, the first CK rising edge with RUN up:
*   RST_N rises at 0.5 us, the CLK grid has rising edges at 1 us + n T, so RUN rises at t0 = 1 us + T;
*   states preset to the model's 50 % periodic state at t0; PWM 50 %, frames from t0, running
*   throughout (also asleep);
*   SLEEP rises at 31.5 T (RUN falls at 33 T, EN and READY at 34 T); CLK stops low after 34.75 T;
*   SLEEP falls 2 ms later, at 543.5 T; CLK runs again from 541.75 T; RUN and READY rise at 545 T;
*   the record ends at 561 T (16 periods after the release).
* benches/sleep_post.py prints step_mv, settle_us and the release, ready, bias and buffer times.
* The rows judge it at 85 C.

.include benches/presets.inc
.include benches/stim_sleep.inc

.param tck = 3.90625u
.param t0 = {1u + tck}

VDD vdd 0 pwl(0 0 0.2u {vdd})
VDDL vddl 0 pwl(0 0 0.2u {vddl})
* CLK (VCLK, benches/stim_sleep.inc): rising at 1 us + n T, stopped from 34.75 T to 541.75 T
* (both inside a low half); PWM (VPWM, same file) 50 % from t0 throughout
RCLK clk_s clk 1k
VRST rst_s 0 pwl(0 0 0.5u 0 {0.5u+1n} {vddl})
RRST rst_s rst_n 1k
VSLP slp_s 0 pwl(0 0 {t0+31.5*tck} 0 {t0+31.5*tck+1n} {vddl} {t0+543.5*tck} {vddl} {t0+543.5*tck+1n} 0)
RSLP slp_s sleep 1k
RPWM pwm_s pwm 1k

XDUT vdd 0 vddl clk pwm sleep rst_n vout ready leifilt
CLOAD vout 0 10p
* READY goes to the user's logic: one gate input and its route
CREADY ready 0 5f

XPRE xdut.xana.xch.xcore.na xdut.xana.xch.n1 xdut.xana.xch.n2 xdut.xana.xch.n3 xdut.xana.xch.xcore.s1 xdut.xana.xch.xcore.s2 xdut.xana.xch.xcore.s3 vdd lf_state_p50

.save v(vout) v(xdut.xana.xch.n3) v(xdut.run) v(ready) v(xdut.en) v(xdut.xana.xch.vbp) i(vdd) i(vddl)

.control
set wr_singlescale
set wr_vecnames
tran 1u 2.1962m 0 0.5u uic
wrdata sleep_rec.txt v(vout) v(xdut.xana.xch.n3) v(xdut.run) v(ready) v(xdut.en) v(xdut.xana.xch.vbp) i(vdd) i(vddl)
.endc
.end
