clk: non-overlap of lf_clkgen's two phases with RUN toggling at CLK rising edges
* CLK (256 kHz, VDDL levels, 1 ns edges, 1 kohm source) -> lf_lvlshift -> lf_clkgen.  RUN comes
* from a second lf_lvlshift whose input toggles 0.4 ns after CLK's rising mid-point, as the
* sequencer's flop would: RUN rises at rising edge 0, falls at edge 3 and rises again at edge 6;
* 9.5 periods in all.  Each phase net carries 3 lf_tgate (A on 10 pF, B on a 0.5 pF cap_cmim) and
* 100 fF of route.
* leifilt/measure/clk_post.py reads the phase nets and RUNH: a gap is valid only with 6 whole pulses on each
* phase net, no runt (under 40 % of T/2) and no pulse that starts while RUN is low; otherwise the
* run fails (design review R2).  Printed: gap_ns (the 'nonoverlap' row: smallest gap over every
* pair of nets of the two phases and every pulse, an overlap negative), gap_12_ns, gap_21_ns,
* gap_n_ns, gap_p_ns, gap_x_ns (by direction and polarity), i_clkgen_ua and i_ls_ua (supply of
* lf_clkgen and of the two shifters over 3 running periods), i_clkgen_sleep_ua (RUN low).

.include ip/lf_lvlshift.spice
.include ip/lf_clkgen.spice
.include ip/lf_tgate.spice

.include benches/constants.inc
* first CLK rising edge (start of its 1 ns ramp)
.param tz={tck/2}

* supplies: separate sources so that each block's current can be read
Vdd vdd 0 {vdd}
Vdcg vdcg 0 {vdd}
Vdls vdls 0 {vdd}
Vdll vdll 0 {vddl}
Vbias vbias 0 {0.125*vdd}

* CLK and RUN on VDDL levels, 1 ns edges, through 1 kohm
Vclk clks 0 PULSE(0 {vddl} {tz} 1n 1n {tck/2-1n} {tck})
Rclk clks clk 1k
Vrun runs 0 PWL(0 0 {tz+0.4n} 0 {tz+1.4n} {vddl} {tz+3*tck+0.4n} {vddl} {tz+3*tck+1.4n} 0
+ {tz+6*tck+0.4n} 0 {tz+6*tck+1.4n} {vddl})
Rrun runs run 1k

XLSCK vdll vdls 0 clk ckh ckhb lf_lvlshift
XLSRUN vdll vdls 0 run runh runhb lf_lvlshift
Cwck ckh 0 20f
Cwrun runh 0 20f

XCG vdcg 0 ckh runh p1 p1b p2 p2b lf_clkgen
Cwp1 p1 0 100f
Cwp1b p1b 0 100f
Cwp2 p2 0 100f
Cwp2b p2b 0 100f

* three switches on each phase, as in the ladder; held nodes biased near 12.5 % duty
XT11 a11 b11 p1 p1b vdd 0 lf_tgate
XT12 a12 b12 p1 p1b vdd 0 lf_tgate
XT13 a13 b13 p1 p1b vdd 0 lf_tgate
XT21 a21 b21 p2 p2b vdd 0 lf_tgate
XT22 a22 b22 p2 p2b vdd 0 lf_tgate
XT23 a23 b23 p2 p2b vdd 0 lf_tgate
CA11 a11 0 10p
CA12 a12 0 10p
CA13 a13 0 10p
CA21 a21 0 10p
CA22 a22 0 10p
CA23 a23 0 10p
RA11 a11 vbias 1g
RA12 a12 vbias 1g
RA13 a13 vbias 1g
RA21 a21 vbias 1g
RA22 a22 vbias 1g
RA23 a23 vbias 1g
* 1 Gohm from each switched node to the bias: an open switch leaves it floating, and the operating
* point does not converge without a DC path
RB11 b11 vbias 1g
RB12 b12 vbias 1g
RB13 b13 vbias 1g
RB21 b21 vbias 1g
RB22 b22 vbias 1g
RB23 b23 vbias 1g
XCB11 b11 0 cap_cmim w={cu_side} l={cu_side}
XCB12 b12 0 cap_cmim w={cu_side} l={cu_side}
XCB13 b13 0 cap_cmim w={cu_side} l={cu_side}
XCB21 b21 0 cap_cmim w={cu_side} l={cu_side}
XCB22 b22 0 cap_cmim w={cu_side} l={cu_side}
XCB23 b23 0 cap_cmim w={cu_side} l={cu_side}

.save v(p1) v(p1b) v(p2) v(p2b) v(runh)
.save vdcg#branch vdls#branch vdll#branch

.control
set wr_singlescale
set wr_vecnames
* tz + 9 T + 0.3 us: the phi2 that follows edge 8 ends at edge 9; a phi1 may start after it
tran 2n 37.41u
let i_cg = -vdcg#branch
let i_ls = -(vdls#branch + vdll#branch)
wrdata clk_rec.txt v(p1) v(p1b) v(p2) v(p2b) v(runh) i_cg i_ls
.endc
.end
