* lf_clkgen
.subckt lf_clkgen VDD VSS CK RUNH P1 P1B P2 P2B
* INPUT
XCKP CKB CK VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XCKN CKB CK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* RUN (RUNB 0.2 ns behind RUNH)
XR1P R1 RUNH VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1
XR1N R1 RUNH VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XR2P R2 R1 VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1
XR2N R2 R1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XR3P RUNB R2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XR3N RUNB R2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* PHASE 1
* NOR(RUNB, CKB, P2N, P2)
XA1P1 A11 RUNB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XA1P2 A12 CKB A11 VDD sg13_hv_pmos w=1u l=0.45u ng=1
XA1P3 A13 P2N A12 VDD sg13_hv_pmos w=1u l=0.45u ng=1
XA1P4 N1 P2 A13 VDD sg13_hv_pmos w=1u l=0.45u ng=1
XA1N1 N1 RUNB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XA1N2 N1 CKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XA1N3 N1 P2N VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XA1N4 N1 P2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* delay: slow fall ~7 ns (0.3/4 um NMOS into ~100 fF), fast rise
XD11P M1 N1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XD11N M1 N1 VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1
XC11 M1 VSS cap_cmim w=8u l=8u
* delay: slow rise ~17 ns, fast fall
XD12P M2 M1 VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1
XD12N M2 M1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC12 M2 VSS cap_cmim w=8u l=8u
* minimum inverters: DN1 and DP1 square the slow edge for the output stage
XE11P DN1 M2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XE11N DN1 M2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XE12P DP1 DN1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XE12N DP1 DN1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* OUTPUT: 0.5-1 ns edges into 3 TGs and 100 fF
XO1P P1 DN1 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XO1N P1 DN1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XO1BP P1B DP1 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XO1BN P1B DP1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
* P1N for phase 2's NOR: minimum, a gate load only
XF1P P1N P1B VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1
XF1N P1N P1B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* PHASE 2 (as phase 1, CK for CKB)
XA2P1 A21 RUNB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XA2P2 A22 CK A21 VDD sg13_hv_pmos w=1u l=0.45u ng=1
XA2P3 A23 P1N A22 VDD sg13_hv_pmos w=1u l=0.45u ng=1
XA2P4 N2 P1 A23 VDD sg13_hv_pmos w=1u l=0.45u ng=1
XA2N1 N2 RUNB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XA2N2 N2 CK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XA2N3 N2 P1N VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XA2N4 N2 P1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XD21P M21 N2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XD21N M21 N2 VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1
XC21 M21 VSS cap_cmim w=8u l=8u
XD22P M22 M21 VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1
XD22N M22 M21 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC22 M22 VSS cap_cmim w=8u l=8u
XE21P DN2 M22 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XE21N DN2 M22 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XE22P DP2 DN2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XE22N DP2 DN2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO2P P2 DN2 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XO2N P2 DN2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XO2BP P2B DP2 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XO2BN P2B DP2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XF2P P2N P2B VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1
XF2N P2N P2B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends lf_clkgen
