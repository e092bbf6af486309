// lf_seq: sleep/wake sequencer, frame-aligned stop and restart (section "Sleep and wake").

module lf_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP,
    input  logic PWM,
    output logic EN,
    output logic RUN,
    output logic READY
);

    logic       wake1_q, run_q, ready_q;     // SLEEP synchroniser stage, clock release, status
    logic       pwm1_q, pwm2_q, hist_q;      // PWM synchroniser, history
    logic       seen_q;                      // frame start seen while waiting to restart
    logic [5:0] c_q, p_q;                    // frame counter, stop phase

    // FRAME START
    // c holds at 40 when no frame start comes; c, p <= 40 (101000b): bits 5 and 3 set only at 40
    logic fs, stop, waiting, at_p, target, c_full, p_none;
    assign c_full  = c_q[5] & c_q[3];
    assign p_none  = p_q[5] & p_q[3];
    assign fs      = pwm2_q & ~hist_q;
    assign stop    = run_q & ~wake1_q;       // the edge where RUN falls
    assign waiting = ready_q & ~run_q;       // after READY, before RUN
    assign at_p    = (c_q == p_q);
    assign target  = seen_q ? at_p : c_full;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            wake1_q <= 1'b0;
            run_q   <= 1'b0;
            ready_q <= 1'b0;
            pwm1_q  <= 1'b0;
            pwm2_q  <= 1'b0;
            hist_q  <= 1'b0;
            seen_q  <= 1'b0;
            c_q     <= 6'd0;
            p_q     <= 6'd0;                 // reset = a wake with p = 0
        end else begin
            // SLEEP
            wake1_q <= ~SLEEP;
            ready_q <= wake1_q | run_q;
            run_q   <= wake1_q & (run_q | (waiting & target));
            // PWM: history follows the synchronised PWM while READY is low (no stale edge)
            pwm1_q  <= PWM;
            pwm2_q  <= pwm1_q;
            hist_q  <= ready_q ? pwm2_q : pwm1_q;
            // STOP PHASE
            if (stop) p_q <= c_q;
            // RESTART: the first frame start after READY (none counted when p = 40)
            seen_q  <= waiting & (seen_q | (fs & ~p_none));
            // COUNTER: 0 while READY is low and at the stop, cleared at a frame start
            if (!ready_q || stop || (fs && (run_q || (!seen_q && !p_none))))
                c_q <= 6'd0;
            else if (!c_full)
                c_q <= c_q + 6'd1;
        end
    end

    // OUTPUTS
    assign RUN   = run_q;
    assign READY = ready_q;
    assign EN    = ready_q | ~SLEEP;
endmodule
