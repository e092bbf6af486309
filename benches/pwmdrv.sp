pwmdrv: the drawn lf_pwmdrv alone (extracted): pull-up and pull-down resistance and their match
* Two copies, RUNH at VDD and RUNHB at 0 (driving).  XDU: IN high, 10 uA drawn out of OUT, so OUT
* sits near VDD as when the pull-up drives R_aa (at most VDD / 390 kohm, 9.2 uA at 3.6 V); XDD: IN low,
* 10 uA pushed into OUT, near 0 as when the pull-down drives.  Rup, Rdn from the operating point,
* match_pct = 100 (Rup - Rdn) / mean as in benches/drv.sp, r_max_ohm the larger (row pwmdrv_r).

VDD vdd 0 {vdd}
VH h 0 {vdd}

* ---- Rup, Rdn: IN high (up) or low (down), RUN high, 10 uA through OUT
XDU vdd 0 h h 0 ou lf_pwmdrv
IU ou 0 10u
XDD vdd 0 0 h 0 od lf_pwmdrv
ID vdd od 10u

.control
op
let rup = (v(vdd)-v(ou))/10u
let rdn = v(od)/10u
let match = 100*(rup-rdn)/(0.5*(rup+rdn))
let rmax = rup
if rdn > rup
  let rmax = rdn
end
echo "rup_ohm = $&rup"
echo "rdn_ohm = $&rdn"
echo "match_pct = $&match"
echo "r_max_ohm = $&rmax"
.endc
.end
