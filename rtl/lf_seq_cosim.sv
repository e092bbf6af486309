// lf_seq_cosim: the sequencer's gate netlist as ngspice's d_cosim sees it (Icarus, ivlng).
// d_cosim maps its input vector to the first ports and its output vector to the rest, in order;
// it needs a timescale.  Built by `make seq-cosim` with build/lf_seq/lf_seq_gl.v (from
// leifilt/gen/seq.py) and the kit's cell models; used by the sleep bench.
`timescale 1ns / 1ps

module lf_seq_cosim (
    input  wire CLK,
    input  wire RST_N,
    input  wire SLEEP,
    input  wire PWM,
    output wire EN,
    output wire RUN,
    output wire READY
);
    lf_seq u_seq (.CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .PWM(PWM), .EN(EN), .RUN(RUN), .READY(READY));
endmodule
