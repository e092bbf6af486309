* lf_lvlshift
.subckt lf_lvlshift VDDL VDD VSS IN OUT OUTB

* INPUT (VDDL)
* near-minimum: they drive only 2 um hv gates
XMP1 INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP2 INT INB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 INT INB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* CORE
* pull-downs 6.7x the PMOS width: flip the pair at VDDL 1.08 V, VDD 3.6 V
XMNA XA INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMNB XB INT VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* minimum, weak
XMPA XA XB VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XMPB XB XA VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1

* OUTPUT
* ~1 ns edges into 20 fF of route
XMPO OUT XB VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XMNO OUT XB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPOB OUTB XA VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XMNOB OUTB XA VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
.ends lf_lvlshift
