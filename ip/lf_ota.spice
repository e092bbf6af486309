.subckt lf_ota VDD VSS ENH ENHB VBP INP INN OUT

* FIRST STAGE
* tail: 2 bias units (2.7 uA at tt)
XMT CS VBP VDD VDD sg13_hv_pmos w=8u l=2u ng=2
* input pair, 30 um^2 each (offset sigma ~1.2 mV); body on CS
XM1 D1 INN CS CS sg13_hv_pmos w=12u l=2.5u ng=2
XM2 X INP CS CS sg13_hv_pmos w=12u l=2.5u ng=2
* mirror: W/L 2 keeps Vgs low, so XM1 stays saturated at 12.5 % of 3.0 V (sf, 85 C);
* 72 um^2 for its Vt mismatch
XM3 D1 D1 VSS VSS sg13_hv_nmos w=12u l=6u ng=2
XM4 X D1 VSS VSS sg13_hv_nmos w=12u l=6u ng=2

* SECOND STAGE
* common source: gm2 ~150 uS, output pole gm2/10 pF above 3x the unity-gain frequency;
* three fingers of 13.33 um (each under 20 um of its tie strip, LU.b)
XM6 OUT X SN VSS sg13_hv_nmos w=40u l=1.5u ng=3
* source switch, ~0.4 kOhm on; one finger (each drawn finger is a device to simulate)
XMSN SN ENH VSS VSS sg13_hv_nmos w=8u l=1u ng=1
* current source: 7 bias units (9.5 uA at tt)
XM7 M7 VBP VDD VDD sg13_hv_pmos w=28u l=2u ng=7
* drain switch: narrow, for little drain leakage onto OUT in sleep
XMSP OUT ENHB M7 VDD sg13_hv_pmos w=1u l=1u ng=1

* COMPENSATION
* Miller switch: long, low leakage of the held plate in sleep
XMSW X ENH XC VSS sg13_hv_nmos w=1.5u l=2u ng=1
* nulling resistor ~9 kOhm; with XMSW about 2/gm2
XRZ XC NZ VSS rppd w=1u l=35u
* Cc 4.0 pF
XCC NZ OUT cap_cmim w=51.6u l=51.6u

* SLEEP CLAMP
* X to VSS while asleep
XMOFF X ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends lf_ota
