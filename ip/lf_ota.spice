.subckt lf_ota VDD VSS ENH ENHB VBP INP INN OUT
* Wake in two steps (the plan, Sleep and wake; design review DL8, W2): at ENH the bias and the
* first stage start, the first stage balanced on its own mirror (X1 tied to D1) and the output
* stage's current run through dummies (XM7D, XM6D), while the Miller plate and X hold their
* charge from before the sleep; at ENO, about 0.4 us later (the timer below, on a bias unit),
* X1 joins X and the output current moves from the dummies to M6 and M7.  The held plate then
* brings OUT back to its value before the sleep through the second stage's own loop, and no
* gate charge reaches VBP or X at the change, since each device that turns on has a dummy of its
* size that turns off.

* FIRST STAGE
* tail: 2 bias units (2.7 uA at tt)
XMT CS VBP VDD VDD sg13_hv_pmos w=8u l=2u ng=2
* input pair, 30 um^2 each (offset sigma ~1.2 mV); body on CS
XM1 D1 INN CS CS sg13_hv_pmos w=12u l=2.5u ng=2
XM2 X1 INP CS CS sg13_hv_pmos w=12u l=2.5u ng=2
* mirror: W/L 2 keeps Vgs low, so XM1 stays saturated at 12.5 % of 3.0 V (sf, 85 C);
* 72 um^2 for its Vt mismatch
XM3 D1 D1 VSS VSS sg13_hv_nmos w=12u l=6u ng=2
XM4 X1 D1 VSS VSS sg13_hv_nmos w=12u l=6u ng=2
* X1 to D1 until ENO: the stage starts balanced, on its own diode, away from X; minimum
XSWD X1 ENOB D1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
* X1 to X from ENO: about 1 kohm in series with the stage's MOhm output; minimum
XSWX X1 ENO X VSS sg13_hv_nmos w=1u l=0.45u ng=1

* SECOND STAGE
* common source: gm2 ~150 uS, output pole gm2/10 pF above 3x the unity-gain frequency;
* three fingers of 13.3 um (each under 20 um of its tie strip, LU.b)
XM6 OUT X SN VSS sg13_hv_nmos w=39.9u l=1.5u ng=3
* source switch from ENO, ~0.4 kOhm on; one finger (each drawn finger is a device to simulate)
XMSN SN ENO VSS VSS sg13_hv_nmos w=8u l=1u ng=1
* current source: 7 bias units (9.5 uA at tt)
XM7 M7 VBP S7 VDD sg13_hv_pmos w=28u l=2u ng=7
* source switch from ENO: XM7 stays off until then, while XM7D carries the current
XMSP S7 ENOB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
* drain switch from ENH: narrow, so that OUT carries 1 um of p+ junction in sleep, not XM7's seven
* drains (XM7's drains on OUT: VOUT rose 5.5 mV/ms asleep at ff_hot, 12.5 % duty; with this switch
* it falls 0.80 mV/ms, buffer wake bench of doc/notes_wake.md, extracted); closed from ENH, while XM7
* is still off at its source, so the drain node that leaked up to VDD in sleep meets OUT before the
* output stage runs (at ENO it gave +2.7 mV at ff_hot)
XMSD OUT ENHB M7 VDD sg13_hv_pmos w=1u l=1u ng=1

* OUTPUT DUMMIES (from ENH to ENO)
* XM7's size, drawn as XM7 (7 bias units): carries its current to VSS until ENO, so VBP gives
* no gate charge at the change
XM7D VSS VBP S7D VDD sg13_hv_pmos w=28u l=2u ng=7
* its source switch, as XMSP but off from ENO
XMSPD S7D ENO VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
* XM6's size, drain on VDD: turns off at ENO as XM6 turns on, so X keeps its charge
XM6D VDD X SND VSS sg13_hv_nmos w=39.9u l=1.5u ng=3
* its source switches, in series: on only between ENH and ENO (XM6's gate holds about 0.6 V
* through the sleep)
XMSND1 SND ENOB SNE VSS sg13_hv_nmos w=8u l=1u ng=1
XMSND2 SNE ENH VSS VSS sg13_hv_nmos w=8u l=1u ng=1

* COMPENSATION
* Miller switch: long, low leakage of the held plate in sleep; X is no longer clamped, so it
* closes onto a node at the plate's voltage
XMSW X ENH XC VSS sg13_hv_nmos w=1.5u l=2u ng=1
* nulling resistor ~9 kOhm; with XMSW about 2/gm2
XRZ XC NZ VSS rppd w=1u l=35u
* Cc 4.0 pF
XCC NZ OUT cap_cmim w=51.6u l=51.6u

* WAKE TIMER: ENO about 0.4 us after the bias is up (tt)
* one bias unit (1.36 uA at tt) charges TC, so the delay follows the bias's own start
XMTI TC VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* 0.34 pF: to VDD/2 in 0.34 pF x 1.65 V / 1.36 uA = 0.41 us at tt
XCT TC VSS cap_cmim w=15u l=15u
* TC to VSS while ENH is low; minimum
XMTR TC ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* four inverters: TC's slow ramp made sharp; ENOB from the third, ENO from the fourth
* the first small (TC's slow ramp through it draws current briefly), each next about twice
XI1P A1 TC VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XI1N A1 TC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI2P A2 A1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XI2N A2 A1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XI3P ENOB A2 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XI3N ENOB A2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* the last as the third: ENO's load (about 50 fF) is a little under ENOB's (60 fF), so ENO's edge
* lands within about 0.5 ns of ENOB's
XI4P ENO ENOB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XI4N ENO ENOB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends lf_ota
