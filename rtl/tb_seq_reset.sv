// Reset test of lf_seq's gate netlist (Icarus, the kit's cell models): six copies start with every
// flop unknown, CLK running, SLEEP and PWM held or running; RST_N low from before the first CLK edge
// for four clocks, then high for 100 clocks.  Counts the outputs (EN, RUN, READY of each copy) seen X or Z at any check from
// 1 ns after RST_N falls: prints one line a copy and `unknown_outputs = N`.  A flop that is not
// unknown at the start, or a copy without checks, stops it with $fatal (the test did not run).
// `flops.svh` (written by benches/seq_reset.sh from the netlist) checks each flop: FLOP(instance).
`timescale 1ns / 1ps

module tb_seq_reset;
    `include "lf_constants.svh"
    localparam real T  = LF_TCK_NS;
    localparam int  NS = 6;                  // copies

    // SLEEP and PWM of each copy: 0 low, 1 high, 2 PWM running at 25 % (8 of 32 clocks)
    function automatic int sl(input int k);
        return k == 2 || k == 3 || k == 5;
    endfunction
    function automatic int pw(input int k);
        return k >= 4 ? 2 : k % 2;
    endfunction

    logic CLK = 1'b0, RST_N = 1'b1, PWM_RUN = 1'b0;
    bit   checking = 1'b0;
    int   n_known_flops = 0, n_flops = 0, unknown = 0;
    int   n_checks[NS];
    bit   bad[NS][3];

    // CLOCK: rising edges at (m - 1/2) T
    initial begin
        #(T / 2);
        forever begin
            CLK = 1'b1;
            #(T / 2);
            CLK = 1'b0;
            #(T / 2);
        end
    end
    // PWM at 25 %: edges 0.4 T after a CLK rising edge
    initial begin
        #(0.9 * T);
        forever begin
            PWM_RUN = 1'b1;
            #(8 * T);
            PWM_RUN = 1'b0;
            #(24 * T);
        end
    end

    `define FLOP(inst) \
        n_flops++; \
        if (u.inst.Q !== 1'bx) begin \
            n_known_flops++; \
            $display("copy %0d: flop %s starts at %b, not unknown", k, `"inst`", u.inst.Q); \
        end

    for (genvar k = 0; k < NS; k++) begin : g
        wire SLEEP = sl(k) ? 1'b1 : 1'b0;
        wire PWM   = pw(k) == 2 ? PWM_RUN : (pw(k) ? 1'b1 : 1'b0);
        wire EN, RUN, READY;
        lf_seq u (.CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .PWM(PWM), .EN(EN), .RUN(RUN),
                  .READY(READY));
        initial begin
            #0.5;
            `include "flops.svh"
        end
        task automatic note(input int i, input string name, input logic v);
            if (v !== 1'b0 && v !== 1'b1 && !bad[k][i]) begin
                bad[k][i] = 1'b1;
                $display("copy %0d: %s = %b at %0.1f us", k, name, v, $realtime / 1000.0);
            end
        endtask
        task automatic check;
            n_checks[k]++;
            note(0, "EN", EN);
            note(1, "RUN", RUN);
            note(2, "READY", READY);
        endtask
        always @(posedge CLK or negedge CLK) if (checking) begin
            #1;
            check();
        end
        always @(EN or RUN or READY) if (checking) begin
            #0.5;
            check();
        end
    end

    initial begin
        #1;
        if (n_flops == 0) $fatal(1, "tb_seq_reset: no flop listed (flops.svh)");
        if (n_known_flops > 0) $fatal(1, "tb_seq_reset: %0d flops not unknown at the start", n_known_flops);
        $display("start: %0d flops in %0d copies, every one unknown", n_flops, NS);
        // RST_N low before the first CLK edge (0.2 T), for four clocks
        #(0.2 * T - $realtime);
        RST_N = 1'b0;
        #1;
        checking = 1'b1;
        g[0].check(); g[1].check(); g[2].check(); g[3].check(); g[4].check(); g[5].check();
        #(4 * T - 1);
        RST_N = 1'b1;
        #(100 * T);
        checking = 1'b0;
        for (int k = 0; k < NS; k++) begin
            if (n_checks[k] < 100) $fatal(1, "tb_seq_reset: copy %0d checked %0d times", k, n_checks[k]);
            unknown += bad[k][0] + bad[k][1] + bad[k][2];
        end
        $display("copy 0 SLEEP 0 PWM low:     EN=%b RUN=%b READY=%b  checks %0d", g[0].EN, g[0].RUN, g[0].READY, n_checks[0]);
        $display("copy 1 SLEEP 0 PWM high:    EN=%b RUN=%b READY=%b  checks %0d", g[1].EN, g[1].RUN, g[1].READY, n_checks[1]);
        $display("copy 2 SLEEP 1 PWM low:     EN=%b RUN=%b READY=%b  checks %0d", g[2].EN, g[2].RUN, g[2].READY, n_checks[2]);
        $display("copy 3 SLEEP 1 PWM high:    EN=%b RUN=%b READY=%b  checks %0d", g[3].EN, g[3].RUN, g[3].READY, n_checks[3]);
        $display("copy 4 SLEEP 0 PWM running: EN=%b RUN=%b READY=%b  checks %0d", g[4].EN, g[4].RUN, g[4].READY, n_checks[4]);
        $display("copy 5 SLEEP 1 PWM running: EN=%b RUN=%b READY=%b  checks %0d", g[5].EN, g[5].RUN, g[5].READY, n_checks[5]);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
