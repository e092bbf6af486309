# lf_seq: 256 kHz CLK; times in ns
current_design lf_seq

# CLOCK
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATE: 5 % on every delay at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS: SLEEP and PWM each feed a synchroniser's first flop (SLEEP also EN, through one gate);
# RST_N clears every flop.  Their edges come at any phase of CLK (PWM at a fixed but unknown one):
# setup and recovery are timed with the edge as late as half a period, so the input wiring stays
# short; hold and removal cannot be promised by an asynchronous source and are false paths:
# a first stage that goes metastable resolves within a period, and at the first edge after a
# reset release every flop but the first stages (wake1_q, pwm1_q) keeps its reset value whether
# it saw the release or not (ready_q low holds c, seen_q, run_q; p only moves at a stop).
set async_in [get_ports {SLEEP PWM RST_N}]
set_input_delay -clock CLK -max [expr $clk_period / 2] $async_in
set_input_delay -clock CLK -min 0 $async_in
set_input_transition 1.0 $async_in
set_false_path -hold -from $async_in

# OUTPUTS: EN, RUN, READY drive the level shifters (a few fF); RUN and READY change at CLK's
# rising edge and must settle within a quarter period (lf_clkgen's phase 1 is CLK high)
set clocked_out [get_ports {RUN READY}]
set_output_delay -clock CLK -max [expr $clk_period / 4] $clocked_out
set_output_delay -clock CLK -min 0 $clocked_out
set_load 0.01 [all_outputs]

# EN (= ready_q | ~SLEEP) enables lf_bias through its level shifter, which nothing clocks: no
# output delay.  At wake SLEEP falling raises EN through that gate alone, and the wake budget (the
# plan, Budgets) runs the bias (2 us) and the buffer (1.5 us) before the earliest READY, 3.9 us
# after SLEEP falls: 0.4 us to spare, shared by this path, the EN shifter (at most 5 ns in the
# plan's row for the drawn lf_lvlshift) and the wiring.  The logic gets a quarter of it, 100 ns.
# OpenSTA counts SLEEP's input delay (half a period) in the path's arrival, so the bound is that
# plus 100 ns.  EN falling after ready_q keeps the timing that the output delay gave it: within
# three quarters of a period of CLK's edge.
set sleep_en_max 100.0
set_max_delay [expr $clk_period / 2 + $sleep_en_max] -from [get_ports SLEEP] -to [get_ports EN]
set_max_delay [expr $clk_period - $clk_period / 4] -from [all_registers -clock_pins] -to [get_ports EN]

# FANOUT: the kit's Liberty limit
set_max_fanout 8 [current_design]
