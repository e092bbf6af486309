.subckt lf_pwmdrv VDD VSS IN RUNH RUNHB OUT

* GATE LOGIC
* NAND(IN, RUNH) -> GP: pull-up on
XNA1 GP IN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XNA2 GP RUNH VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
* series NMOS 4 um: GP falls in a few ns into the 47 um gate
XNA3 GP IN NAM VSS sg13_hv_nmos w=4u l=0.45u ng=1
XNA4 NAM RUNH VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* NOR(IN, RUNHB) -> GN: pull-down on
* one finger each: each drawn finger is one more device in every simulation of the drawing
XNO1 GN IN NOM VDD sg13_hv_pmos w=8u l=0.45u ng=1
XNO2 NOM RUNHB VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1
XNO3 GN IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNO4 GN RUNHB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* PULL-UP
* 47 um: 3.9 x the NMOS, the middle of the hv Ron ratio over the corners; drawn as two
* 23.5 um fingers (layout/lf_pwmdrv.py): ten made the drawn driver 22 devices longer to simulate
XMP1 XP GP VDD VDD sg13_hv_pmos w=47u l=0.45u ng=2
* three-state in the driver, not a TG at NA: lf_core stays as drawn; two fingers as XMP1
XMP2 YP RUNHB XP VDD sg13_hv_pmos w=47u l=0.45u ng=2
* 1.2 kohm, ~85 % of the leg: the MOS skew moves Rup/Rdn by a few % only
XRP YP OUT VSS rppd w=2u l=9u b=0 ps=0.18u
* asleep: XP to VSS, XMP2 held off by V(OUT) - VDD
XMXP XP RUNHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* PULL-DOWN
XMN1 XN GN VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2
* three-state
XMN2 YN RUNH XN VSS sg13_hv_nmos w=12u l=0.45u ng=2
* same rppd as XRP
XRN YN OUT VSS rppd w=2u l=9u b=0 ps=0.18u
* asleep: XN to VDD, XMN2 held off by -V(OUT)
XMXN XN RUNH VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
.ends lf_pwmdrv
