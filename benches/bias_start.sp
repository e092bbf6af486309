bias_start: the drawn lf_bias alone, start-up from ENH rising and from a supply ramp
* Hand-written bench, 30 us, step fixed at 10 ns.  Each of the three copies of lf_bias drives a
* bench PMOS on VBP that stands for lf_ota's nine VBP units (XMT 2 + XM7 7: w 36 um, l 2 um, ng 9,
* so VBP carries the real gate load) with its drain in a 0 V source: its current is the current
* the bias delivers.
* (a) VDD steady; ENH/ENHB switch at 5 us through 2 kOhm with 5 ns edges (the level shifter's
*     output) and stay on.
* (b) VDD ramps from 0 to {vdd} in 1 us from 5 us, ENH following VDD through 2 kOhm, ENHB held at
*     0 through 2 kOhm.
* (r) the reference: enabled from the start, its core kicked by a bench current pulse into VBN
*     (5 uA, 1-2 us), so it runs whatever its own start-up does; its settled load current
*     (25-30 us) is the expected running current.
* leifilt/measure/bias_start.py prints startup_en_us and startup_ramp_us (from 5 us until the load
* current stays above 90 % of the expected), startup_us (the worse), and the settled currents.

* --- (a) enable edge ---
VDDA vda 0 {vdd}
VENA ena_s 0 pulse(0 {vdd} 5u 5n 5n 100u 200u)
VENBA enba_s 0 pulse({vdd} 0 5u 5n 5n 100u 200u)
RENA ena_s ena 2k
RENBA enba_s enba 2k
XBA vda 0 ena enba vbpa lf_bias
XLA dla vbpa vda vda sg13_hv_pmos w=36u l=2u ng=9
VLA dla 0 0

* --- (b) supply ramp with ENH high ---
VDDB vdb 0 pwl(0 0 5u 0 6u {vdd})
VENB enb_s 0 pwl(0 0 5u 0 6u {vdd})
RENB enb_s enb 2k
RENBB 0 enbb 2k
XBB vdb 0 enb enbb vbpb lf_bias
XLB dlb vbpb vdb vdb sg13_hv_pmos w=36u l=2u ng=9
VLB dlb 0 0

* --- (r) reference, started by a bench current pulse ---
VDDR vdr 0 {vdd}
VENR enr_s 0 {vdd}
RENR enr_s enr 2k
RENBR 0 enbr 2k
XBR vdr 0 enr enbr vbpr lf_bias
IKICK 0 xbr.vbn pwl(0 0 1u 0 1.01u 5u 2u 5u 2.01u 0)
XLR dlr vbpr vdr vdr sg13_hv_pmos w=36u l=2u ng=9
VLR dlr 0 0

.control
set wr_singlescale
set wr_vecnames
save i(VLA) i(VLB) i(VLR)
tran 10n 30u 0 10n
let ia = i(VLA)
let ib = i(VLB)
let ir = i(VLR)
wrdata bias_start_rec.txt ia ib ir
.endc
.end
