leifilt noise: output noise of the lf_ota unity-gain buffer into 10 pF, biased by lf_bias
* Hand-written deck, run once outside CI (curves/curves.toml, `make curves`).  lf_bias + lf_ota as in
* lf_chan: OUT tied to INN, 10 pF on OUT, INP held at 31.25 % of VDD (the working range's centre) by
* a noiseless source, so this is the buffer's (and its bias's) own noise; the ladder's sampled kT/C
* noise on N3 comes by calculation (leifilt/measure/noise_post.py).  Every device's noise source is written
* out (noise_dev.txt: spectra; run.log: integrated) so a negative or missing kit noise shows.
.include ip/lf_bias.spice
.include ip/lf_ota.spice

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
XB vdd 0 en enb vbp lf_bias
XO vdd 0 en enb vbp inp out out lf_ota
VIN inp 0 dc {0.3125*vdd} ac 1
CL out 0 10p
* the running operating point (the beta multiplier has a zero-current state; the noise analysis
* solves its own operating point without the start-up transient)
.nodeset v(vbp)=2.45 v(xb.vbn)=0.69 v(xb.vr)=0.096 v(out)=1.03

.control
op
noise v(out) vin dec 20 1 100meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spec.txt onoise_spectrum
wrdata noise_dev.txt all
setplot noise2
print all
.endc
.end
