leifilt func: the whole analog part filters the PWM at a duty step from 25 % to 50 %
* EN and RUN come from bench sources through the real level shifters (design review DR6); CLK, PWM,
* EN and RUN are 1.2 V-domain signals with 1 ns edges through 1 kohm.  States are preset to the
* model's 25 % periodic state at the first CK rising edge (t0), where RUN rises and the first phi1
* begins.  Frame 0 runs at 25 %, frames 1..8 at 50 %.  The post script compares the step of the
* output's frame mean (frame 8 against frame 0) with the ideal ladder's (leifilt/measure/func_post.py).
* Length: 9 frames = 288 clock periods.

.include benches/presets.inc
.include benches/stim_func.inc

.include benches/constants.inc
.param t0 = 4u
.csparam t0 = {t0}

VDD vdd 0 pwl(0 0 0.2u {vdd})
VDDL vddl 0 pwl(0 0 0.2u {vddl})
* CLK (VCLK, benches/stim_func.inc): rising at t0 + n T
RCLK clk_s clk 1k
* RUN rises 0.3 ns after the first CK rising edge, as a flop's output would
VRUN run_s 0 pwl(0 0 {t0+0.3n} 0 {t0+1.3n} {vddl})
RRUN run_s run 1k
VEN en_s 0 pwl(0 0 0.2u {vddl})
REN en_s en 1k
* PWM (VPWM, benches/stim_func.inc): 25 % in frame 0, 50 % from frame 1 on
RPWM pwm_s pwm 1k
* the inputs' wire from their 1.2 V drivers
CWCLK clk 0 100f
CWRUN run 0 100f
CWEN en 0 100f
CWPWM pwm 0 100f

XDUT vdd 0 vddl clk pwm en run vout lf_analog
* the VCO's control input
CLOAD vout 0 10p

XPRE xdut.xch.xcore.na xdut.xch.n1 xdut.xch.n2 xdut.xch.n3 xdut.xch.xcore.s1 xdut.xch.xcore.s2 xdut.xch.xcore.s3 vdd lf_state_p25

.save v(vout) v(xdut.xch.n3)

.control
set wr_singlescale
set wr_vecnames
tran 1u 1130.2u 0 0.5u uic
let t0v = t0 + 0*time
wrdata func_rec.txt v(vout) v(xdut.xch.n3) t0v
.endc
.end
