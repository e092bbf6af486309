// tb_lf_filter: the model bench's drive of lf_filter (leifilt/measure/model_bench.py runs it)
//   +mode=step    every state 0; at the first CK rising edge RUN rises and PWM goes high for good
//   +mode=sine    PWM high for d_n of clock period n from its CK rising edge,
//                 d_n = duty + amp sin(2 pi freq n T); the states preset to duty x VDD
//   +periods=N    clock periods from that edge; +skip=K: print from period K on
// Prints "v n V1 V3" for the clock boundaries K..N (sampled at the CK rising edge, before the
// phase starts: the end of phi2), then "done".  Parameters: lf_filter's +lf_params=FILE.
`timescale 1ns / 1fs

module tb_lf_filter;
    `include "lf_constants.svh"
    localparam real TCK = LF_TCK_NS;
    localparam real PI = 3.141592653589793;

    reg clk = 1'b0, run = 1'b0, pwm = 1'b0;
    real vout, va, v1, v2, v3;
    lf_filter dut (.clk(clk), .run(run), .pwm(pwm), .vout(vout), .va(va), .v1(v1), .v2(v2), .v3(v3));

    string mode;
    integer periods, skip, n;
    real freq, duty, amp, d, vdd;

    // CLOCK: rising at (n + 1) TCK
    initial begin
        #(TCK / 2);
        forever begin
            #(TCK / 2) clk = 1'b1;
            #(TCK / 2) clk = 1'b0;
        end
    end

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_lf_filter: no +mode");
        if (!$value$plusargs("periods=%d", periods) || periods < 1) $fatal(1, "tb_lf_filter: no +periods");
        if (!$value$plusargs("skip=%d", skip)) skip = 0;
        if (mode == "sine") begin
            if (!$value$plusargs("freq=%f", freq) || !$value$plusargs("duty=%f", duty)
                || !$value$plusargs("amp=%f", amp))
                $fatal(1, "tb_lf_filter: sine needs +freq, +duty, +amp");
            if (duty - amp < 0.0 || duty + amp > 1.0) $fatal(1, "tb_lf_filter: duty out of 0..1");
        end else if (mode != "step") $fatal(1, "tb_lf_filter: unknown mode %0s", mode);
        #(TCK / 4);
        vdd = dut.vdd;
        if (mode == "sine") dut.preset(duty * vdd, duty * vdd, duty * vdd, duty * vdd);
        @(posedge clk);
        run = 1'b1;
        for (n = 0; n <= periods; n = n + 1) begin
            if (n >= skip) $display("v %0d %.12e %.12e", n, v1, v3);
            if (n == periods) break;
            if (mode == "step") pwm = 1'b1;
            else begin
                d = duty + amp * $sin(2.0 * PI * freq * n * TCK * 1e-9);
                fork
                    begin
                        if (d > 0.0) begin
                            pwm = 1'b1;
                            #(d * TCK) pwm = 1'b0;
                        end
                    end
                join_none
            end
            @(posedge clk);
        end
        $display("done");
        $finish;
    end
endmodule
