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
    // TIMING
    localparam real T   = 3906.25;           // 256 kHz
    localparam real OFS = 0.4 * T;           // PWM edges 0.4 T after a CLK rising edge
    localparam int  F   = 32;                // clocks a frame (8 kHz)
    localparam int  NC  = 13;                // cases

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

    // CLOCK: rising edge m at (m - 1/2) T (+ any shift); cg counts the edges whether CLK runs or not
    bit  clk_on = 1'b1;
    real shift_req = 0.0;
    int  cg = 0;
    initial begin
        #(T / 2);
        forever begin
            cg++;
            if (clk_on) CLK = 1'b1;
            #(T / 2);
            CLK = 1'b0;
            if (!clk_on && shift_req > 0.0) begin
                #(shift_req);
                shift_req = 0.0;
            end
            #(T / 2);
        end
    end

    // PWM: frame phase of edge m = (m - g0) mod F, high while below H; edges at edge m + OFS
    localparam int P_RUN = 0, P_HOLD = 1, P_RESUME = 2;   // held: stopped at its level
    localparam int P_STOPPING = 3;                        // runs until RUN falls, then held
    int H = 16, H_next = 16, g0 = 0, pg = 0, pmode = P_RUN;
    function automatic int fphase(input int m);
        return ((m - g0) % F + F) % F;
    endfunction
    function automatic bit ideal(input int m);
        return fphase(m) < H;
    endfunction
    initial begin
        #(T / 2 + OFS);
        forever begin
            pg++;
            if (fphase(pg) == 0) H = H_next;
            if (pmode == P_RUN || (pmode == P_STOPPING && RUN === 1'b1)) PWM = ideal(pg);
            else if (pmode == P_STOPPING) pmode = P_HOLD;
            else if (pmode == P_RESUME && ideal(pg) == PWM) pmode = P_RUN;  // resumes at its phase
            #(T);
        end
    end

    `include "lf_seq_checks.svh"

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

    // EPISODES
    // pwm: 0 runs, 1 stops at SLEEP and resumes 40 clocks before wake, 2 stops at SLEEP until RUN,
    //      3 absent from 50 clocks before SLEEP until RUN
    // clk: 0 runs, 1 stops after READY and resumes 3 clocks before wake, 2 stops in PWM's low half
    //      and resumes in its high half (odd ks: at the first edge after SLEEP falls), 3 as 1 but
    //      0.9 T late
    // rst: 0 none, 1 a reset pulse in sleep, 2 SLEEP falls in reset (a wake by reset)
    task automatic wait_ready_low;
        for (int i = 0; i < 40 && READY !== 1'b0; i++) #(T / 4);
        if (READY !== 1'b0) fail("READY did not fall");
    endtask
    task automatic wait_run_high;
        for (int i = 0; i < 4 * 140 && RUN !== 1'b1; i++) #(T / 4);
        if (RUN !== 1'b1) fail("RUN did not rise");
    endtask

    task automatic episode(input int c, input int ks, input real fs, input int len, input int kw,
                           input real fw, input int pwm, input int clk, input int rst);
        int m_s, m_w, m_x;
        bit late;
        late = (clk == 2 && rst == 0 && ks % 2 == 1);              // SLEEP falls before CLK runs
        ci = c;
        n_ep[c]++;
        if (c == 6 || c == 9 || c == 10 || c == 12) aligned = 1'b0;   // PWM's phase is lost
        pwm_at_wake = !(pwm == 2 || pwm == 3);
        expect_slip = (clk == 3);
        if (pwm == 3) begin
            pmode = P_HOLD;
            wait_until(t_of(cur_m() + 50, 0.2));
        end
        m_s = next_m(cur_m() + 2, ks);
        wait_until(t_of(m_s, fs));
        SLEEP = 1'b1;
        if (pwm == 1) pmode = P_STOPPING;                          // the ladder sees it to the stop
        if (pwm == 2) pmode = P_HOLD;
        // sleep: wake edge m_w
        if (c == 7) m_w = m_s + len;
        else m_w = next_m(m_s + len, kw);
        if (clk == 2) begin
            m_x = next_m(m_s + 5, H + 3 + ks % (F - H - 4));      // low half, synchroniser at 0
            m_w = m_x + 4;                                        // room for a reset pulse
            while (fphase(m_w) != 0) m_w++;
            m_w += 1 + kw % (H - 1);                              // high half, after its rise
            if (m_w < m_s + len) m_w += F * ((m_s + len - m_w + F - 1) / F);
        end
        wait_ready_low();
        if (pwm == 1 && c < 4) begin                                // case 2 or 3: the level it stopped at
            ci = PWM ? 2 : 3;
            n_ep[c]--;
            n_ep[ci]++;
        end
        if (clk == 2) begin
            wait_until(t_of(m_x, 0.7));
            clk_on = 1'b0;
        end else if (clk == 1 || clk == 3) begin
            wait_until(t_of(m_s + 4, 0.7));
            clk_on = 1'b0;
            if (clk == 3) shift_req = 0.9 * T;
        end
        if (rst == 1) begin
            #(0.2 * T);
            RST_N = 1'b0;
            #(1.2 * T);
            RST_N = 1'b1;
        end
        if (pwm == 1) begin
            wait_until(t_of(m_w - 40, 0.1));
            pmode = P_RESUME;
        end
        if (rst == 2) begin
            wait_until(t_of(m_w - 2, 0.3));
            RST_N = 1'b0;
        end
        if (clk == 1 || clk == 3) begin
            wait_until(t_of(m_w - 4, 0.6));
            clk_on = 1'b1;
        end else if (clk == 2 && !late) begin
            wait_until(t_of(m_w - 1, 0.6));                        // resumes at edge m_w
            clk_on = 1'b1;
        end
        if (rst == 2) begin
            wait_until(t_of(m_w, fw));
            SLEEP = 1'b0;
            wait_until(t_of(m_w + 1, 0.5));
            RST_N = 1'b1;
        end else begin
            wait_until(t_of(m_w, fw));
            SLEEP = 1'b0;
            if (late) clk_on = 1'b1;                               // resumes at edge m_w + 1
        end
        wait_run_high();
        if (pwm == 2 || pwm == 3) pmode = P_RESUME;
        wait_until(t_of(cur_m() + (pwm >= 2 ? 2 * F : F) + 8 + ks % 5, 0.5));  // frame starts first
    endtask

    // SLEEP high for d (a fraction of a clock to two clocks): RUN may fall with READY kept
    task automatic early_fall(input int ks, input real fs, input real d);
        int m_s;
        ci = 8;
        n_ep[8]++;
        pwm_at_wake = 1'b1;
        expect_slip = 1'b0;
        m_s = next_m(cur_m() + 2, ks);
        wait_until(t_of(m_s, fs));
        SLEEP = 1'b1;
        #(d * T);
        SLEEP = 1'b0;
        wait_until(t_of(m_s + 4, 0.5));
        if (RUN !== 1'b1) wait_run_high();
        wait_until(t_of(cur_m() + F + 8, 0.5));
    endtask

    real fr[4] = '{0.05, 0.3, 0.55, 0.8};
    int  duty[3] = '{4, 8, 16};
    int  nfin;
    initial begin
        // POWER-UP: outputs unknown until the reset; then known; reset = a wake with p = 0
        #1 RST_N = 1'b0;
        #1;
        xcheck = 1'b1;
        if (((^{EN, RUN, READY}) === 1'bx) || EN !== 1'b1 || RUN !== 1'b0 || READY !== 1'b0) begin
            ci = 11;
            fail($sformatf("in reset EN=%b RUN=%b READY=%b, expected 1 0 0", EN, RUN, READY));
        end
        started = 1'b1;
        H = 16;
        H_next = 16;
        n_ep[11]++;
        wait_until(t_of(7, 0.6));
        RST_N = 1'b1;
        wait_run_high();
        wait_until(t_of(cur_m() + 2 * F, 0.5));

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
                episode(6, k, fr[(k + 1) % 4], 60, k, fr[(k + 3) % 4], 0, 2, 1 + k % 2);
                episode(9, k, fr[k % 4], 60, (3 * k + 7) % F, fr[(k + 1) % 4], 3, k % 2, k % 3 == 0);
                episode(10, k, fr[(k + 1) % 4], 60, (9 * k + 2) % F, fr[(k + 2) % 4], 2, 0, 0);
            end
        end
        // R13: CLK back 0.9 T late against PWM (a shift logic cannot recover): printed, not judged
        for (int dj = 0; dj < 3; dj++) begin
            H_next = duty[dj];
            wait_until(t_of(next_m(cur_m() + 1, 2) + F, 0.5));
            episode(12, 5 + 9 * dj, 0.3, 90, 11, 0.55, 0, 3, 0);
        end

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
