// The sequencer benches' shared part, included inside tb_lf_seq and tb_lf_seq_model: the PWM
// grid's times, the case names, the failure count, the episode's restart-count check, and the
// checks that hold throughout (every output known after reset; EN low while CLK is stopped in
// sleep).  It uses the including bench's T, F, NC, CLK, PWM, SLEEP, EN, RUN, READY and fphase.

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
