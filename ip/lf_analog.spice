* lf_analog
.subckt lf_analog VDD VSS VDDL CLK PWM EN RUN VOUT
XCLK VDD VSS VDDL CLK EN RUN RUNH RUNHB ENH ENHB P1 P1B P2 P2B lf_clocks
XBIAS VDD VSS ENH ENHB VBP lf_bias
XCH VDD VSS VDDL PWM RUNH RUNHB ENH ENHB VBP P1 P1B P2 P2B VOUT lf_chan
.ends lf_analog

* lf_clocks: CLK, RUN and EN shifted to VDD, the two phases
.subckt lf_clocks VDD VSS VDDL CLK EN RUN RUNH RUNHB ENH ENHB P1 P1B P2 P2B
XLSCK VDDL VDD VSS CLK CKH CKHB lf_lvlshift
XLSRUN VDDL VDD VSS RUN RUNH RUNHB lf_lvlshift
XLSEN VDDL VDD VSS EN ENH ENHB lf_lvlshift
XCG VDD VSS CKH RUNH P1 P1B P2 P2B lf_clkgen
.ends lf_clocks

* lf_chan: the PWM path, the ladder core and the buffer, on the bias VBP
.subckt lf_chan VDD VSS VDDL PWM RUNH RUNHB ENH ENHB VBP P1 P1B P2 P2B VOUT
XLSPWM VDDL VDD VSS PWM VINH VINHB lf_lvlshift
* matched, three-state while RUNH is low: NA holds through sleep
XDRV VDD VSS VINH RUNH RUNHB VIN lf_pwmdrv
XCORE VDD VSS VIN RUNH RUNHB P1 P1B P2 P2B N1 N2 N3 lf_core
XBUF VDD VSS ENH ENHB VBP N3 VOUT VOUT lf_ota
.ends lf_chan
