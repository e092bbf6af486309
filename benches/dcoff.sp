leifilt dcoff: DC error at 40 % duty with the PWM edges off the clock grid, states preset
* One channel of the analog part (lf_chan) on its clock set (lf_clocks) and bias (lf_bias), as the
* dcerr bench's channels: 40 % duty (12.8 periods high) rising 0.37 T after a CK edge (design review DR2), states
* preset to the model's periodic state at t0, 44 clock periods at the project's reltol 1e-4;
* leifilt/measure/dcerr_post.py converts the drift over the 32-period window from period 12 into the
* settled DC error through the frame map.  Its row is judged on nominal runs, so it runs 3 times
* where dcerr runs 27.

.include benches/presets.inc
.include benches/stim_dcoff.inc

.include benches/constants.inc
.param t0 = 4u
.csparam t0 = {t0}

VDD vdd 0 pwl(0 0 0.2u {vdd})
VDDL vddl 0 pwl(0 0 0.2u {vddl})
* CLK (VCLK) and the PWM source (VP4) are in benches/stim_dcoff.inc
RCLK clk_s clk 1k
VRUN run_s 0 pwl(0 0 {t0+0.3n} 0 {t0+1.3n} {vddl})
RRUN run_s run 1k
VEN en_s 0 pwl(0 0 0.2u {vddl})
REN en_s en 1k
CWCLK clk 0 100f
CWRUN run 0 100f
CWEN en 0 100f

XCLK vdd 0 vddl clk en run runh runhb enh enhb p1 p1b p2 p2b lf_clocks
XBIAS vdd 0 enh enhb vbp lf_bias

.subckt dcase pwm_s vdd vddl runh runhb enh enhb vbp p1 p1b p2 p2b vout
RPWM pwm_s pwm 1k
CWPWM pwm 0 100f
XCH vdd 0 vddl pwm runh runhb enh enhb vbp p1 p1b p2 p2b vout lf_chan
CLOAD vout 0 10p
.ends dcase

X4 pwm4 vdd vddl runh runhb enh enhb vbp p1 p1b p2 p2b vout4 dcase

XPRE4 x4.xch.xcore.na x4.xch.n1 x4.xch.n2 x4.xch.n3 x4.xch.xcore.s1 x4.xch.xcore.s2 x4.xch.xcore.s3 vdd lf_state_p40o

.save v(vout4) v(x4.xch.xcore.na) v(x4.xch.n1) v(x4.xch.n2) v(x4.xch.n3)

.control
set wr_singlescale
set wr_vecnames
tran 1u 177.1u 0 0.5u uic
let t0v = t0 + 0*time
wrdata dcoff_rec.txt v(vout4) v(x4.xch.xcore.na) v(x4.xch.n1) v(x4.xch.n2) v(x4.xch.n3) t0v
.endc
.end
