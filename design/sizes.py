"""The chosen sizes of the leifilt ladder: the one place the unit counts are written.

design/gen_core.py types the lf_core netlist from these counts, and design/ladder.py builds the
design's ladder from them (ladder.design()); this module imports nothing of the project.  The reasons (the plan, section "Ladder", and the design review):

- CU: 0.5 pF unit cap_cmim (18.26 um square), set by charge injection: a residual of 0.25 fC an
  opening moves V3 by 9 Q/Cu = 4.5 mV (design review DR1).
- CS_UNITS: one unit a switched resistor (R = T/Cu = 7.8 Mohm at 256 kHz).
- RAA, CAA_UNITS: the anti-alias RC of DR2, tau_aa = R_aa C_aa = 35.1 us = 9.0 T, so an off-grid
  PWM edge counts by its true width: the exact model's worst off-grid error over 12.5-50 % duty and
  every edge phase at 3.3 V is 1.43 mV (1.61 mV at the plan's 8 T, over the 1.5 mV budget).  R_aa is
  cut to 390 kohm, 1/20 of T/Cu, so that its spread moves the corner little (second review,
  case 1), and C_aa = 180 Cu = 90 pF.
- C_UNITS: 76 units a section (not the plan's 78): R_aa in series with the first switched
  resistor lowers the corner, and 76 brings it back to 99.6 Hz by the exact equations.
"""

CU = 0.5e-12                # F, unit cap_cmim
CS_UNITS = (1, 1, 1)
C_UNITS = (76, 76, 76)
CAA_UNITS = 180
RAA = 390e3                 # ohm, rppd (260 ohm/sq): w 0.5 um, 750 um of length
RAA_W_UM = 0.5
RAA_L_UM = 750.0
CU_SIDE_UM = 18.26          # 18.26^2 um^2 x 1.5 fF/um^2 = 0.500 pF
CS_SIDE_UM = 18.17          # a unit less the switched node's wiring over an array unit's (design review DR3)
