* lf_tgiso
* A on NA (held), B on R_aa's end; G high / GB low closes (RUNH / RUNHB)
.subckt lf_tgiso A B G GB VDD VSS
* 4x the minimum width, 0.6 um long: its Ron over the low half of NA's range stays near the
* 0.45 um gate's (NA's DC error hangs on the PMOS half), and asleep its channel leakage into NA,
* with NA near 0 V and VIN floated to 2.7 V at ff_hot, 85 C, falls from 2.6 to 0.4 pA
XMN A G B VSS sg13_hv_nmos w=1.2u l=0.6u ng=1
* half the old 2.4 um and the kit's shortest hv PMOS (Gat.a4): asleep, its gate at VDD over A near
* 0 V draws gate-induced drain leakage into NA in proportion to its width, 7.8 pA at 2.4 um at
* ff_hot, 85 C (extracted); 1.2 um keeps NA's leakage within 7 pA (row na_leak); 0.4 um long
* takes back a tenth of the Ron that the halving costs over NA's high half; dc_err_50 at ss_cold
* -2.20 mV against -2.00 with 2.4 um (dcerr, nominal, extracted)
XMP A GB B VDD sg13_hv_pmos w=1.2u l=0.4u ng=1
.ends lf_tgiso
