leifilt idd: active supply current, VDD and VDDL together, at 50 % duty
* leifilt as a whole with the sequencer's gates; bench sources on 1.2 V levels, 1 ns edges,
* 1 kohm, 100 fF of input wire.  CLK grid from tg = 1 us; RST_N rises at 0.5 us, PWM (50 %) at
* 4.25 T, so the sequencer's start raises RUN at edge 8, where the states are preset to the
* model's periodic state.  The currents of the VDD and VDDL sources are averaged over one frame,
* edges 10 to 42.  The bench's own drivers (CLK, PWM, SLEEP, RST_N) are not counted.

.include benches/presets.inc
.include benches/stim_idd.inc

.param tck = 3.90625u

VDD vdd 0 pwl(0 0 0.2u {vdd})
VDDL vddl 0 pwl(0 0 0.2u {vddl})
* CLK (VCLK, benches/stim_idd.inc): rising at 1 us + n T; PWM (VPWM, same file) 50 % from 4.25 T
RCLK clk_s clk 1k
VRST rst_s 0 pwl(0 0 0.5u 0 {0.5u+1n} {vddl})
RRST rst_s rst_n 1k
VSLP sleep 0 0
RPWM pwm_s pwm 1k
CWCLK clk 0 100f
CWRST rst_n 0 100f
CWSLP sleep 0 100f
CWPWM pwm 0 100f

XDUT vdd 0 vddl clk pwm sleep rst_n vout ready leifilt
CLOAD vout 0 10p
CREADY ready 0 5f

XPRE xdut.xana.xch.xcore.na xdut.xana.xch.n1 xdut.xana.xch.n2 xdut.xana.xch.n3 xdut.xana.xch.xcore.s1 xdut.xana.xch.xcore.s2 xdut.xana.xch.xcore.s3 vdd lf_state_p50

.save i(vdd) i(vddl) v(vout)

.control
tran 1u 166.1u 0 0.5u uic
meas tran idd_vdd_avg avg i(vdd) from=40.0625u to=165.0625u
meas tran idd_vddl_avg avg i(vddl) from=40.0625u to=165.0625u
let ivdd = -1e6 * idd_vdd_avg
let ivddl = -1e6 * idd_vddl_avg
let itot = ivdd + ivddl
echo "idd_vdd_ua = $&ivdd"
echo "idd_vddl_ua = $&ivddl"
echo "idd_ua = $&itot"
.endc
.end
