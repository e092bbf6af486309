lvlshift: shift delay and rise/fall skew of lf_lvlshift alone, loaded as its heaviest instance
* IN on VDDL levels (1 ns edges through 1 kohm, as the sequencer's flop drives it), one rising and
* one falling edge, each followed by half a period of 100 ns.  The load is the RUN instance's:
* RUNH (OUT) and RUNHB (OUTB) each with 20 fF of route and the hv gates they drive in lf_clkgen,
* lf_pwmdrv and lf_core's isolation gate, as MOS gates with source and drain on their rail.
* Printed: lvlshift_delay_ns (largest of the four delays, IN at VDDL/2 to OUT or OUTB at VDD/2),
* lvlshift_skew_ns (largest rise-fall difference of one output), each delay, and vddl_v (the
* VDDL that the run used).

.include ip/lf_lvlshift.spice

.param tper=100n

Vdd vdd 0 {vdd}
Vdl vddl 0 {vddl}
Vin ins 0 PULSE(0 {vddl} {tper/4} 1n 1n {tper/2-1n} {tper})
Rin ins in 1k

XDUT vddl vdd 0 in out outb lf_lvlshift

* ROUTE
Cwo out 0 20f
Cwob outb 0 20f
* RUNH's GATES: lf_clkgen XR1P, XR1N; lf_pwmdrv XNA2, XNA4, XMN2 (2 fingers), XMXN; lf_tgiso XMN
XLP1 vdd out vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
XLN1 0 out 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
XLP2 vdd out vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
XLN2 0 out 0 0 sg13_hv_nmos w=4u l=0.45u ng=1
XLN3 0 out 0 0 sg13_hv_nmos w=12u l=0.45u ng=2
XLP3 vdd out vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XLN4 0 out 0 0 sg13_hv_nmos w=1.2u l=0.45u ng=1
* RUNHB's GATES: lf_pwmdrv XNO2 (2 fingers), XMP2 (8 fingers), XMXP, XNO4; lf_tgiso XMP
XBP1 vdd outb vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2
XBP2 vdd outb vdd vdd sg13_hv_pmos w=47u l=0.45u ng=8
XBN1 0 outb 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
XBN2 0 outb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XBP3 vdd outb vdd vdd sg13_hv_pmos w=2.4u l=0.45u ng=1

.save v(in) v(out) v(outb) v(vddl) v(vdd)

.tran 10p {2*tper}
.control
run
let vl_half = v(vddl)[0] / 2
let vh_half = v(vdd)[0] / 2
meas tran d_out_r trig v(in) val=$&vl_half rise=1 targ v(out) val=$&vh_half rise=1
meas tran d_out_f trig v(in) val=$&vl_half fall=1 targ v(out) val=$&vh_half fall=1
meas tran d_outb_f trig v(in) val=$&vl_half rise=1 targ v(outb) val=$&vh_half fall=1
meas tran d_outb_r trig v(in) val=$&vl_half fall=1 targ v(outb) val=$&vh_half rise=1
let vddl_v = v(vddl)[0]
let d_out_r_ns = d_out_r * 1e9
let d_out_f_ns = d_out_f * 1e9
let d_outb_r_ns = d_outb_r * 1e9
let d_outb_f_ns = d_outb_f * 1e9
let lvlshift_delay_ns = d_out_r_ns
if d_out_f_ns > lvlshift_delay_ns
  let lvlshift_delay_ns = d_out_f_ns
end
if d_outb_r_ns > lvlshift_delay_ns
  let lvlshift_delay_ns = d_outb_r_ns
end
if d_outb_f_ns > lvlshift_delay_ns
  let lvlshift_delay_ns = d_outb_f_ns
end
let lvlshift_skew_ns = abs(d_out_r_ns - d_out_f_ns)
if abs(d_outb_r_ns - d_outb_f_ns) > lvlshift_skew_ns
  let lvlshift_skew_ns = abs(d_outb_r_ns - d_outb_f_ns)
end
print d_out_r_ns d_out_f_ns d_outb_r_ns d_outb_f_ns
print lvlshift_delay_ns lvlshift_skew_ns vddl_v
.endc
.end
