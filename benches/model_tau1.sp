leifilt model bench: the first section's step response on the extracted core, 64 clock periods
* Run by leifilt/measure/model_bench.py, which puts signoff's header and cell netlist in place of the two
* include lines and writes model_clk.inc.  As the tau1 bench, shorter: lf_core driven by lf_clkgen, CK, RUN and the input
* through lf_lvlshift from 1.2 V bench sources (1 ns edges, 1 kohm, 100 fF of wire); phase nets
* carry their estimated 100 fF.  Every state starts at 0 V; at the first CK rising edge t0 RUN rises
* and VIN steps to VDD.  Node 1 is sampled just before every CK rising edge for 64 periods (as the tau1 bench) and
* fitted with the exact ladder equations on the capacitances and R_aa that benches/model_caps.sp
* measured at the same corner and sample.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.include benches/constants.inc
.param t0 = 4u

* POWER-UP: a state node pulled to p x VDD through 1 mS, faded to nothing by 1 us (switches open)
.subckt model_preset N VDD p=0
BPRE N 0 i = 1m * (v(N) - {p} * v(VDD)) * max(0, min(1, (1u - time) / 0.1u))
.ends model_preset

* SUPPLIES AND INPUTS
VDD vdd 0 pwl(0 0 0.2u {vdd})
VDDL vddl 0 pwl(0 0 0.2u {vddl})
* CLK: rising at t0 + n T (model_clk.inc, written beside the deck by leifilt/measure/model_bench.py)
.include model_clk.inc
RCLK clk_s clk 1k
VRUN run_s 0 pwl(0 0 {t0+0.3n} 0 {t0+1.3n} {vddl})
RRUN run_s run 1k
VIN in_s 0 pwl(0 0 {t0} 0 {t0+1n} {vddl})
RIN in_s in 1k
CWCLK clk 0 100f
CWRUN run 0 100f
CWIN in 0 100f

* DUT
XLSCK vddl vdd 0 clk ckh ckhb lf_lvlshift
XLSRUN vddl vdd 0 run runh runhb lf_lvlshift
XLSIN vddl vdd 0 in vinh vinhb lf_lvlshift
XCG vdd 0 ckh runh p1 p1b p2 p2b lf_clkgen
XCORE vdd 0 vinh runh runhb p1 p1b p2 p2b n1 n2 n3 lf_core
CWP1 p1 0 100f
CWP1B p1b 0 100f
CWP2 p2 0 100f
CWP2B p2b 0 100f
CWN3 n3 0 20f

* STATES AT 0 V
XPRENA xcore.na vdd model_preset p=0
XPREN1 n1 vdd model_preset p=0
XPREN2 n2 vdd model_preset p=0
XPREN3 n3 vdd model_preset p=0
XPRES1 xcore.s1 vdd model_preset p=0
XPRES2 xcore.s2 vdd model_preset p=0
XPRES3 xcore.s3 vdd model_preset p=0

.save v(n1) v(p1) v(p2) v(p1b) v(p2b)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* t0 + 64 T + 1 us
tran 1u 255u 0 0.5u uic
wrdata model_tau1_rec.txt v(n1) v(p1) v(p2) v(p1b) v(p2b)
.endc
.end
