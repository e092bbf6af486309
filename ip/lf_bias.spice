* lf_bias
.subckt lf_bias VDD VSS ENH ENHB VBP

* CORE
* PMOS unit; W/L 2 keeps |Vov| ~0.18 V for the OTA tail's headroom at ss_cold
XMP3 VBP VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* the unit again: mirrors IB into the NMOS side
XMP4 VBN VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* NMOS unit, diode-connected: the reference of the K = 8 units
XMN1 VBN VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* K = 8 units: dVgs ~96 mV at tt
XMN2 VBP VBN VR VSS sg13_hv_nmos w=32u l=2u ng=8
* ~71 kohm rppd (low TC): IB = dVgs/R = 1.36 uA at tt; six straight strips as drawn, each
* 45.83 um so the six (with their ten inner contact ends) equal one 45 um strip with b=5 (71.07 kohm)
XR1A VR R1 VSS rppd w=1u l=45.83u
XR1B R1 R2 VSS rppd w=1u l=45.83u
XR1C R2 R3 VSS rppd w=1u l=45.83u
XR1D R3 R4 VSS rppd w=1u l=45.83u
XR1E R4 R5 VSS rppd w=1u l=45.83u
XR1F R5 VSS VSS rppd w=1u l=45.83u

* ENABLE
* VBP to VDD when off; small, holds a gate node
XMD1 VBP ENH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
* VBN to VSS when off
XMD2 VBN ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* START-UP
* minimum: it only lets the injector act while ENH is high
XMS2 VBP ENH SI VSS sg13_hv_nmos w=1u l=0.45u ng=1
* injector; long L caps the kick near 20 uA
XMS1 SI S VBN VSS sg13_hv_nmos w=0.5u l=10u ng=1
* started: S low (4 units, ~4 IB)
XMSN S VBN VSS VSS sg13_hv_nmos w=16u l=2u ng=4
* keeper of S; weak (W/L 0.05)
XMSP S T VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1
* started: T high (1 unit)
XMTP T VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* keeper of T; weak (W/L 0.05)
XMTN T S VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1
* ~0.22 pF each: a supply ramp leaves the latch not started
XCS S VDD cap_cmim w=12u l=12u
XCT T VSS cap_cmim w=12u l=12u
* minimum: S high and T low while off, so the latch starts from not started
XMR1 S ENH VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMR2 T ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends lf_bias
