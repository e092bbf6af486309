clkgen: non-overlap of lf_clkgen alone, both switch polarities, RUN toggling at CK rising edges
* CK and RUNH ideal on VDD levels with 2 ns edges (the shifters' own edges are in the clk bench of
* signoff/leifilt.toml).  RUNH toggles 0.5 ns after CK's rising mid-point, as the sequencer's flop
* behind its shifter would: up at rising edge 0, down at edge 3, up again at edge 6; 9.5 periods
* in all.  Each phase net carries 3 lf_tgate (A on 10 pF, B on a 0.5 pF cap_cmim) and 100 fF of
* route, as in the ladder; lf_tgate's devices come from ip/lf_tgate.spice (it is drawn only inside
* lf_core, so here it is a load model, not a cell under test).
* leifilt/measure/clkgen.py reads clkgen_rec.txt: a gap counts only with 6 whole pulses on each
* phase net, no runt (under 40 % of T/2) and no pulse that starts while RUN is low; otherwise the
* run fails.  Printed: gap_ns (the 'clkgen_nonoverlap' row: smallest gap over every pair of nets
* of the two phases and every pulse, an overlap negative), gap_12_ns, gap_21_ns, gap_n_ns,
* gap_p_ns, gap_x_ns, i_clkgen_ua (mean supply over the first three running periods).

.include ip/lf_clkgen.spice
.include ip/lf_tgate.spice

.param tper=3.90625u
* first CK rising edge (start of its 2 ns ramp)
.param tz={tper/2}
.param tr=2n
.param trun={tz+tr/2+0.5n}

Vdd vdd 0 {vdd}
Vdcg vdcg 0 {vdd}
Vbias vbias 0 {0.125*vdd}

Vck ck 0 PULSE(0 {vdd} {tz} {tr} {tr} {tper/2-tr} {tper})
Vrun runh 0 PWL(0 0 {trun} 0 {trun+tr} {vdd} {trun+3*tper} {vdd} {trun+3*tper+tr} 0
+ {trun+6*tper} 0 {trun+6*tper+tr} {vdd})

XCG vdcg 0 ck runh p1 p1b p2 p2b lf_clkgen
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
XCB11 b11 0 cap_cmim w=18.26u l=18.26u
XCB12 b12 0 cap_cmim w=18.26u l=18.26u
XCB13 b13 0 cap_cmim w=18.26u l=18.26u
XCB21 b21 0 cap_cmim w=18.26u l=18.26u
XCB22 b22 0 cap_cmim w=18.26u l=18.26u
XCB23 b23 0 cap_cmim w=18.26u l=18.26u

.save v(p1) v(p1b) v(p2) v(p2b) v(runh) vdcg#branch

.control
set wr_singlescale
set wr_vecnames
* tz + 9 T + 0.3 us: the phi2 that follows edge 8 ends at edge 9
tran 2n 37.41u
let i_cg = -vdcg#branch
wrdata clkgen_rec.txt v(p1) v(p1b) v(p2) v(p2b) v(runh) i_cg
.endc
.end
