startup: lf_bias start-up from ENH rising and from a supply ramp with ENH high, each loaded by its lf_ota
* Hand-written bench, 50 us, step fixed at 10 ns.
* (a) VDD steady; ENH/ENHB switch at 5 us through 2 kOhm with 5 ns edges (the level shifter's
*     output), and switch back off at 35 us.
* (b) a second bias + OTA whose VDD ramps from 0 to {vdd} in 1 us from 5 us, ENH following VDD
*     through 2 kOhm, ENHB held at 0 through 2 kOhm.
* (r) the reference: a third bias + OTA, enabled from the start, whose core is kicked by a bench
*     current pulse into VBN (1-2 us), so it runs whatever its own start-up does; its settled tail
*     current is the expected running current (design review R1).
* Each OTA is the unity-gain buffer into 10 pF, its INP on 38 pF fed through 1 MOhm (50 % VDD).
* The current that counts is the one delivered: the OTA's supply current, its tail and output
* stage sources (9 units of the bias reference), read through a 0 V source in each OTA's VDD (the
* drawn lf_ota is simulated from its extraction, whose devices have no schematic names to probe).
* leifilt/measure/startup_post.py prints startup_en_us, startup_ramp_us, startup_us (the worse:
* time from the start until that current stays above 90 % of the expected running current),
* itail_ua, itail_ref_ua and itail_ratio (settled current of (a) over the reference's), and the
* supply currents of (a) on and off.
.include ip/lf_bias.spice
.include ip/lf_ota.spice

* --- (a) enable edge ---
VDDA vdda 0 {vdd}
VMBA vdda vdba 0
VMOA vdda voda 0
VENA ena_s 0 pulse(0 {vdd} 5u 5n 5n 30u 100u)
VENBA enba_s 0 pulse({vdd} 0 5u 5n 5n 30u 100u)
RENA ena_s ena 2k
RENBA enba_s enba 2k
XBA vdba 0 ena enba vbpa lf_bias
XOA voda 0 ena enba vbpa inpa outa outa lf_ota
VIA ia_s 0 {0.5*vdd}
RIA ia_s inpa 1meg
CIA inpa 0 38p
CLA outa 0 10p

* --- (b) supply ramp with ENH high ---
VDDR vr 0 pwl(0 0 5u 0 6u {vdd})
VMBB vr vdbb 0
VMOB vr vodb 0
VENB enb_s 0 pwl(0 0 5u 0 6u {vdd})
RENB enb_s enb 2k
RENBB 0 enbb 2k
XBB vdbb 0 enb enbb vbpb lf_bias
XOB vodb 0 enb enbb vbpb inpb outb outb lf_ota
VIB ib_s 0 pwl(0 0 5u 0 6u {0.5*vdd})
RIB ib_s inpb 1meg
CIB inpb 0 38p
CLB outb 0 10p

* --- (r) reference, started by a bench current pulse ---
VDDC vdc 0 {vdd}
VMOC vdc vodc 0
VENC enc_s 0 {vdd}
RENC enc_s enc 2k
RENBC 0 enbc 2k
XBC vdc 0 enc enbc vbpc lf_bias
XOC vodc 0 enc enbc vbpc inpc outc outc lf_ota
IKICK 0 xbc.vbn pwl(0 0 1u 0 1.01u 5u 2u 5u 2.01u 0)
VIC ic_s 0 {0.5*vdd}
RIC ic_s inpc 1meg
CIC inpc 0 38p
CLC outc 0 10p

.control
set wr_singlescale
set wr_vecnames
save i(VMBA) i(VMOA) i(VMOB) i(VMOC)
tran 10n 50u 0 10n
let ita = i(VMOA)
let itb = i(VMOB)
let itr = i(VMOC)
let iba = i(VMBA)
let ioa = i(VMOA)
wrdata startup_rec.txt ita itb itr iba ioa
.endc
.end
