// Self-checking Icarus bench of lf_seq alone (RTL or gate netlist): frame-aligned stop and restart.
// Prints each failure, one line a case, then `seq_failures = N`; $fatal when N > 0.
`timescale 1ns / 1ps

module tb_lf_seq;
    localparam bit PWM_TO_STOP = 1'b0;   // PWM stopped at SLEEP holds its level at once

    logic CLK = 1'b0, RST_N = 1'b1, SLEEP = 1'b0, PWM = 1'b0;
    wire  EN, RUN, READY;

    lf_seq dut (.CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .PWM(PWM), .EN(EN), .RUN(RUN),
                .READY(READY));

    `include "lf_seq_bench.svh"

    initial begin
        power_up();

        for (int dj = 0; dj < 3; dj++) begin
            H_next = duty[dj];
            wait_until(t_of(next_m(cur_m() + 1, 2) + F, 0.5));
            for (int k = 0; k < F; k++) begin
                episode(0, k, fr[k % 4], 70 + 3 * k, (7 * k + 3) % F, fr[(k + 1) % 4], 0, 0, 0);
                episode(1, k, fr[(k + 1) % 4], 90, (11 * k + 5) % F, fr[(k + 2) % 4], 0, 1, 0);
                episode(2, k, fr[(k + 2) % 4], 100, (13 * k + 1) % F, fr[(k + 3) % 4], 1, 1, 0);
                episode(4, k, fr[(k + 3) % 4], 110, (5 * k + 9) % F, fr[k % 4], 1, 0, 0);
                episode(5, k, fr[k % 4], 60, k, fr[(k + 2) % 4], 0, 2, 0);
                episode(6, k, fr[(k + 1) % 4], 60, k, fr[(k + 3) % 4], 0, 2, 1 + k % 2);
                episode(7, k, fr[(k + 2) % 4], 3 + (5 * k) % 28, 0, fr[(k + 1) % 4], 0, 0, 0);
                early_fall(k, fr[(k + 3) % 4], 0.15 + 1.8 * k / (F - 1.0));
                episode(9, k, fr[k % 4], 60, (3 * k + 7) % F, fr[(k + 1) % 4], 3, k % 2, k % 3 == 0);
                episode(10, k, fr[(k + 1) % 4], 60, (9 * k + 2) % F, fr[(k + 2) % 4], 2, 0, 0);
            end
        end
        late_clock_episodes();

        // SUMMARY: a case that checked nothing fails
        for (int c = 0; c < NC; c++) begin
            if (n_chk[c] == 0) begin
                ci = c;
                fail("no restart checked");
            end
            $display("case %2d  %-58s episodes %4d  restarts checked %4d  failures %0d",
                     c, cname(c), n_ep[c], n_chk[c], n_fail[c]);
        end
        $display("READY after the wake: at most %0.0f ns; RUN after READY: at most %0d clocks",
                 max_ready, max_run);
        $display("seq_failures = %0d", fails);
        if (fails > 0) $fatal(1, "tb_lf_seq: %0d failed checks", fails);
        $finish;
    end
endmodule
