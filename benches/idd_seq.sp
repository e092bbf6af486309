leifilt idd, sequencer: its VDDL current on transistors while it runs, at 50 % duty
* Run by leifilt/measure/idd.py, which puts signoff's header and cell netlist in place of the two
* include lines.  lf_seq's gate netlist on the kit's cell transistors (954 MOS: about 8 s of CPU a
* clock period), fed as in benches/idd_vdd.sp (RST_N rises at 0.5 us, PWM 50 % from 4.25 T, RUN up
* at edge 8); EN, RUN and READY loaded by their route and a shifter's input.  Its current is
* averaged over edges 10 to 14, after the start, a few periods of the running state (the plan,
* "CPU of the work beyond the specification"): no PWM edge falls in them, and the synchroniser's
* two flops toggling at PWM's edges are a small part of a frame's charge.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/stim_idd.inc
.include benches/constants.inc
.param tg = 1u
.csparam tg = {tg}

VDDL vddl 0 pwl(0 0 0.2u {vddl})
RCLK clk_s clk 1k
VRST rst_s 0 pwl(0 0 0.5u 0 {0.5u+1n} {vddl})
RRST rst_s rst_n 1k
VSLP sleep 0 0
RPWM pwm_s pwm 1k
CWCLK clk 0 100f
CWRST rst_n 0 100f
CWSLP sleep 0 100f
CWPWM pwm 0 100f

XSEQ vddl 0 clk rst_n sleep pwm en run ready lf_seq
* route and a shifter's input (two 1.2 V gates, about 3 fF)
CWEN en 0 23f
CWRUN run 0 23f
CREADY ready 0 5f

.save i(vddl) v(run)

.control
let t_stop = tg + 14 * tck + 0.1e-6
let t_run = tg + 9 * tck
let t_from = tg + 10 * tck
let t_to = tg + 14 * tck
tran 1u $&t_stop 0 0.5u uic
meas tran run_at min v(run) from=$&t_run to=$&t_to
meas tran iseq_avg avg i(vddl) from=$&t_from to=$&t_to
let iseq = -1e6 * iseq_avg
echo "run_low_v = $&run_at"
echo "idd_vddl_seq_ua = $&iseq"
.endc
.end
