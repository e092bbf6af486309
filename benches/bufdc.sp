bufdc: unity-gain offset of the lf_ota buffer over its input range, into 10 pF
* Hand-written bench.  lf_bias + lf_ota, OUT tied to INN, 10 pF on OUT; INP from a DC source swept
* from 0.37 V to 1.85 V in 5 mV steps (operating points; the buffer's own systematic offset, no
* mismatch unless a sample draws it).  vos = V(OUT) - V(INP).
* Printed (mV): vos_lo_mv at 12.5 % of VDD (the bottom of the working range), vos_mid_mv at
* 31.25 % (its centre), vos_hi_mv at 50 % (its top), diff_mv = vos_lo_mv - vos_mid_mv, and
* spread_mv, the largest minus the smallest vos over the whole sweep.
.include ip/lf_bias.spice
.include ip/lf_ota.spice

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
XB vdd 0 en enb vbp lf_bias
XO vdd 0 en enb vbp inp out out lf_ota
VIN inp 0 1
CL out 0 10p

.control
dc vin 0.37 1.85 5m
let vos = 1000*(v(out)-v(inp))
let vsup = v(vdd)
let xlo = 0.125*vsup[0]
let xmid = 0.3125*vsup[0]
let xhi = 0.5*vsup[0]
meas dc vos_lo_mv find vos at=$&xlo
meas dc vos_mid_mv find vos at=$&xmid
meas dc vos_hi_mv find vos at=$&xhi
let diff = vos_lo_mv - vos_mid_mv
let spread = vecmax(vos) - vecmin(vos)
echo "diff_mv = $&diff"
echo "spread_mv = $&spread"
.endc
.end
