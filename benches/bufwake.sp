leifilt bufwake: the buffer's sleep entry and wake alone (the EN shifter, lf_bias and lf_ota into 10 pF)
* Hand-written bench for the buffer's wake (doc/notes_wake.md; design review DL8, W2): EN through the
* drawn lf_lvlshift into lf_bias and lf_ota, the OTA in unity gain into the VCO's 10 pF, its input a
* 38 pF node (N3's array) preset to dinp x VDD; EN high from 1 us, low at 40 us (sleep entry), high
* again at 2040 us (2 ms asleep); the step capped at 5 us.  The post
* (leifilt/measure/bufwake_post.py) prints VOUT's drift asleep, its step at entry, its offset at the
* wake, and the wake's excursion, area and ready_valid on the sleep bench's definitions, with VOUT
* before the sleep read 0.5 us before EN falls.  About 1 s of CPU a run.  Run outside CI:
*   make bufwake   (signoff sim crossings/crossings.toml bufwake --corner C --at temp=85 --at dinp=D)
.include benches/constants.inc
.param dinp = 0.5
VDD vdd 0 pwl(0 0 0.2u {vdd})
VDDL vddl 0 pwl(0 0 0.2u {vddl})
VEN en_s 0 pwl(0 0 1u 0 1.001u {vddl} 40u {vddl} 40.001u 0 2040u 0 2040.001u {vddl})
REN en_s en 1k
CWEN en 0 20f
XLSEN vddl vdd 0 en enh enhb lf_lvlshift
XBIAS vdd 0 enh enhb vbp lf_bias
XBUF vdd 0 enh enhb vbp n3 vout vout lf_ota
CN3 n3 0 38p
.ic v(n3) = {dinp*vdd}
CLOAD vout 0 10p
.save v(vout) v(n3) v(enh)
.control
set wr_singlescale
set wr_vecnames
tran 1n 2060u 0 5u uic
wrdata bufwake_rec.txt v(vout) v(n3) v(enh)
.endc
.end
