leifilt model bench: the extracted core's capacitances and R_aa with the PWM driver
* Run by leifilt/measure/model_bench.py, which puts signoff's header and cell netlist in place of the two
* include lines.  Every switch of lf_core is open (P1 = P2 = 0, P1B = P2B = VDD); each ladder node
* and switched node is held by a source at vh = 0.3125 VDD (the middle of the 12.5-50 % duty
* range).  One node at a time rises by 0.2 V in 0.2 us and falls back (1 V/us): the current of its
* source over the rise is C dV/dt, so C is the node's whole capacitance to everything held (its
* units, the switches' junctions and overlaps, the route and its coupling to the other nodes).
* RUNH is low while the capacitances are measured (the isolation gate open, the driver
* three-state): C_aa is NA's side only.  From 8 us RUNH is high: lf_pwmdrv drives VIN high
* (8-9 us), then low (9-10 us), through R_aa and the closed isolation gate into NA held at vh;
* R = (VDD - vh) / I up and vh / I down.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vh = {0.3125 * vdd}
.param dv = 0.2
.param tr = 0.2u

* SUPPLIES AND STATIC PORTS
VDD vdd 0 {vdd}
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP2 p2 0 0
VP2B p2b 0 {vdd}
VRUNH runh 0 pwl(0 0 8u 0 8.01u {vdd})
VRUNHB runhb 0 pwl(0 {vdd} 8u {vdd} 8.01u 0)
VIN in 0 pwl(0 0 8u 0 8.01u {vdd} 9u {vdd} 9.01u 0)

* DUT
XDRV vdd 0 in runh runhb vin lf_pwmdrv
XCORE vdd 0 vin runh runhb p1 p1b p2 p2b n1 n2 n3 lf_core

* NODES: held at vh, window k from (1 + k) us
VNA xcore.na 0 pwl(0 {vh} 1u {vh} {1u+tr} {vh+dv} {1u+2*tr} {vh})
VS1 xcore.s1 0 pwl(0 {vh} 2u {vh} {2u+tr} {vh+dv} {2u+2*tr} {vh})
VS2 xcore.s2 0 pwl(0 {vh} 3u {vh} {3u+tr} {vh+dv} {3u+2*tr} {vh})
VS3 xcore.s3 0 pwl(0 {vh} 4u {vh} {4u+tr} {vh+dv} {4u+2*tr} {vh})
VN1 n1 0 pwl(0 {vh} 5u {vh} {5u+tr} {vh+dv} {5u+2*tr} {vh})
VN2 n2 0 pwl(0 {vh} 6u {vh} {6u+tr} {vh+dv} {6u+2*tr} {vh})
VN3 n3 0 pwl(0 {vh} 7u {vh} {7u+tr} {vh+dv} {7u+2*tr} {vh})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 10u
wrdata model_caps_rec.txt i(vna) i(vs1) i(vs2) i(vs3) i(vn1) i(vn2) i(vn3)
.endc
.end
