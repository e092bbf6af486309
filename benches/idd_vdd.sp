leifilt idd, analog part: VDD and the analog part's VDDL current at 50 % duty, the sequencer in d_cosim
* Run by leifilt/measure/idd.py, which puts signoff's header and cell netlist in place of the two
* include lines.  lf_analog with the sequencer's gate netlist in Icarus through d_cosim
* (build/lf_seq/lf_seq_cosim, `make seq-cosim`), as the sleep bench: the sequencer's own VDDL
* current is benches/idd_seq.sp's.  Bench sources on 1.2 V levels, 1 ns edges, 1 kohm, 100 fF of
* input wire.  CLK grid from tg = 1 us; RST_N pulses low to 0.5 us, PWM (50 %) rises at 4.25 T, so
* the sequencer's start raises RUN at edge 8, where the states are preset to the model's periodic
* state.  The VDD and VDDL currents are averaged over one frame, edges 10 to 42.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ip/lf_analog.spice
.include benches/states.inc
.include benches/stim_idd.inc
.include benches/constants.inc
.param tg = 1u
.csparam tg = {tg}

VDD vdd 0 pwl(0 0 0.2u {vdd})
VDDL vddl 0 pwl(0 0 0.2u {vddl})
* CLK (VCLK) and PWM (VPWM): benches/stim_idd.inc
RCLK clk_s clk 1k
* RST_N pulses low from 0.35 us to 0.5 us: d_cosim hands the logic no level before its first change
VRST rst_s 0 pwl(0 0 0.25u 0 0.251u {vddl} 0.35u {vddl} 0.351u 0 0.5u 0 0.501u {vddl})
RRST rst_s rst_n 1k
VSLP sleep 0 0
RPWM pwm_s pwm 1k
CWCLK clk 0 100f
CWRST rst_n 0 100f
CWSLP sleep 0 100f
CWPWM pwm 0 100f

XANA vdd 0 vddl clk pwm en run vout lf_analog
CLOAD vout 0 10p
* SEQUENCER (logic in Icarus)
.model seq_in adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl})
.model seq_out dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/lf_seq/lf_seq_cosim"]
ASEQIN [clk rst_n sleep pwm] [dclk drst dslp dpwm] seq_in
ASEQ [dclk drst dslp dpwm] [den drun drdy] seq_logic
ASEQOUT [den drun drdy] [en_s run_s ready_s] seq_out
REN en_s en 1k
RRUN run_s run 1k
RRDY ready_s ready 1k
CWEN en 0 20f
CWRUN run 0 20f
CREADY ready 0 5f

XPRE xana.xch.xcore.na xana.xch.n1 xana.xch.n2 xana.xch.n3 xana.xch.xcore.s1 xana.xch.xcore.s2 xana.xch.xcore.s3 vdd lf_state_p50s

.save i(vdd) i(vddl) v(vout) v(run)

.control
let t_stop = tg + 42 * tck + 0.1e-6
let t_run = tg + 9 * tck
let t_from = tg + 10 * tck
let t_to = tg + 42 * tck
tran 1u $&t_stop 0 0.5u uic
meas tran run_at min v(run) from=$&t_run to=$&t_to
meas tran idd_vdd_avg avg i(vdd) from=$&t_from to=$&t_to
meas tran idd_vddl_avg avg i(vddl) from=$&t_from to=$&t_to
let ivdd = -1e6 * idd_vdd_avg
let ivddl = -1e6 * idd_vddl_avg
echo "run_low_v = $&run_at"
echo "idd_vdd_ua = $&ivdd"
echo "idd_vddl_analog_ua = $&ivddl"
.endc
.end
