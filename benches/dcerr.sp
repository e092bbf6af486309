leifilt dcerr: DC error at 12.5, 25 and 50 % duty, and ripple, states preset
* Three channels of the analog part (lf_chan: PWM shifter, driver, core, buffer), one a duty, fed by
* one clock set (lf_clocks: CLK, RUN and EN shifters and lf_clkgen) and one bias (lf_bias), as one
* chip has one, from bench sources on 1.2 V levels, 1 ns edges, 1 kohm (the plan's Budgets and "CPU
* of the work beyond the specification": one clock set and one bias for the copies).  Each
* channel's states are preset to the model's periodic state for its duty at the first CK rising
* edge t0, where RUN rises and the first phi1 begins (design review DR4).  Duties: 12.5, 25, 50 %
* on the clock grid; the off-grid duty of design review DR2 is the dcoff bench (nominal runs only).
* 44 clock periods at the project's reltol 1e-4: leifilt/measure/dcerr_post.py turns the drift over the
* 32-period window from period 12 into the settled DC error through the frame map, and takes the
* ripple of the 50 % channel's periodic part over that window.

.include benches/presets.inc
.include benches/stim_dcerr.inc

.include benches/constants.inc
.param t0 = 4u
.csparam t0 = {t0}

VDD vdd 0 pwl(0 0 0.2u {vdd})
VDDL vddl 0 pwl(0 0 0.2u {vddl})
* CLK (VCLK) and the three PWM sources (VP1..VP3) are in benches/stim_dcerr.inc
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

X1 pwm1 vdd vddl runh runhb enh enhb vbp p1 p1b p2 p2b vout1 dcase
X2 pwm2 vdd vddl runh runhb enh enhb vbp p1 p1b p2 p2b vout2 dcase
X3 pwm3 vdd vddl runh runhb enh enhb vbp p1 p1b p2 p2b vout3 dcase

XPRE1 x1.xch.xcore.na x1.xch.n1 x1.xch.n2 x1.xch.n3 x1.xch.xcore.s1 x1.xch.xcore.s2 x1.xch.xcore.s3 vdd lf_state_p125
XPRE2 x2.xch.xcore.na x2.xch.n1 x2.xch.n2 x2.xch.n3 x2.xch.xcore.s1 x2.xch.xcore.s2 x2.xch.xcore.s3 vdd lf_state_p25
XPRE3 x3.xch.xcore.na x3.xch.n1 x3.xch.n2 x3.xch.n3 x3.xch.xcore.s1 x3.xch.xcore.s2 x3.xch.xcore.s3 vdd lf_state_p50

.save v(vout1) v(x1.xch.xcore.na) v(x1.xch.n1) v(x1.xch.n2) v(x1.xch.n3)
.save v(vout2) v(x2.xch.xcore.na) v(x2.xch.n1) v(x2.xch.n2) v(x2.xch.n3)
.save v(vout3) v(x3.xch.xcore.na) v(x3.xch.n1) v(x3.xch.n2) v(x3.xch.n3)

.control
set wr_singlescale
set wr_vecnames
tran 1u 177.1u 0 0.5u uic
let t0v = t0 + 0*time
wrdata dcerr_rec.txt v(vout1) v(x1.xch.xcore.na) v(x1.xch.n1) v(x1.xch.n2) v(x1.xch.n3) v(vout2) v(x2.xch.xcore.na) v(x2.xch.n1) v(x2.xch.n2) v(x2.xch.n3) v(vout3) v(x3.xch.xcore.na) v(x3.xch.n1) v(x3.xch.n2) v(x3.xch.n3) t0v
.endc
.end
