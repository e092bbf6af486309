// Self-checking Icarus bench of lf_seq (RTL) around the filter's real-number model (lf_filter): the
// sequencer's cases (as the bench of lf_seq alone) with the model on CLK, RUN and PWM, and a reference
// copy of the model that never sleeps (its own CLK and PWM on the same grid, RUN high from the first
// restart after the power-up reset).  Checks, besides the sequencer's own: the model's output holds
// while RUN is low; while PWM keeps its phase, the frame means of the output (32 clock periods the
// ladder ran, from a frame start) match the reference's frame for frame within 0.1 mV, the frozen
// clocks of each sleep taken out.  Cases that lose PWM's phase by design (reset in sleep, PWM absent:
// the 40-clock start, CLK resumed late) come last, after the model comparison ends.
// Prints each failure, one line a case, then `failures = N`.
`timescale 1ns / 1ps

module tb_lf_seq_model;
    localparam bit PWM_TO_STOP = 1'b1;   // PWM stopped at SLEEP runs until RUN falls: the ladder
                                         // sees it to the stop

    logic CLK = 1'b0, RST_N = 1'b1, SLEEP = 1'b0, PWM = 1'b0;
    wire  EN, RUN, READY;

    lf_seq dut (.CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .PWM(PWM), .EN(EN), .RUN(RUN),
                .READY(READY));

    // MODELS: the filter on the sequencer, and the reference that never sleeps (design values)
    logic CLK_REF = 1'b0, RUN_REF = 1'b0, PWM_REF = 1'b0;
    real  vout, va, v1, v2, v3, vout_ref, va_ref, v1_ref, v2_ref, v3_ref;
    lf_filter filt (.clk(CLK), .run(RUN), .pwm(PWM), .vout(vout), .va(va), .v1(v1), .v2(v2),
                    .v3(v3));
    lf_filter filt_ref (.clk(CLK_REF), .run(RUN_REF), .pwm(PWM_REF), .vout(vout_ref), .va(va_ref),
                        .v1(v1_ref), .v2(v2_ref), .v3(v3_ref));

    `include "lf_seq_bench.svh"

    // MODEL: the output sampled 0.25 T after each CLK rising edge of the grid while RUN is high (a
    // clock period the ladder ran), with the PWM duty set for that period and the case.  After the
    // episodes the reference runs as many periods without a stop, from the same model state: its
    // period j has the frame phase of the sequencer's first restart plus j, so it keeps PWM's phase
    // whatever the sequencer did; its duty changes at its own frame starts, to the one the ladder
    // had.  Frame k is periods j0 + 32 k .. j0 + 32 k + 31 (j0 at the reference's first frame start).
    localparam real TOL_V = 1e-4;            // 0.1 mV
    real     s_dut[$];
    int      h_dut[$], c_dut[$];
    int      f_first = -1, n_aligned = -1, n_frames[NC];
    real     max_dev[NC];
    bit      aligned = 1'b1;
    real     v_hold = 0.0;
    bit      holding = 1'b0;
    initial begin
        int m;
        #(0.75 * T);
        forever begin
            m = cur_m();
            if (RUN === 1'b1 && started) begin
                if (f_first < 0) f_first = fphase(m);
                s_dut.push_back(vout);
                h_dut.push_back(fphase(m) == 0 ? H_next : H);     // H as PWM's edge in it sees it
                c_dut.push_back(ci);
            end
            if (!aligned && n_aligned < 0) n_aligned = s_dut.size();
            if (holding && RUN === 1'b0 && (vout - v_hold > 1e-9 || v_hold - vout > 1e-9))
                fail($sformatf("output moved %0.3f mV while RUN is low", (vout - v_hold) * 1e3));
            #(T);
        end
    end
    task automatic run_reference;
        int  n, f, h, j0, k;
        real a, b, d;
        real s_ref[$];
        n = n_aligned < 0 ? s_dut.size() : n_aligned;
        if (f_first < 0 || n < 2 * F) begin
            fail($sformatf("bench: %0d periods of the ladder to compare", n));
            return;
        end
        // the period before the first: PWM at its level there
        h = h_dut[0];
        PWM_REF = ((f_first + F - 1) % F) < h;
        #(T / 2);
        for (int j = 0; j < n; j++) begin
            f = (f_first + j) % F;
            if (f == 0) h = h_dut[j];
            CLK_REF = 1'b1;
            RUN_REF <= 1'b1;                  // as the sequencer's RUN after its CLK edge
            #(0.25 * T);
            s_ref.push_back(vout_ref);
            #(0.15 * T);
            PWM_REF = f < h;
            #(0.1 * T);
            CLK_REF = 1'b0;
            #(0.5 * T);
        end
        // frames
        j0 = (F - f_first) % F;
        for (k = 0; j0 + F * (k + 1) <= n; k++) begin
            a = 0.0;
            b = 0.0;
            for (int j = j0 + F * k; j < j0 + F * (k + 1); j++) begin
                a += s_dut[j];
                b += s_ref[j];
            end
            d = (a - b) / F;
            ci = c_dut[j0 + F * (k + 1) - 1];
            n_frames[ci]++;
            if ((d < 0 ? -d : d) > max_dev[ci]) max_dev[ci] = d < 0 ? -d : d;
            if (d > TOL_V || d < -TOL_V)
                fail($sformatf("ladder frame %0d: mean %0.4f mV off the reference's (H=%0d)",
                               k, d * 1e3, h_dut[j0 + F * k + F - 1]));
        end
        $display("model: %0d ladder periods, %0d frames compared with the reference", n, k);
    endtask
    // the output holds from RUN's fall to its rise
    always @(negedge RUN) if (started && f_first >= 0) begin
        #(0.1 * T);
        if (RUN === 1'b0) begin
            v_hold  = vout;
            holding = 1'b1;
        end
    end
    always @(posedge RUN) if (holding) begin
        holding = 1'b0;
        if (vout - v_hold > 1e-9 || v_hold - vout > 1e-9)
            fail($sformatf("output moved %0.3f mV over the sleep", (vout - v_hold) * 1e3));
    end

    initial begin
        power_up();

        // PWM KEEPS ITS PHASE: each duty from a settled state (40 frames after the change)
        for (int dj = 0; dj < 3; dj++) begin
            H_next = duty[dj];
            wait_until(t_of(next_m(cur_m() + 1, 2) + 40 * F, 0.5));
            for (int k = 0; k < F; k++) begin
                episode(0, k, fr[k % 4], 70 + 3 * k, (7 * k + 3) % F, fr[(k + 1) % 4], 0, 0, 0);
                episode(1, k, fr[(k + 1) % 4], 90, (11 * k + 5) % F, fr[(k + 2) % 4], 0, 1, 0);
                episode(2, k, fr[(k + 2) % 4], 100, (13 * k + 1) % F, fr[(k + 3) % 4], 1, 1, 0);
                episode(4, k, fr[(k + 3) % 4], 110, (5 * k + 9) % F, fr[k % 4], 1, 0, 0);
                episode(5, k, fr[k % 4], 60, k, fr[(k + 2) % 4], 0, 2, 0);
                episode(7, k, fr[(k + 2) % 4], 3 + (5 * k) % 28, 0, fr[(k + 1) % 4], 0, 0, 0);
                early_fall(k, fr[(k + 3) % 4], 0.15 + 1.8 * k / (F - 1.0));
            end
        end
        // PHASE LOST BY DESIGN (the model comparison ends here): reset in sleep, PWM absent
        for (int dj = 0; dj < 3; dj++) begin
            H_next = duty[dj];
            wait_until(t_of(next_m(cur_m() + 1, 2) + F, 0.5));
            for (int k = 0; k < F; k++) begin
                aligned = 1'b0;                                     // PWM's phase is lost
                episode(6, k, fr[(k + 1) % 4], 60, k, fr[(k + 3) % 4], 0, 2, 1 + k % 2);
                episode(9, k, fr[k % 4], 60, (3 * k + 7) % F, fr[(k + 1) % 4], 3, k % 2, k % 3 == 0);
                episode(10, k, fr[(k + 1) % 4], 60, (9 * k + 2) % F, fr[(k + 2) % 4], 2, 0, 0);
            end
        end
        late_clock_episodes();

        // REFERENCE: the model without a sleep, frame by frame
        clk_on = 1'b0;
        run_reference();

        // SUMMARY: a case that checked nothing fails; so does a case with PWM's phase kept and no
        // frame compared
        for (int c = 0; c < NC; c++) begin
            ci = c;
            if (n_chk[c] == 0) fail("no restart checked");
            if (c <= 5 || c == 7 || c == 8 || c == 11)
                if (n_frames[c] == 0) fail("no frame of the model compared");
            $display("case %2d  %-58s episodes %4d  restarts %4d  frames %5d (worst %0.6f mV)  failures %0d",
                     c, cname(c), n_ep[c], n_chk[c], n_frames[c], max_dev[c] * 1e3, n_fail[c]);
        end
        $display("READY after the wake: at most %0.0f ns; RUN after READY: at most %0d clocks",
                 max_ready, max_run);
        $display("failures = %0d", fails);
        $finish;
    end
endmodule
