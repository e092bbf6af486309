* leifilt: top level, wiring only (hand-written)

.subckt leifilt VDD VSS VDDL CLK PWM SLEEP RST_N VOUT READY
* SEQUENCER
XSEQ VDDL VSS CLK RST_N SLEEP PWM EN RUN READY lf_seq
* ANALOG
XANA VDD VSS VDDL CLK PWM EN RUN VOUT lf_analog
* WIRES (~200 um at 0.1 fF/um)
CWEN EN VSS 20f
CWRUN RUN VSS 20f
.ends leifilt
