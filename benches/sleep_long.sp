leifilt sleep_long: hold through 25 ms of sleep at 85 C with CLK and PWM stopped, two copies of the analog part
* The long quiet of low-power idle (the plan, Integration data; design review W4, W5).  Each copy is
* lf_analog into its 10 pF, with CLK, RUN and EN from bench sources through its own level shifters
* (as func and dcerr: the 2 ms bench covers the sequencer's stop and restart), PWM stopped low,
* 12.5 % duty.  Times in clock periods T of the CLK grid, rising edges at t0 + n T, t0 = 4 us
* (leifilt/gen/stimuli.py holds the schedule, LONG_*):
*   states preset at edge 0 to the periodic state with PWM rising 4.25 T later (lf_stateg_p125e);
*   RUN high at edge 0, low at edge 2 (2.25 T before the frame's PWM rise: NA at its lowest,
*   0.025 VDD, where the isolation gate leaks most, design review W4), EN low at edge 3, CLK's last
*   edge 4; PWM stays low; CLK again from edge 6428; EN high (the wake) at 6430.25 T (6427.25 T =
*   25.106 ms off); RUN high again at edge 6434, the stop's clock of the frame (PWM would rise
*   again at its old phase at 6436.25 T, after the run's end).  Nothing after the restart is run.
* GROUND AT THE HELD LEVEL.  The kit's cap_cmim puts 55 mohm in series with each unit, and ngspice's
* round-off then moves a node of many units in proportion to its potential: 180 bare units at
* 2.78 V drift +9.7 mV in 25 ms, at 0.41 V +1.4 mV, at 0.064 V +0.2 mV (doc/notes_sleep_long.md),
* which in the 2 ms bench reads as NA's 0.53 mV/ms (design review W4).  So each copy puts its VSS
* below ngspice's ground by the level of the nodes it is judged on: copy a by NA's (0.025 VDD: NA,
* na_hold_long), copy b by the ladder's (0.125 VDD: N1-N3 and VOUT, hold_long and wake_phase_long);
* every voltage across every device is as in a copy on ground.
* The step cap (tran's tmax, 20 us) is on the sleep's own scale; the PWL sources' breakpoints still
* force steps at every edge (design review W5).  leifilt/measure/sleep_long_post.py prints the rows'
* figures against each copy's VSS.  85 C.

.include benches/presets.inc
.include benches/stim_sleep_long.inc

.include benches/constants.inc
.param t0 = 4u
.csparam t0 = {t0}
.param ra = 0.025
.param rb = 0.125

* one copy: the analog part on its own supplies (VDDX, VDDLX against VSSX), its bench inputs
* through 1 kohm and 100 fF of wire, PWM held low, the VCO's 10 pF
.subckt long_copy vddx vssx vddlx clk_s run_s en_s vout
RCLK clk_s clk 1k
RRUN run_s run 1k
REN en_s en 1k
RPWM vssx pwm 1k
CWCLK clk vssx 100f
CWRUN run vssx 100f
CWEN en vssx 100f
CWPWM pwm vssx 100f
XANA vddx vssx vddlx clk pwm en run vout lf_analog
CLOAD vout vssx 10p
.ends long_copy

* the copies' rails, VSS ramped below ground with the supplies (all nodes start at 0 V, uic)
VSSA vssa 0 pwl(0 0 0.2u {-ra*vdd})
VDDA vdda vssa pwl(0 0 0.2u {vdd})
VDDLA vddla vssa pwl(0 0 0.2u {vddl})
VSSB vssb 0 pwl(0 0 0.2u {-rb*vdd})
VDDB vddb vssb pwl(0 0 0.2u {vdd})
VDDLB vddlb vssb pwl(0 0 0.2u {vddl})
* CLK, RUN and EN of each copy (VCLKA, VRUNA, VENA, ...): benches/stim_sleep_long.inc
XA vdda vssa vddla clk_sa run_sa en_sa vouta long_copy
XB vddb vssb vddlb clk_sb run_sb en_sb voutb long_copy
XPREA xa.xana.xch.xcore.na xa.xana.xch.n1 xa.xana.xch.n2 xa.xana.xch.n3 xa.xana.xch.xcore.s1 xa.xana.xch.xcore.s2 xa.xana.xch.xcore.s3 vdda vssa lf_stateg_p125e
XPREB xb.xana.xch.xcore.na xb.xana.xch.n1 xb.xana.xch.n2 xb.xana.xch.n3 xb.xana.xch.xcore.s1 xb.xana.xch.xcore.s2 xb.xana.xch.xcore.s3 vddb vssb lf_stateg_p125e

.save v(vssa) v(xa.xana.xch.xcore.na) v(xa.run)
.save v(vssb) v(voutb) v(xb.xana.xch.xcore.na) v(xb.xana.xch.n1) v(xb.xana.xch.n2) v(xb.xana.xch.n3)
.save v(xb.xana.xch.xcore.s1) v(xb.xana.xch.xcore.s2) v(xb.xana.xch.xcore.s3) v(xb.run) v(xb.en)

.control
set wr_singlescale
set wr_vecnames
* to 6434.3 T on the CLK grid: just past RUN's rise at edge 6434
tran 1u 25.138m 0 20u uic
rusage all
let t0v = t0 + 0*time
wrdata sleep_long_rec.txt v(vssa) v(xa.xana.xch.xcore.na) v(xa.run) v(vssb) v(voutb) v(xb.xana.xch.xcore.na) v(xb.xana.xch.n1) v(xb.xana.xch.n2) v(xb.xana.xch.n3) v(xb.xana.xch.xcore.s1) v(xb.xana.xch.xcore.s2) v(xb.xana.xch.xcore.s3) v(xb.run) v(xb.en) t0v
.endc
.end
