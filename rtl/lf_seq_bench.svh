// The sequencer benches' shared part, included inside tb_lf_seq (lf_seq alone) and tb_lf_seq_model
// (lf_seq around the filter model), after the bench's own CLK, RST_N, SLEEP, PWM, EN, RUN and READY
// and its PWM_TO_STOP (1: PWM stopped at SLEEP runs on until RUN falls, as a PLL that stops its
// PWM on READY's fall would; 0: it stops at its level at once).  It holds the clock and PWM grid,
// the case names, the failure count, the checks that hold throughout (the restart's count after
// each wake, every output known after reset, EN low while CLK is stopped in sleep), the episodes
// that drive the cases and the power-up reset.  Each bench keeps its own schedule and summary.

    // TIMING
    `include "lf_constants.svh"
    localparam real T   = LF_TCK_NS;
    localparam real OFS = 0.4 * T;           // PWM edges 0.4 T after a CLK rising edge
    localparam int  F   = LF_FRAME;
    localparam int  NC  = 13;                // cases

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

    function automatic realtime t_of(input int m, input real f);   // f T after edge m (PWM grid)
        return (m - 0.5 + f) * T;
    endfunction
    function automatic int cur_m();
        return $rtoi($realtime / T + 0.5);
    endfunction
    function automatic int next_m(input int after, input int k);      // first m >= after at phase k
        int m;
        m = after;
        while (fphase(m) != k) m++;
        return m;
    endfunction
    task automatic wait_until(input realtime t);                     // a bench event in order
        if (t < $realtime) fail($sformatf("bench: event at %0.1f us already past", t / 1000.0));
        else #(t - $realtime);
    endtask

    // CASES
    function automatic string cname(input int c);
        case (c)
            0:  return "PWM running, CLK running through sleep";
            1:  return "PWM running, CLK stopped in sleep";
            2:  return "PWM stops high at SLEEP, resumed before wake, CLK stopped";
            3:  return "PWM stops low at SLEEP, resumed before wake, CLK stopped";
            4:  return "CLK running through sleep, PWM stopped at SLEEP";
            5:  return "CLK stopped in PWM's low half, woken in its high half";
            6:  return "reset in sleep (pulse, or wake by reset), p = 0";
            7:  return "sleep shorter than one frame";
            8:  return "SLEEP falls again before READY falls";
            9:  return "PWM absent (40-clock start)";
            10: return "PWM stops at SLEEP, absent at wake (40-clock start)";
            11: return "reset as wake at power-up, p = 0";
            12: return "CLK resumed 0.9 T late (R13, expected slip)";
            default: return "?";
        endcase
    endfunction

    int fails = 0, ci = 11;
    int n_ep[NC], n_chk[NC], n_fail[NC];
    task automatic fail(input string msg);
        $display("FAIL [%s] t=%0.1f us: %s", cname(ci), $realtime / 1000.0, msg);
        fails++;
        n_fail[ci]++;
    endtask

    // REFERENCE: clock edges counted from the last PWM rising edge, at RUN's fall and at its rise
    int      rise_cg = 0, sr_cg = 0, sf_cg = 0, stop_cg = 0, w_cg = 0, n_stop = 0;
    bit      rise_ok = 0, started = 0, xcheck = 0, stop_p40 = 1, reset_wake = 1;
    bit      pwm_at_wake = 1, expect_slip = 0;
    realtime rise_t = 0, sf_t = 0, stop_t = 0, stop_rise_t = 0, max_ready = 0;
    int      max_run = 0;

    always @(posedge PWM) begin
        rise_cg = cg;
        rise_t  = $realtime;
        rise_ok = 1'b1;
    end
    always @(posedge SLEEP) sr_cg = cg;
    always @(negedge SLEEP) if (RST_N === 1'b1) begin
        sf_cg = cg;
        sf_t  = $realtime;
    end
    always @(negedge SLEEP) if (started) begin
        #1;
        if (EN !== 1'b1) fail("EN not high 1 ns after SLEEP fell");
    end
    always @(negedge RST_N) reset_wake = 1'b1;
    always @(posedge RST_N) if (SLEEP === 1'b0) begin
        sf_cg = cg;
        sf_t  = $realtime;
    end

    always @(negedge RUN) if (started && RST_N === 1'b1) begin
        stop_cg     = cg;
        stop_t      = $realtime;
        stop_rise_t = rise_t;
        n_stop      = rise_ok ? cg - rise_cg : 9999;
        stop_p40    = n_stop >= 44;                    // no PWM edge counted for 40 clocks
        reset_wake  = 1'b0;
        w_cg        = cg;                              // READY may stay up (short SLEEP)
        if (cg != sr_cg + 2)
            fail($sformatf("RUN fell at CLK edge %0d after SLEEP rose, expected 2", cg - sr_cg));
    end
    always @(negedge READY) if (started && RST_N === 1'b1) begin
        if (cg != stop_cg + 1)
            fail($sformatf("READY fell %0d edges after RUN, expected 1", cg - stop_cg));
        #1;
        if (SLEEP === 1'b1 && EN !== 1'b0) fail("EN high after READY fell with SLEEP high");
    end
    always @(posedge READY) if (started) begin
        w_cg = cg;
        if (cg != sf_cg + 2)
            fail($sformatf("READY rose at CLK edge %0d after the wake, expected 2", cg - sf_cg));
        if ($realtime - sf_t > 10000.0)
            fail($sformatf("READY %0.0f ns after the wake, over 10 us", $realtime - sf_t));
        if ($realtime - sf_t > max_ready) max_ready = $realtime - sf_t;
    end
    always @(posedge RUN) if (started) check_restart();

    task automatic check_restart;
        int  n_start, n_exp, d;
        bit  forced;
        real slip;
        n_chk[ci]++;
        n_start = rise_ok ? cg - rise_cg : 9999;
        forced  = !pwm_at_wake || (stop_p40 && !reset_wake);
        if (cg - w_cg > max_run) max_run = cg - w_cg;
        if (forced) begin
            if (cg - w_cg != 41)
                fail($sformatf("forced start %0d edges after READY, expected 41", cg - w_cg));
        end else begin
            n_exp = reset_wake ? 4 : n_stop;
            d = ((n_start - n_exp) % F + F) % F;
            if (cg - w_cg > 68)
                fail($sformatf("RUN rose %0d edges after READY, over 68", cg - w_cg));
            if (expect_slip) begin
                slip = (($realtime - rise_t) - (stop_t - stop_rise_t)) / T;
                while (slip > F / 2) slip -= F;
                while (slip <= -F / 2) slip += F;
                $display("EXPECTED SLIP [%s] H=%0d: stop count %0d, restart count %0d (%0d clocks),",
                         cname(ci), H, n_stop, n_start, d > F / 2 ? d - F : d);
                $display("    the restart in time %+0.2f T against the stop (PWM edges fixed)", slip);
            end else if (d != 0) begin
                fail($sformatf("restart count %0d, stop count %0d (slip %0d clocks, H=%0d)",
                               n_start, n_exp, d > F / 2 ? d - F : d, H));
            end
        end
    endtask

    // every output known, from the first reset on; EN low whenever CLK is stopped after READY fell
    // in sleep (SLEEP falling raises EN at once, by design, also before CLK runs again)
    always @(posedge CLK) if (xcheck) begin
        #1;
        if (((^{EN, RUN, READY}) === 1'bx)) fail($sformatf("unknown output EN=%b RUN=%b READY=%b",
                                                         EN, RUN, READY));
    end
    always @(EN or RUN or READY) if (xcheck) begin
        #0.5;
        if (((^{EN, RUN, READY}) === 1'bx)) fail("unknown output");
    end
    always @(EN or READY or clk_on or SLEEP) if (started) begin
        #0.5;
        if (!clk_on && READY === 1'b0 && SLEEP === 1'b1 && EN !== 1'b0)
            fail("EN high while CLK is stopped");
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
        pwm_at_wake = !(pwm == 2 || pwm == 3);
        expect_slip = (clk == 3);
        if (pwm == 3) begin
            pmode = P_HOLD;
            wait_until(t_of(cur_m() + 50, 0.2));
        end
        m_s = next_m(cur_m() + 2, ks);
        wait_until(t_of(m_s, fs));
        SLEEP = 1'b1;
        if (pwm == 1) pmode = PWM_TO_STOP ? P_STOPPING : P_HOLD;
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

    // the sleep's and wake's phases within a clock period, and the three duties (clocks high of 32)
    real fr[4] = '{0.05, 0.3, 0.55, 0.8};
    int  duty[3] = '{4, 8, 16};

    // POWER-UP: outputs unknown until the reset; then known; reset = a wake with p = 0
    task automatic power_up;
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
    endtask

    // R13: CLK back 0.9 T late against PWM (a shift logic cannot recover), once at each duty:
    // printed, not judged
    task automatic late_clock_episodes;
        for (int dj = 0; dj < 3; dj++) begin
            H_next = duty[dj];
            wait_until(t_of(next_m(cur_m() + 1, 2) + F, 0.5));
            episode(12, 5 + 9 * dj, 0.3, 90, 11, 0.55, 0, 3, 0);
        end
    endtask
