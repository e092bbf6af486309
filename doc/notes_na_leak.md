# Notes: the anti-alias node NA's leakage asleep (design review W4)

Design review W4 read NA's drift in the sleep bench, +0.53 mV/ms at tt, 85 C (2.77624 to 2.77730 V
over 2 ms), as about 48 pA into C_aa (90 pF), 13 mV in the 25 ms idle of the plan (Integration data),
against a budget of 7 pA.  This note says where that drift comes from, what NA's leakage is, and
what was changed.  Every figure below is from ngspice runs at 85 C on this branch; the source
(extracted, schematic, scratch deck) is named with each.

## 1. The sleep bench's drift is the simulator's round-off, not a leakage

The kit's cap_cmim is a 55 mohm resistor in series with its capacitance.  With a node at V volts
ngspice resolves the current through such a resistor only to about eps x V / 55 mohm (0.01 pA a
unit at 2.8 V), and NA's 180 units add it up, step after step.

- Scratch deck, 180 bare cap_cmim units on one node at 2.7753 V, nothing else on it, held by a
  bench conductance until 2.1 us and then left floating (tt, 85 C, kit's cap_typ): +1.079 mV in
  2.1 ms at tmax 0.5 us (0.51 mV/ms, the sleep bench's step cap; the sleep bench read 0.53 mV/ms),
  +12.0 / +10.3 / +2.9 mV in 25 ms at tmax 5 / 20 / 100 us.  The same node of 180 ideal 0.5017 pF
  capacitors: 0.000 mV.  The kit's cmim_core capacitor alone (no series resistor): 0.000 mV.  An
  ideal 0.5017 pF with an ideal 55 mohm in series: +12.5 mV.  With `.option klu`: +0.09 mV.  With
  the node at 0 V (ngspice's ground at the node's level, the units' far plates at -2.7753 V):
  -5.8e-15 V.
- The first form of the leak bench (below), ground at 0 V, read NA's leakage at tt as 37.4 pA
  (hi) and 8.0 pA (lo, then NA at 0.159 VDD) at tmax 20 us, 44 / 9.2 pA at 5 us, 42 / 8.8 pA at 500 us, 2.9 / 1.6 pA at
  2.5 ms, and with KLU anywhere from -13 to +57 pA; with the extracted core's 459 cap_cmim units
  replaced by ideal capacitors (scratch copy of its extraction) it read 0.22 / 0.93 pA at every
  tmax from 5 us to 2.5 ms.
- A DC operating point is no better: with NA held by a source, the 180 units carried -15.3 pA at
  2.78 V in the op (tt), against 6.9 pA through the isolation gate's PMOS.

So the sleep bench's NA drift and the figure of design review W4 are mostly round-off: NA's
physical leakage at the sleep bench's stop (tt, PWM stopped high) is 0.21 pA, 0.06 mV in 25 ms
(extracted, before the change).  The same round-off sits on N1-N3 (76 units each, about 3 pA at
1.6 V in the first form of the leak bench) and therefore in hold_step and hold_long.  It does not
go away with the fix of section 3: any whole-circuit bench with ngspice's ground at 0 V will read
NA's drift at about 0.5 mV/ms whatever the circuit does (section 5).

## 2. The leak bench (benches/leak.sp, post leifilt/measure/leak_post.py)

lf_pwmdrv and lf_core, both from their extractions, held asleep from the start (RUNH low, phases
open, the driver three-state) for 25 ms, step capped at 20 us, every node preset at its level and
released at 2.1 us, VIN then floating where the driver's leakages take it.  Two stops: hi (PWM
stopped high, VIN at VDD, NA 0.841 VDD, N1-N3 0.479 / 0.500 / 0.500 VDD: the sleep bench's stop)
and lo (PWM stopped low at 12.5 % duty just before its rise: VIN at 0, NA at its lowest, 0.0195
VDD, N1-N3 at 0.115 / 0.125 / 0.125 VDD).  Each stop runs twice, once with ngspice's ground at NA's
level and once at N2's: every voltage across every device is the same, and the round-off of
section 1 goes.  The post prints C x mean slope over the 25 ms (180 Cu at NA, 76 Cu at each N, Cu
measured in the deck), positive into the node.  About 6 s of CPU a corner.

Rows in signoff/leifilt.toml at 85 C: na_leak (|NA| <= 7 pA, 2 mV in 25 ms) and n_leak (worst of
N1-N3 <= 6 pA).

## 3. Where NA's leakage comes from, and the change

With the lo stop at ff_hot (3.6 V, 85 C) the extracted core read 11.33 pA (3.47 mV in 25 ms).  An
operating point of the extraction's own device lines with their terminals on sources (scratch,
ff, 85 C, NA 0.072 V, VIN 2.68 V, S1 0.41 V) splits it, each into NA:

| device | pA | cause |
|---|---|---|
| lf_tgiso PMOS 2.4/0.45 um | +7.82 | gate-induced drain leakage: its gate at VDD over NA near 0 V (7.1 pA; 0.75 pA with the gate at 1 V, the junction) |
| lf_tgiso NMOS 1.2/0.45 um | +2.60 | channel leakage from VIN (floated to 2.7 V) at Vgs = -0.07 V |
| first lf_tgate's PMOS 0.3 um | +0.98 | the same gate-induced leakage, an eighth of the width |
| first lf_tgate's NMOS 0.3 um | +0.49 | channel leakage from S1 |

The gate-induced leakage goes with the PMOS's width and the pre_layout overlap (the schematic's
devices, with pre_layout = 1, read 23.7 pA for the same PMOS, so the leak bench on the schematic
reads NA at 29 pA at ff_hot: judge it on the extraction).  The NMOS's channel leakage falls with
length (1.2/0.6 um: 0.41 pA).  The change (ip/lf_tgiso.spice, layout/lf_core.py): NMOS 1.2/0.6 um,
PMOS 1.2/0.4 um (the kit's shortest hv PMOS).  The PWM driver, lf_tgate and C_aa are unchanged: the
driver's three-state float of VIN (1.8-2.9 V at 25 ms in the lo stop, 2.9-3.4 V in the hi one) keeps
the isolation PMOS's channel off in the hi stop (NA 0.09-0.15 pA), and C_aa has no leakage in the kit's
model.

A scratch deck of an ideal PWM into R_aa, the gate and 90 pF (NA's mean sampled at the clock,
against the same without a gate, ss, 3.0 V, -40 C) ranked the sizes by the DC error they leave:
12.5 / 25 / 50 % duty -0.004 / -0.018 / -0.013 mV (old), -0.006 / -0.048 / -0.037 mV (new); the
NMOS's length moved nothing, the PMOS's width all of it.  The whole circuit reads about 17 times
that deck (design failure of the minimum gate: 2.1 mV against 0.12 mV there), hence the check
below.

## 4. Figures before and after (85 C, extracted lf_core and lf_pwmdrv)

`signoff sim signoff/leifilt.toml leak --samples 0 -j 2 --at temp=85`, pA into the node, mean over
25 ms:

| | tt 3.3 V before | after | ss 3.0 V before | after | ff 3.6 V before | after |
|---|---|---|---|---|---|---|
| NA, hi stop | 0.209 | 0.110 | 0.177 | 0.086 | 0.250 | 0.146 |
| NA, lo stop | 1.948 | 1.058 | 0.807 | 0.477 | 11.33 | 5.83 |
| na_leak (row, <= 7) | 1.948 | 1.058 | 0.807 | 0.477 | 11.33 (missed) | 5.83 |
| n_leak (row, <= 6; N1-N3 worst) | 0.222 | 0.222 | 0.139 | 0.139 | 1.154 | 1.152 |
| NA's drift in 25 ms, lo stop (mV) | 0.538 | 0.292 | 0.203 | 0.120 | 3.47 | 1.79 |

The N nodes' figures are lf_core's alone: N3 also carries the buffer's input in the whole circuit,
which this bench does not hold.

The rows that the change could move, run after it at tt, `--samples 0` (before: the README's
results, the CI run of bb681bc, the same circuit as this branch's start; not rerun here):

| row | before | after | command |
|---|---|---|---|
| core_tau1 tt / ss_cold / ff_hot (%) | -0.745 / 0.640 / -2.010 | -0.649 / 0.761 / -1.935 | `signoff run signoff/lf_core.toml` (DRC clean, LVS matched, OPEN with only cs_unshared) |
| tau1 tt (%) | -0.4725 | -0.3768 | `signoff sim signoff/leifilt.toml tau1 --corner tt --samples 0 -j 1` |
| dc_err_12p5 / 25 / 50 stretch tt (mV) | -0.1409 / -0.0741 / -0.0404 | -0.1476 / -0.1127 / -0.1147 | `... dcerr --corner tt --samples 0 -j 1` |
| ripple tt (mV) | 0.5931 | 0.5914 | same run |
| dc_err_offgrid tt (mV) | -0.5203 | -0.5988 | `... dcoff --corner tt --samples 0 -j 1` |
| injection, drv_match / drv_r / drv_err tt | -0.054532 fC; -0.438 %, 1432.5 ohm, 0.0183 mV | unchanged (their benches hold lf_tgate and lf_pwmdrv only) | `... inject ...`, `... drv ...` |
| lf_pwmdrv | SIGNOFF PASS | SIGNOFF PASS (unchanged) | `signoff run signoff/lf_pwmdrv.toml` |

At ss_cold, where the gate's Ron matters most (the minimum gate's design failure), the nominal
dcerr run, `signoff sim signoff/leifilt.toml dcerr --corner ss_cold --samples 0 -j 1`: dc_err
12.5 / 25 / 50 % stretch -0.512 / -1.017 / -2.201 mV (before -0.504 / -0.969 / -1.999), ripple
0.497 mV (0.498): the narrower PMOS costs 0.20 mV at 50 % duty, 0.05 at 25 %.  The mismatch
samples were not run; moved by as much, the worst of the last CI run (-4.79 mV at ss_cold, 25 %)
would read about -4.84 mV against +-15 mV (an estimate, not a run).

Not run: the mismatch samples of dc_err_12p5/25/50 (24 runs of 4-8 min), dcerr and dcoff at
ff_hot, tau1 at ss_cold and ff_hot, the sleep bench, the model bench, func, and the whole CI.

## 5. Left open

- The whole-circuit benches judge held nodes through the round-off of section 1: the sleep bench's
  na_drift_mv (row na_hold) reads about 1 mV of round-off over 2 ms, and a 25 ms run (na_hold_long,
  hold_long) would read about 13 mV on NA and a few mV on N3 whatever the circuit does.  A
  whole-circuit bench cannot put ngspice's ground at every held node at once; the lowest-cost
  remedy found here is one copy a judged node with the ground at its level, as the leak bench does,
  which a whole-circuit bench cannot afford.  To be settled with the owners of those benches.
- NA's lo stop at ff_hot, 5.83 pA, is within 7 pA by 1.2 pA; the first switch's PMOS (0.98 pA) and
  the isolation PMOS (3.9 pA) are the rest of it.
