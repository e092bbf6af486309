leak: the held nodes' leakage asleep (NA, N1-N3), lf_pwmdrv and lf_core in the sleep state, 25 ms
* Each copy is the PWM path of lf_chan (lf_pwmdrv -> lf_core) held asleep from the start: RUNH low,
* RUNHB high, both phases open (P1, P2 low; P1B, P2B high), the driver three-state, its input IN
* (the PWM shifter's output) through 1 kohm.  Two stops:
*   hi: PWM stopped high (the sleep bench's case): IN and VIN at VDD, NA at 0.841 VDD (2.776 V at
*       3.3 V: the sleep bench's NA at the stop, tt, 85 C)
*       and N1, N2, N3 (S1..S3 beside them) at 0.479, 0.500, 0.500 VDD (50 % duty)
*   lo: PWM stopped low at 12.5 % duty just before its rise: IN and VIN at 0, NA at its lowest,
*       0.0195 VDD, N1, N2, N3 at 0.115, 0.125, 0.125 VDD (the ideal ladder's periodic state,
*       benches/states.inc, lf_state_p125).  NA lowest is the isolation PMOS's worst case: its
*       gate at VDD over a drain near 0 V draws gate-induced drain leakage into NA.
* Every node is held at its level through 1 mS for the operating point and released from 2.0 to
* 2.1 us; then nothing holds it, and VIN floats where the driver's leakages take it.  25 ms
* asleep (the plan's long idle, Integration data), the step capped at 20 us (design review W5).
*
* GROUND AT THE HELD NODE.  The kit's cap_cmim is 55 mohm in series with its capacitance.  At a node
* of V volts ngspice resolves the current through such a resistor only to about eps x V / 55 mohm
* (0.01 pA a unit at 2.8 V), and 180 units add it up: 180 bare cap_cmim units at 2.78 V, nothing
* else on the node, drift +10.3 mV in 25 ms (tt, 85 C, tmax 20 us), as if 37 pA flowed in, and this
* deck with ngspice's ground at 0 V read NA's leakage anywhere from -13 to +57 pA as tmax (5 us to
* 2.5 ms) or the solver (SPARSE, KLU) changed (doc/notes_na_leak.md).  Round-off scales with
* the node's potential, so each copy takes ngspice's ground at the level of the node it judges:
* its VDD and VSS are (1 - r) VDD and -r VDD, with r NA's level in the NA copies and N2's level
* (0.5 hi, 0.125 lo) in the N copies.  Every voltage across every device is as before.
*
* The record (leak_rec.txt): each judged node against ground (near 0 V), VIN against the copy's
* VSS, and Cu (one cap_cmim at the corner, from a ramp).  leifilt/measure/leak_post.py prints the
* leakage in pA, C x (V(25 ms) - V(2.1 us)) / (25 ms - 2.1 us), C = 180 Cu at NA and 76 Cu at each N
* (the wiring's few tenths of a percent left out), signed, positive into the node; the worst of
* the two stops for the rows.

.include ip/lf_pwmdrv.spice
.include ip/lf_core.spice
.include benches/constants.inc

* hold a node at p of the copy's supply through 1 mS until 2.0 us, faded out by 2.1 us
.subckt leak_hold N VSSX VDDX p=0
BH N 0 i = 1m * (v(N) - v(VSSX) - {p} * (v(VDDX) - v(VSSX))) * max(0, min(1, (2.1u - time) / 0.1u))
.ends leak_hold

* one copy asleep; r: the share of VDD that sits at ngspice's ground; pin: IN's level (1 or 0);
* pa, pn1..pn3: NA's and N1-N3's levels at the stop, as shares of VDD
.subckt leak_copy NA N1 N2 N3 VIN VSSX r=0.5 pin=1 pa=0.841 pn1=0.479 pn2=0.5 pn3=0.5
VDDS vddx 0 {(1 - r) * vdd}
VSSS VSSX 0 {-r * vdd}
VRUNH runh VSSX 0
VRUNHB runhb VSSX {vdd}
VP1 p1 VSSX 0
VP1B p1b VSSX {vdd}
VP2 p2 VSSX 0
VP2B p2b VSSX {vdd}
VINS ins VSSX {pin * vdd}
RIN ins in 1k
XDRV vddx VSSX in runh runhb VIN lf_pwmdrv
XCORE vddx VSSX VIN runh runhb p1 p1b p2 p2b N1 N2 N3 lf_core
XHV VIN VSSX vddx leak_hold p={pin}
XHNA xcore.na VSSX vddx leak_hold p={pa}
XHN1 N1 VSSX vddx leak_hold p={pn1}
XHN2 N2 VSSX vddx leak_hold p={pn2}
XHN3 N3 VSSX vddx leak_hold p={pn3}
XHS1 xcore.s1 VSSX vddx leak_hold p={pn1}
XHS2 xcore.s2 VSSX vddx leak_hold p={pn2}
XHS3 xcore.s3 VSSX vddx leak_hold p={pn3}
.ends leak_copy

* NA copies (ground at NA) and N copies (ground at N2's level), PWM stopped high and low
XAH nah n1ah n2ah n3ah vinah vssah leak_copy r=0.841 pin=1 pa=0.841
XNH na_nh n1h n2h n3h vinnh vssnh leak_copy r=0.5 pin=1 pa=0.841
XAL nal n1al n2al n3al vinal vssal leak_copy r=0.0195 pin=0 pa=0.0195 pn1=0.115 pn2=0.125 pn3=0.125
XNL na_nl n1l n2l n3l vinnl vssnl leak_copy r=0.125 pin=0 pa=0.0195 pn1=0.115 pn2=0.125 pn3=0.125

* Cu at the corner: one unit driven by a 1 V/us ramp (I = Cu * 1e6)
Vcu cus 0 PWL(0 0 0.5u 0 1.5u 1)
XCU cus 0 cap_cmim w={cu_side} l={cu_side}

.save v(xah.xcore.na) v(n1h) v(n2h) v(n3h) v(vinah) v(vssah)
.save v(xal.xcore.na) v(n1l) v(n2l) v(n3l) v(vinal) v(vssal) vcu#branch

.control
set wr_singlescale
set wr_vecnames
tran 1u 25m 0 20u
meas tran cu_i avg vcu#branch from=0.8u to=1.4u > /dev/null
let cu = -cu_i/1e6 + 0*time
let na_hi = v(xah.xcore.na)
let n1_hi = v(n1h)
let n2_hi = v(n2h)
let n3_hi = v(n3h)
let vin_hi = v(vinah) - v(vssah)
let na_lo = v(xal.xcore.na)
let n1_lo = v(n1l)
let n2_lo = v(n2l)
let n3_lo = v(n3l)
let vin_lo = v(vinal) - v(vssal)
wrdata leak_rec.txt na_hi n1_hi n2_hi n3_hi vin_hi na_lo n1_lo n2_lo n3_lo vin_lo cu
.endc
.end
