leifilt tau1: first-section time constant of lf_core after an input step
* lf_core driven by lf_clkgen; CK, RUN and the input come through lf_lvlshift instances from 1.2 V
* bench sources (1 ns edges, 1 kohm), phase nets carry their estimated 100 fF of wire.  Every state
* starts at 0 (V), as benches/presets.inc's power-up says; at the first CK rising edge t0 RUN rises and VIN steps to VDD.  Node 1 is sampled
* just before every CK rising edge (end of phi2) for 64 clock periods; leifilt/measure/tau1_post.py checks
* that the phases never overlap and fits tau1 with the exact ladder equations (anti-alias RC
* included).

.include benches/presets.inc
.include benches/stim_tau1.inc

.include benches/constants.inc
.param t0 = 4u
.csparam t0 = {t0}

VDD vdd 0 pwl(0 0 0.2u {vdd})
VDDL vddl 0 pwl(0 0 0.2u {vddl})
* CLK (VCLK, benches/stim_tau1.inc): rising at t0 + n T
RCLK clk_s clk 1k
VRUN run_s 0 pwl(0 0 {t0+0.3n} 0 {t0+1.3n} {vddl})
RRUN run_s run 1k
VIN in_s 0 pwl(0 0 {t0} 0 {t0+1n} {vddl})
RIN in_s in 1k

* each input's wire from its 1.2 V driver (100 fF): without it the 1 kohm-fed input nodes had only
* their gates (~1 fF, 1 ps) and the run stopped with "timestep too small" at a CLK edge at ff_hot
CWCLK clk 0 100f
CWRUN run 0 100f
CWIN in 0 100f
XLSCK vddl vdd 0 clk ckh ckhb lf_lvlshift
XLSRUN vddl vdd 0 run runh runhb lf_lvlshift
XLSIN vddl vdd 0 in vinh vinhb lf_lvlshift
XCG vdd 0 ckh runh p1 p1b p2 p2b lf_clkgen
XCORE vdd 0 vinh runh runhb p1 p1b p2 p2b n1 n2 n3 lf_core
CWP1 p1 0 100f
CWP1B p1b 0 100f
CWP2 p2 0 100f
CWP2B p2b 0 100f
* the buffer's input on N3 (a gate) and its route
CWN3 n3 0 20f

* The corner's R_aa and unit capacitor, beside the core (the fit needs the corner's R_aa C:
* second review, case 1): 1 V across a copy of R_aa's ten rppd strips, and one Cu unit driven by a
* 12.5 kV/s ramp (6 nA); leifilt/measure/tau1_post.py takes R = 1 V / I and C = I / slope.
VRM rm 0 pwl(0 0 0.2u 1)
XRM01 rm rm1 0 rppd w={raa_strip_w} l={raa_strip_l} b=0 ps=0.18u
XRM02 rm1 rm2 0 rppd w={raa_strip_w} l={raa_strip_l} b=0 ps=0.18u
XRM03 rm2 rm3 0 rppd w={raa_strip_w} l={raa_strip_l} b=0 ps=0.18u
XRM04 rm3 rm4 0 rppd w={raa_strip_w} l={raa_strip_l} b=0 ps=0.18u
XRM05 rm4 rm5 0 rppd w={raa_strip_w} l={raa_strip_l} b=0 ps=0.18u
XRM06 rm5 rm6 0 rppd w={raa_strip_w} l={raa_strip_l} b=0 ps=0.18u
XRM07 rm6 rm7 0 rppd w={raa_strip_w} l={raa_strip_l} b=0 ps=0.18u
XRM08 rm7 rm8 0 rppd w={raa_strip_w} l={raa_strip_l} b=0 ps=0.18u
XRM09 rm8 rm9 0 rppd w={raa_strip_w} l={raa_strip_l} b=0 ps=0.18u
XRM10 rm9 0 0 rppd w={raa_strip_w} l={raa_strip_l} b=0 ps=0.18u
VCM cm 0 pwl(0 0 10u 0 250u 3)
XCM cm 0 cap_cmim w={cu_side} l={cu_side}

* states preset to 0 V (benches/presets.inc)
XPRENA xcore.na vdd lf_preset p=0
XPREN1 n1 vdd lf_preset p=0
XPREN2 n2 vdd lf_preset p=0
XPREN3 n3 vdd lf_preset p=0
XPRES1 xcore.s1 vdd lf_preset p=0
XPRES2 xcore.s2 vdd lf_preset p=0
XPRES3 xcore.s3 vdd lf_preset p=0

.save v(n1) v(p1) v(p2) v(p1b) v(p2b) i(vrm) i(vcm)

.control
set wr_singlescale
set wr_vecnames
tran 1u 256u 0 0.5u uic
let t0v = t0 + 0*time
wrdata tau1_rec.txt v(n1) v(p1) v(p2) v(p1b) v(p2b) i(vrm) i(vcm) t0v
.endc
.end
