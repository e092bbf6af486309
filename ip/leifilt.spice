* leifilt: top level, wiring only (hand-written)

.subckt leifilt VDD VSS VDDL CLK PWM SLEEP RST_N VOUT READY
XSEQ VDDL VSS CLK RST_N SLEEP PWM EN RUN READY lf_seq
XANA VDD VSS VDDL CLK PWM EN RUN VOUT lf_analog
.ends leifilt
