leifilt core_tau1: first-section time constant of the drawn lf_core alone (extracted)
* The core alone, its phases from bench sources: 1 ns edges through 1 kohm with 100 fF of wire,
* non-overlapping with the 25 ns gap that lf_clkgen makes (phi1 while CK would be high, phi2 while
* low), all open until t0 (RUN-like start: the first phase is a whole phi1 from t0).  RUNH follows
* VDD and RUNHB stays low from the start (the isolation gate closed), through 1 kohm with 100 fF of
* wire as the phases.  VIN steps from 0 to VDD at t0 through a 1 kohm source (0.26 % of R_aa,
* counted in the fit).  Every state starts at 0 V (the bench's presets below).  Node 1 is sampled just before every period boundary (end of
* phi2) for 64 clock periods; leifilt/measure/core_tau1_post.py checks that the phases never overlap and
* fits tau1 with the exact ladder equations (anti-alias RC included).

.include ip/lf_tgate.spice
.include ip/lf_tgiso.spice
.include ip/lf_core.spice

* PRESET: pulls a state node to p x VDD through 1 mS, held until 0.9 us, faded out by 1.0 us
.subckt lf_preset N VDD p=0
BPRE N 0 i = 1m * (v(N) - {p} * v(VDD)) * max(0, min(1, (1u - time) / 0.1u))
.ends lf_preset

.include benches/constants.inc
.param t0 = 4u
.csparam t0 = {t0}
.param gap = 25n
.param rsrc = 1k

* SUPPLY
VDD vdd 0 pwl(0 0 0.2u {vdd})

* PHASES: unit pulses (0..1) scaled by VDD; phi1 rises gap after each boundary and falls at the
* half period, phi2 rises gap after the half period and falls at the next boundary
VC1 c1 0 pulse(0 1 {t0+gap} 1n 1n {tck/2-gap-2n} {tck})
VC2 c2 0 pulse(0 1 {t0+tck/2+gap} 1n 1n {tck/2-gap-2n} {tck})
BP1 p1_s 0 v = v(vdd) * v(c1)
BP1B p1b_s 0 v = v(vdd) * (1 - v(c1))
BP2 p2_s 0 v = v(vdd) * v(c2)
BP2B p2b_s 0 v = v(vdd) * (1 - v(c2))
RP1 p1_s p1 1k
RP1B p1b_s p1b 1k
RP2 p2_s p2 1k
RP2B p2b_s p2b 1k
CWP1 p1 0 100f
CWP1B p1b 0 100f
CWP2 p2 0 100f
CWP2B p2b 0 100f

* RUN (high side): the isolation gate closed from the start
BRUNH runh_s 0 v = v(vdd)
VRUNHB runhb_s 0 0
RRUNH runh_s runh 1k
RRUNHB runhb_s runhb 1k
CWRUNH runh 0 100f
CWRUNHB runhb 0 100f

* INPUT: step to VDD at t0 through the source impedance
BIN in_s 0 v = v(vdd) * (time > {t0+1n} ? 1 : (time > {t0} ? (time - {t0}) / 1n : 0))
RIN in_s vin {rsrc}

XCORE vdd 0 vin runh runhb p1 p1b p2 p2b n1 n2 n3 lf_core
* the buffer's input on N3 and its route
CWN3 n3 0 20f

* CORNER COPIES: 1 V across a copy of R_aa's ten rppd strips, one Cu unit on a 12.5 kV/s ramp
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

* PRESETS: every state at 0 V until 1 us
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
wrdata core_tau1_rec.txt v(n1) v(p1) v(p2) v(p1b) v(p2b) i(vrm) i(vcm) t0v
.endc
.end
