// Self-checking Icarus bench of lf_seq alone (RTL or gate netlist): frame-aligned stop and restart.
// Prints each failure, one line a case, then `seq_failures = N`; $fatal when N > 0.
`timescale 1ns / 1ps

module tb_lf_seq;
    // TIMING
    localparam real T   = 3906.25;           // 256 kHz
    localparam real OFS = 0.4 * T;           // PWM edges 0.4 T after a CLK rising edge
    localparam int  F   = 32;                // clocks a frame (8 kHz)
    localparam int  NC  = 13;                // cases

    logic CLK = 1'b0, RST_N = 1'b1, SLEEP = 1'b0, PWM = 1'b0;
    wire  EN, RUN, READY;

    lf_seq dut (.CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .PWM(PWM), .EN(EN), .RUN(RUN),
                .READY(READY));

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
            if (pmode == P_RUN) PWM = ideal(pg);
            else if (pmode == P_RESUME && ideal(pg) == PWM) pmode = P_RUN;  // resumes at its phase
            #(T);
        end
    end

    `include "lf_seq_checks.svh"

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
        pwm_at_wake = !(pwm == 2 || pwm == 3);
        expect_slip = (clk == 3);
        if (pwm == 3) begin
            pmode = P_HOLD;
            wait_until(t_of(cur_m() + 50, 0.2));
        end
        m_s = next_m(cur_m() + 2, ks);
        wait_until(t_of(m_s, fs));
        if (pwm == 1 && c < 4) begin
            ci = PWM ? 2 : 3;
            n_ep[c]--;
            n_ep[ci]++;
        end
        SLEEP = 1'b1;
        if (pwm == 1 || pwm == 2) pmode = P_HOLD;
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
        // R13: CLK back 0.9 T late against PWM (a shift logic cannot recover): printed, not judged
        for (int dj = 0; dj < 3; dj++) begin
            H_next = duty[dj];
            wait_until(t_of(next_m(cur_m() + 1, 2) + F, 0.5));
            episode(12, 5 + 9 * dj, 0.3, 90, 11, 0.55, 0, 3, 0);
        end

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
