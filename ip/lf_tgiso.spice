* lf_tgiso
* A on NA (held), B on R_aa's end; G high / GB low closes (RUNH / RUNHB)
.subckt lf_tgiso A B G GB VDD VSS
* 4x the minimum: Ron under ~7 kohm over the range, so its nonlinearity leaves
* about 0.2 mV of DC error at ss_cold (the minimum gate: 2.1 mV)
XMN A G B VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
* twice the NMOS for the weaker hole mobility; its gate-induced drain leakage in
* sleep (gate at VDD) is ~13 pA at ff_hot, 0.3 mV on NA over 2 ms
XMP A GB B VDD sg13_hv_pmos w=2.4u l=0.45u ng=1
.ends lf_tgiso
