* hand-typed: a switched-node extraction in the form Magic writes (for tests/test_parasitics.py)
.subckt lf_core VDD VSS VIN P1 P1B P2 P2B N1 N2 N3
XC1 s1 VSS cap_cmim w=18.26u l=18.26u
XC2 s2 VSS cap_cmim w=18.26u l=18.26u
XC3 s3 VSS cap_cmim w=18.26u l=18.26u
XC4 N1 VSS cap_cmim w=18.26u l=18.26u
XC5 N2 VSS cap_cmim w=18.26u l=18.26u
XC6 N3 VSS cap_cmim w=18.26u l=18.26u
Cw0 s1 VSS 2f
Cw1 S1 P1 0.5f
Cw2 s2 VSS 3.0e-15
Cw3 N3 s2 0.25f
Cw4 s3 VSS
+ 1f
Cw5 N3 s3 7.5e-16
Cw6 N1 VSS 100f
Cw7 N3 NA 0.2f
Cw8 NA n3 1.3f
Cw9 N3 N1 4f
Cw10 N2 N3 30f
.ends lf_core
