"""The design's constants: the one place the clock, the unit, the unit counts, R_aa's strips and
the supplies are written.

leifilt.gen.constants writes them out for the decks (benches/constants.inc), the RTL, model and
benches (rtl/lf_constants.svh) and the flow (flow/clock.sdc); the layout scripts and the rest of
the Python import this module.  It imports nothing, so KLayout's own Python reads it too.

Reasons (the plan, sections "Ladder" and "Budgets", and the design review):
- F_CLK: the PLL's 8 kHz frame times 32 clock periods.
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

# ---- CLOCK AND FRAME
F_CLK = 256e3               # Hz
T_CLK = 1 / F_CLK           # s, 3.90625 us
FRAME = 32                  # clock periods in one 8 kHz PWM frame

# ---- SUPPLIES
VDD_MIN, VDD_TYP, VDD_MAX = 3.0, 3.3, 3.6       # V
VDDL_MIN, VDDL_TYP, VDDL_MAX = 1.08, 1.2, 1.32  # V, the 1.2 V core rail +-10 %

# ---- UNIT CAPACITOR: cap_cmim, 1.5 fF/um^2
CU = 0.5e-12                # F
CU_SIDE_UM = 18.26          # 18.26^2 um^2 x 1.5 fF/um^2 = 0.500 pF
CS_SIDE_UM = 18.17          # a unit less the switched node's wiring over an array unit's (design review DR3)

# ---- UNIT COUNTS
CS_UNITS = (1, 1, 1)
C_UNITS = (76, 76, 76)
CAA_UNITS = 180

# ---- ANTI-ALIAS RESISTOR: rppd (260 ohm/sq) in straight strips in series
RAA = 390e3                 # ohm
RAA_STRIPS = 10
RAA_W_UM = 0.5
RAA_L_UM = 750.0            # in all: 75 um a strip
RAA_STRIP_L_UM = RAA_L_UM / RAA_STRIPS
