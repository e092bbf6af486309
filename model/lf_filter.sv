// lf_filter: real-number model of the leifilt ladder by its exact charge equations
// (the plan, section "Ladder (exact charge equations, per clock period)").
//
// NA is the anti-alias node: the PWM driver puts VDD or 0 on R_aa, and NA follows it through
// R_aa C_aa exactly (one exponential between any two edges); Cs1 is tied to NA during phi1, so
// NA and Cs1 follow together with R_aa (C_aa + Cs1).  At the start of a phase every switched unit
// shares its charge with the node it joins:
//   phi1 (CK high):  NA, q1 <- (C_aa VA + Cs1 q1) / (C_aa + Cs1)
//                    V1, q2 <- (C1 V1 + Cs2 q2) / (C1 + Cs2)
//                    V2, q3 <- (C2 V2 + Cs3 q3) / (C2 + Cs3)
//   phi2 (CK low):   Vk, qk <- (Ck Vk + Csk qk) / (Ck + Csk),  k = 1, 2, 3
//   between edges:   VA <- Vin + (VA - Vin) exp(-dt / tau), tau = R_aa (C_aa + Cs1) in phi1,
//                    R_aa C_aa in phi2; with R_aa = 0 NA is the driver itself
// RUN gates the phases as lf_clkgen does (phi1 = CK & RUN, phi2 = ~CK & RUN): low holds every
// state, the driver three-state and NA isolated.  A RUN that rises at a CK rising edge starts a
// whole phi1 there; one that falls at a CK rising edge ends after a whole phi2.  Inputs that change
// in one time step are taken together: the model settles 1 ps after the step's first change and
// counts the change at its own time (the outputs move 1 ps late).  The outputs change at input
// edges only: va is NA at the last edge, not between edges.
// Parameters at run time: +lf_params=FILE, lines "name value" in SI units (V, ohm, F), every one
// of vdd raa caa cs1 cs2 cs3 c1 c2 c3 vos given once; '#' starts a comment line.
`timescale 1ns / 1fs

module lf_filter #(
    parameter real VDD = 3.3,
    parameter real RAA = 390e3,       // leifilt/constants.py: R_aa
    parameter real CAA = 90e-12,      // 180 Cu
    parameter real CS1 = 0.5e-12,     // 1 Cu
    parameter real CS2 = 0.5e-12,
    parameter real CS3 = 0.5e-12,
    parameter real C1 = 38e-12,       // 76 Cu
    parameter real C2 = 38e-12,
    parameter real C3 = 38e-12,
    parameter real VOS = 0.0          // buffer offset
) (
    input  wire clk,
    input  wire run,
    input  wire pwm,
    output real vout,
    output real va,
    output real v1,
    output real v2,
    output real v3
);

    // PARAMETERS (run time)
    real vdd = VDD, raa = RAA, caa = CAA, vos = VOS;
    real cs1 = CS1, cs2 = CS2, cs3 = CS3;
    real c1 = C1, c2 = C2, c3 = C3;

    // STATE
    real na = 0.0, n1 = 0.0, n2 = 0.0, n3 = 0.0;     // node voltages
    real q1 = 0.0, q2 = 0.0, q3 = 0.0;               // switched units
    real vin = 0.0;                                   // driver level since t_last
    real t_last = 0.0;                                // s
    integer phase = 0;                                // 0 hold, 1 phi1, 2 phi2

    // EVENTS
    localparam real SETTLE = 0.001;                   // ns
    real t_ev = 0.0;
    reg pending = 1'b0;
    event kick;

    function automatic real now_s();
        now_s = $realtime * 1e-9;
    endfunction

    function automatic real share(input real c_a, input real v_a, input real c_b, input real v_b);
        share = (c_a * v_a + c_b * v_b) / (c_a + c_b);
    endfunction

    // NA (and Cs1 in phi1) follow vin up to time t; frozen while held
    task automatic follow(input real t);
        real tau, e;
        if (phase != 0) begin
            if (raa == 0.0)
                na = vin;
            else begin
                tau = raa * (caa + (phase == 1 ? cs1 : 0.0));
                e = $exp(-(t - t_last) / tau);
                na = vin + (na - vin) * e;
            end
            if (phase == 1) q1 = na;
        end
        t_last = t;
    endtask

    task automatic phi1_start();
        if (raa == 0.0) q1 = na;
        else begin
            na = share(caa, na, cs1, q1);
            q1 = na;
        end
        n1 = share(c1, n1, cs2, q2);
        q2 = n1;
        n2 = share(c2, n2, cs3, q3);
        q3 = n2;
    endtask

    task automatic phi2_start();
        n1 = share(c1, n1, cs1, q1);
        q1 = n1;
        n2 = share(c2, n2, cs2, q2);
        q2 = n2;
        n3 = share(c3, n3, cs3, q3);
        q3 = n3;
    endtask

    task automatic publish();
        va = na;
        v1 = n1;
        v2 = n2;
        v3 = n3;
        vout = n3 + vos;
    endtask

    // a boundary state (end of phi2: each unit holds its node), for benches
    task automatic preset(input real a, input real b, input real c, input real d);
        follow(now_s());
        na = a; n1 = b; n2 = c; n3 = d;
        q1 = b; q2 = c; q3 = d;
        publish();
    endtask

    always @(clk or run or pwm)
        if (!pending) begin
            pending = 1'b1;
            t_ev = now_s();
            -> kick;
        end

    always @(kick) begin : settle
        integer next;
        #(SETTLE);
        follow(t_ev);
        next = (run === 1'b1) ? ((clk === 1'b1) ? 1 : (clk === 1'b0) ? 2 : 0) : 0;
        if (next != phase) begin
            phase = next;
            if (next == 1) phi1_start();
            if (next == 2) phi2_start();
        end
        vin = (pwm === 1'b1) ? vdd : 0.0;
        publish();
        pending = 1'b0;
    end

    // PARAMETER FILE
    reg [9:0] seen = 10'b0;

    task automatic take(input string name, input real value);
        integer k;
        k = -1;
        if (name == "vdd") begin vdd = value; k = 0; end
        else if (name == "raa") begin raa = value; k = 1; end
        else if (name == "caa") begin caa = value; k = 2; end
        else if (name == "cs1") begin cs1 = value; k = 3; end
        else if (name == "cs2") begin cs2 = value; k = 4; end
        else if (name == "cs3") begin cs3 = value; k = 5; end
        else if (name == "c1") begin c1 = value; k = 6; end
        else if (name == "c2") begin c2 = value; k = 7; end
        else if (name == "c3") begin c3 = value; k = 8; end
        else if (name == "vos") begin vos = value; k = 9; end
        if (k < 0) $fatal(1, "lf_filter: unknown parameter '%0s'", name);
        if (seen[k]) $fatal(1, "lf_filter: parameter %0s given twice", name);
        seen[k] = 1'b1;
    endtask

    initial begin : params
        string file, line, name, extra;
        integer fd, got;
        real value;
        if ($value$plusargs("lf_params=%s", file)) begin
            fd = $fopen(file, "r");
            if (fd == 0) $fatal(1, "lf_filter: no parameter file %0s", file);
            while (!$feof(fd)) begin
                line = "";
                got = $fgets(line, fd);
                name = "";
                got = $sscanf(line, "%s %f %s", name, value, extra);
                if (got <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
                if (got != 2) $fatal(1, "lf_filter: %0s: garbled line '%0s'", file, line);
                take(name, value);
            end
            $fclose(fd);
            if (seen != 10'h3ff) $fatal(1, "lf_filter: %0s: missing values (given %b of 10)", file, seen);
        end
        if (!(vdd > 0.0 && raa >= 0.0 && caa >= 0.0 && ((raa > 0.0) == (caa > 0.0)) && cs1 > 0.0 && cs2 > 0.0
              && cs3 > 0.0 && c1 > 0.0 && c2 > 0.0 && c3 > 0.0))
            $fatal(1, "lf_filter: capacitors and VDD must be positive; R_aa and C_aa come together");
        publish();
    end

endmodule
