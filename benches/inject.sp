inject: charge left by one lf_tgate opening, driven by lf_clkgen's own edges
* CLK (256 kHz, VDDL levels, 1 ns edges, 1 kohm) -> lf_lvlshift -> lf_clkgen, RUN through its own
* lf_lvlshift, high from 0.1 us (before the first CLK edge: phi2 starts then, with CK low).
* Each phase's nets carry three lf_tgate, as in the ladder: two under test and one plain load,
* plus 100 fF of route each.
* A switch under test joins A (the held node: 38 pF, ideal) to B (the switched unit: one 0.5 pF
* cap_cmim).  B also carries the ladder's second switch, the one of the other phase, held open
* (its gates on the rails) with its own 38 pF held node.  Every node starts at the level (12.5 %
* or 50 % of VDD) from its initial condition, held there through 1 Gohm, which moves B by less than
* 0.001 fC in the 500 ns after an opening (time constant 0.5 ms on B).
* The phi1 switches open at the first CLK falling edge, the phi2 switches at the next rising edge.
* After each opening, 500 ns later (the dummies' turn-on included, every edge long settled):
*   B side: Cu*(V_B - V_A)        (Cu: one cap_cmim unit, measured in this deck at the corner)
*   A side: C_A*(V_A - V_A before the opening)
* Printed (fC, signed; worst = largest magnitude):
*   q_res_fc       worst B-side residual of the two phases at 12.5 % (the 'injection' row)
*   q_res_held_fc  worst A-side residual of the two phases at 12.5 % (the next closing of the
*                  same switch draws its channel back from A and B joined, mostly from A, so
*                  per clock the ladder keeps B's share and about Cu/C_A of A's)
*   q_res_50_fc    worst B-side residual of the two phases at 50 %
*   q_res_p1_fc, q_res_p2_fc   B-side residual at 12.5 % of the phi1 and of the phi2 switch
* and, informative: cu_ff (Cu at the corner), c_b_ff (junction, overlap and dummy capacitance on B
* with the switch open, at 12.5 %), ron_mid_kohm and ron_cu_ns (switch resistance at VDD/2 and
* its product with Cu).

.include ip/lf_lvlshift.spice
.include ip/lf_clkgen.spice
.include ip/lf_tgate.spice

.include benches/constants.inc
.include benches/states.inc
.param lo={0.125*vdd}
.param hi={0.5*vdd}

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vlo vlo 0 {lo}
Vhi vhi 0 {hi}

* CLK: low until 0.5 us, then 256 kHz; falling edge at 0.5 us + T/2, rising again at 0.5 us + T
Vclk clks 0 PULSE(0 {vddl} 0.5u 1n 1n {tck/2-1n} {tck})
Rclk clks clk 1k
* RUN low at the operating point (both phases off, a well-defined start), high from 0.1 us
Vrun runs 0 PWL(0 0 0.1u 0 0.101u {vddl})
Rrun runs run 1k
* the inputs' wire from their 1.2 V drivers: without it the op failed at fs, -40 C, 3.6 V
* ("trouble with node clk", make crossings), as the whole-circuit benches did before
Cwclkin clk 0 100f
Cwrunin run 0 100f
XLSCK vddl vdd 0 clk ckh ckhb lf_lvlshift
XLSRUN vddl vdd 0 run runh runhb lf_lvlshift
Cwck ckh 0 20f
Cwrun runh 0 20f

XCG vdd 0 ckh runh p1 p1b p2 p2b lf_clkgen
Cwp1 p1 0 100f
Cwp1b p1b 0 100f
Cwp2 p2 0 100f
Cwp2b p2b 0 100f

* ---- phi1 switch under test at 12.5 %: A a1l, B b1l; the open phi2 switch to a1lx
XT1L a1l b1l p1 p1b vdd 0 lf_tgate
XT1LX a1lx b1l 0 vdd vdd 0 lf_tgate
CA1L a1l 0 38p
CA1LX a1lx 0 38p
XCB1L b1l 0 cap_cmim w={cu_side} l={cu_side}
RA1L a1l vlo 1g
RA1LX a1lx vlo 1g
RB1L b1l vlo 1g
* ---- phi2 switch under test at 12.5 %
XT2L a2l b2l p2 p2b vdd 0 lf_tgate
XT2LX a2lx b2l 0 vdd vdd 0 lf_tgate
CA2L a2l 0 38p
CA2LX a2lx 0 38p
XCB2L b2l 0 cap_cmim w={cu_side} l={cu_side}
RA2L a2l vlo 1g
RA2LX a2lx vlo 1g
RB2L b2l vlo 1g
* ---- phi1 switch under test at 50 %
XT1H a1h b1h p1 p1b vdd 0 lf_tgate
XT1HX a1hx b1h 0 vdd vdd 0 lf_tgate
CA1H a1h 0 38p
CA1HX a1hx 0 38p
XCB1H b1h 0 cap_cmim w={cu_side} l={cu_side}
RA1H a1h vhi 1g
RA1HX a1hx vhi 1g
RB1H b1h vhi 1g
* ---- phi2 switch under test at 50 %
XT2H a2h b2h p2 p2b vdd 0 lf_tgate
XT2HX a2hx b2h 0 vdd vdd 0 lf_tgate
CA2H a2h 0 38p
CA2HX a2hx 0 38p
XCB2H b2h 0 cap_cmim w={cu_side} l={cu_side}
RA2H a2h vhi 1g
RA2HX a2hx vhi 1g
RB2H b2h vhi 1g
* ---- third switch on each phase: plain load (10 pF held node, one unit)
XT1X a1x b1x p1 p1b vdd 0 lf_tgate
CA1X a1x 0 10p
XCB1X b1x 0 cap_cmim w={cu_side} l={cu_side}
RA1X a1x vlo 1g
RB1X b1x vlo 1g
XT2X a2x b2x p2 p2b vdd 0 lf_tgate
CA2X a2x 0 10p
XCB2X b2x 0 cap_cmim w={cu_side} l={cu_side}
RA2X a2x vlo 1g
RB2X b2x vlo 1g

* ---- Cu at the corner: one unit driven by a 1 V/us ramp (I = Cu * 1e6)
Vcu cus 0 PWL(0 0 1u 0 2u 1)
XCU cus 0 cap_cmim w={cu_side} l={cu_side}
* ---- capacitance on B of an open switch at 12.5 %: B ramped 0.1 V in 1 us
Vcb cbs 0 PWL(0 {lo} 1u {lo} 2u {lo+0.1})
XTCB vlo cbs 0 vdd vdd 0 lf_tgate
* ---- Ron at VDD/2: a closed switch with 10 mV across it
Vra ras 0 {hi}
Vrb rbs 0 {hi+0.01}
XTR ras rbs vdd 0 vdd 0 lf_tgate

* START: every held and switched node at its level, the rest from 0 (uic), and pulled to its
* level (lf_preset, benches/states.inc: 1 mS, released from 0.9 to 1.0 us, before phi1's opening
* at 2.45 us) so that the units' inner nodes charge from the bench, not from the held nodes.  With
* the drawn lf_clkgen's extraction the operating point failed at tt and its transient fallback left
* the held nodes near 0 V (1 Gohm into 38 pF settles in ms): the switches were measured at the
* wrong level.
.ic v(a1l)={lo} v(b1l)={lo} v(a1lx)={lo} v(a2l)={lo} v(b2l)={lo} v(a2lx)={lo} v(a1x)={lo} v(b1x)={lo}
+ v(a2x)={lo} v(b2x)={lo} v(a1h)={hi} v(b1h)={hi} v(a1hx)={hi} v(a2h)={hi} v(b2h)={hi} v(a2hx)={hi}
XPA1L a1l vdd lf_preset p=0.125
XPB1L b1l vdd lf_preset p=0.125
XPA1LX a1lx vdd lf_preset p=0.125
XPA2L a2l vdd lf_preset p=0.125
XPB2L b2l vdd lf_preset p=0.125
XPA2LX a2lx vdd lf_preset p=0.125
XPA1X a1x vdd lf_preset p=0.125
XPB1X b1x vdd lf_preset p=0.125
XPA2X a2x vdd lf_preset p=0.125
XPB2X b2x vdd lf_preset p=0.125
XPA1H a1h vdd lf_preset p=0.5
XPB1H b1h vdd lf_preset p=0.5
XPA1HX a1hx vdd lf_preset p=0.5
XPA2H a2h vdd lf_preset p=0.5
XPB2H b2h vdd lf_preset p=0.5
XPA2HX a2hx vdd lf_preset p=0.5

.save v(p1) v(p1b) v(p2) v(p2b) v(vdd) v(vlo) v(vhi)
.save v(a1l) v(b1l) v(a2l) v(b2l) v(a1h) v(b1h) v(a2h) v(b2h)
.save vcu#branch vcb#branch vrb#branch

.control
tran 1n 5u uic
* phi1 opens after the CLK falling edge at 0.5 us + T/2 = 2.453 us; phi2 after 0.5 us + T = 4.406 us
let tf = 0.5e-6 + tck/2
let tr = 0.5e-6 + tck
let tm1 = tf + 0.5e-6
let tm2 = tr + 0.5e-6
meas tran cu_i avg vcu#branch from=1.3u to=1.9u > /dev/null
meas tran cb_i avg vcb#branch from=1.3u to=1.9u > /dev/null
meas tran ron_i find vrb#branch at=1.9u > /dev/null
meas tran a1l_0 find v(a1l) at=2.45u > /dev/null
meas tran a1l_1 find v(a1l) at=2.953u > /dev/null
meas tran b1l_1 find v(b1l) at=2.953u > /dev/null
meas tran a1h_0 find v(a1h) at=2.45u > /dev/null
meas tran a1h_1 find v(a1h) at=2.953u > /dev/null
meas tran b1h_1 find v(b1h) at=2.953u > /dev/null
meas tran a2l_0 find v(a2l) at=4.403u > /dev/null
meas tran a2l_1 find v(a2l) at=4.906u > /dev/null
meas tran b2l_1 find v(b2l) at=4.906u > /dev/null
meas tran a2h_0 find v(a2h) at=4.403u > /dev/null
meas tran a2h_1 find v(a2h) at=4.906u > /dev/null
meas tran b2h_1 find v(b2h) at=4.906u > /dev/null
* the phases must have switched as planned: phi1 off at 2.953 us, phi2 off at 4.906 us, and both
* on somewhere before, and the held nodes at their levels; otherwise the figures are voided
* (forced to 99 fC)
meas tran p1_on max v(p1) from=0.6u to=2.4u > /dev/null
meas tran p2_on max v(p2) from=2.6u to=4.35u > /dev/null
meas tran p1_m1 find v(p1) at=2.953u > /dev/null
meas tran p2_m2 find v(p2) at=4.906u > /dev/null
let vddv = mean(v(vdd))
let ok = (p1_on gt 0.9*vddv) & (p2_on gt 0.9*vddv) & (p1_m1 lt 0.1*vddv) & (p2_m2 lt 0.1*vddv)
* and every held node at its level (within 1 mV) before its opening
let lov = mean(v(vlo))
let hiv = mean(v(vhi))
let lvl_ok = (abs(a1l_0 - lov) lt 1m) & (abs(a2l_0 - lov) lt 1m) & (abs(a1h_0 - hiv) lt 1m) & (abs(a2h_0 - hiv) lt 1m)
let ok = ok & lvl_ok

let cu = -cu_i/1e6
let q1l = cu*(b1l_1 - a1l_1)*1e15
let q2l = cu*(b2l_1 - a2l_1)*1e15
let q1h = cu*(b1h_1 - a1h_1)*1e15
let q2h = cu*(b2h_1 - a2h_1)*1e15
let h1l = 38e-12*(a1l_1 - a1l_0)*1e15
let h2l = 38e-12*(a2l_1 - a2l_0)*1e15
let q_res = q1l
if abs(q2l) gt abs(q1l)
  let q_res = q2l
end
let q_held = h1l
if abs(h2l) gt abs(h1l)
  let q_held = h2l
end
let q_50 = q1h
if abs(q2h) gt abs(q1h)
  let q_50 = q2h
end
if ok eq 0
  let q_res = 99
  let q_held = 99
  let q_50 = 99
end
let cu_ff = cu*1e15
let c_b_ff = -cb_i/1e5*1e15
let ron_mid_kohm = 0.01/(-ron_i)/1e3
let ron_cu_ns = 0.01/(-ron_i)*cu*1e9
echo "q_res_fc = $&q_res"
echo "q_res_held_fc = $&q_held"
echo "q_res_50_fc = $&q_50"
echo "q_res_p1_fc = $&q1l"
echo "q_res_p2_fc = $&q2l"
echo "q_res_50_p1_fc = $&q1h"
echo "q_res_50_p2_fc = $&q2h"
echo "cu_ff = $&cu_ff"
echo "c_b_ff = $&c_b_ff"
echo "ron_mid_kohm = $&ron_mid_kohm"
echo "ron_cu_ns = $&ron_cu_ns"
.endc
.end
