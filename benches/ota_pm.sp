ota_pm: loop gain of the drawn lf_ota alone as a unity-gain buffer into 10 pF, inputs at 12.5 % and 50 % of VDD
* Hand-written bench, after benches/pm.sp, with the bias from a bench source in place of lf_bias:
* each copy's VBP is a bench diode of lf_bias's PMOS unit (w 4 um, l 2 um) carrying 1.36 uA, the
* bias's nominal current (tt, ip/lf_bias.spice), so the tail and second stage run at 2 and 7
* units of it as in the whole circuit.  The feedback OUT -> INN is broken for AC by a 1 GH
* inductor (closed at DC, so the operating point is the buffer's own) and the test signal enters
* INN through a 1 F capacitor; T = -v(out)/v(inn), and the phase margin is 180 deg + phase(T)
* where |T| = 1.  OUT carries the VCO's 10 pF; INP sees the ladder's node N3 (38 pF) fed from a
* DC source through 1 MOhm.  ENH/ENHB at VDD/0.  Prints pm_lo_deg, pm_hi_deg, pm_deg (the worse),
* gbw_mhz (at the worse point), a0_*_db and, from the operating point, vos_*_mv.

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0

* --- input at 12.5 % of VDD ---
IB1 vbp1 0 1.36u
XD1 vbp1 vbp1 vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XO1 vdd 0 en enb vbp1 inp1 inn1 out1 lf_ota
VI1 src1 0 {0.125*vdd}
RI1 src1 inp1 1meg
CI1 inp1 0 38p
LB1 out1 inn1 1e9
CB1 ac1 inn1 1
VAC1 ac1 0 dc 0 ac 1
CL1 out1 0 10p

* --- input at 50 % of VDD ---
IB2 vbp2 0 1.36u
XD2 vbp2 vbp2 vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XO2 vdd 0 en enb vbp2 inp2 inn2 out2 lf_ota
VI2 src2 0 {0.5*vdd}
RI2 src2 inp2 1meg
CI2 inp2 0 38p
LB2 out2 inn2 1e9
CB2 ac2 inn2 1
VAC2 ac2 0 dc 0 ac 1
CL2 out2 0 10p

.control
op
let vos_lo = 1000*(v(out1)-v(inp1))
let vos_hi = 1000*(v(out2)-v(inp2))
echo "vos_lo_mv = $&vos_lo"
echo "vos_hi_mv = $&vos_hi"
ac dec 50 10 100meg
let t_lo = -v(out1)/v(inn1)
let t_hi = -v(out2)/v(inn2)
let mag_lo = db(t_lo)
let mag_hi = db(t_hi)
let ph_lo = 180/pi*cph(t_lo)
let ph_hi = 180/pi*cph(t_hi)
meas ac a0_lo_db find mag_lo at=10
meas ac a0_hi_db find mag_hi at=10
meas ac fu_lo_hz when mag_lo=0
meas ac fu_hi_hz when mag_hi=0
meas ac phu_lo_deg find ph_lo at=fu_lo_hz
meas ac phu_hi_deg find ph_hi at=fu_hi_hz
let pm_lo = 180+phu_lo_deg
let pm_hi = 180+phu_hi_deg
if pm_lo < pm_hi
  let pm = pm_lo
  let gbw = fu_lo_hz/1e6
else
  let pm = pm_hi
  let gbw = fu_hi_hz/1e6
end
echo "pm_lo_deg = $&pm_lo"
echo "pm_hi_deg = $&pm_hi"
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
.endc
.end
