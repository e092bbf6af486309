* lf_tgate
* A held side, B switched unit (dummies on B); G high / GB low closes
.subckt lf_tgate A B G GB VDD VSS
* main NMOS, minimum: least channel charge, Ron*Cu 6.7 ns at ss_cold (budget 50 ns)
XMN A G B VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* main PMOS
XMP A GB B VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
* dummy NMOS, half width: takes back the main channel's half on B
XDN B GB B VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
* dummy PMOS, half width
XDP B G B VDD sg13_hv_pmos w=0.15u l=0.45u ng=1
.ends lf_tgate
