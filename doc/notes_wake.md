# The buffer's wake: mechanism and mend (design review DL8, W1, W2)

## The runs
- **Buffer wake bench** (benches/bufwake.sp, post leifilt/measure/bufwake_post.py, `make bufwake`:
  `signoff sim crossings/crossings.toml bufwake --corner C --at temp=85 --at dinp=D`): EN through
  the drawn lf_lvlshift into the drawn lf_bias and lf_ota, the OTA in unity gain into 10 pF, its
  input a 38 pF node preset to dinp x VDD; EN high from 1 us, low at 40 us (sleep entry), high again
  at 2040 us (2 ms asleep), step capped at 5 us; about 1 s of CPU a run.  Its figures, on the
  definitions of the sleep bench's rows (VOUT before the sleep read 0.5 us before EN falls):
  excursion (wake_glitch's, to 10 us here, since the bench has no READY), area (wake_area's),
  ready_valid's, the step at entry (VOUT 3 us after EN falls) and the drift asleep.  The mechanism
  below and the attempts were read from a scratch copy of the same deck with the buffer's inner
  nodes saved, on the drawing of each attempt.
- **The sleep bench**, `signoff sim signoff/leifilt.toml sleep --corner C --samples 0 -j 1`, every
  leaf drawn and extracted, 85 C (figures in the results of the closing run).

## Mechanism (the drawing of 465c022, buffer wake bench, extracted lf_bias, lf_ota, lf_lvlshift)
| corner (85 C) | excursion | area | VOUT at 20 ns | X at 20 ns | plate NZ 0 -> 20 ns | VBP minimum (settled) | D1 at 50 ns |
|---|---|---|---|---|---|---|---|
| tt | +32.5 / -18.1 mV | 11.0 mV us | -16.2 mV | 0 -> 0.574 V | 0.597 -> 0.573 V | 2.309 V (2.477) | 0.29 V |
| ss_cold | +21.1 / -20.1 mV | 9.4 mV us | -18.5 mV | 0 -> 0.611 V | 0.635 -> 0.609 V | 2.020 V (2.134) | 0.12 V |
| ff_hot | +41.7 / -23.5 mV | 11.7 mV us | -5.1 mV | 0 -> 0.544 V | 0.557 -> 0.545 V | 2.637 V (2.809) | 0.49 V |

The deck gives the sleep bench's own wake figures of the CI run of bb681bc (design review DL8:
+32.5, +-21, +41.7 / -22.6 mV), so the buffer alone makes the glitch.  Read at all three corners:
1. X, clamped to 0 V through the sleep, takes its share of the Miller plate's charge when the
   Miller switch closes (NZ falls 12-26 mV within 20 ns), and VOUT falls with it (W2).
2. VBP undershoots its settled value by 110-170 mV for about 100 ns while lf_bias starts, so XM7
   gives up to about twice its 9.5 uA while the loop has no control: the largest part of the rise
   (tt: +45 mV between 20 and 50 ns).
3. The first stage starts with its mirror gate D1 near 0 V and its tail node CS 0.6-0.8 V below its
   operating point: XM2's current reaches X, through Cc, before XM4 can take it (D1 needs 50-100 ns),
   and the charge that X takes then moves VOUT by about -q/Cc until the first stage recovers:
   the undershoot that follows (-18 to -23 mV at 0.3 us).
Besides, VOUT steps -6.2 to -6.3 mV at sleep entry (bench) and the plate and X settle apart.

## The mend (ip/lf_ota.spice)
The wake is in two steps, with no ideal delay: ENH starts the bias and the first stage; ENO
follows about 0.4 us later (tt), from a timer in lf_ota (one bias unit charging 0.34 pF to an
inverter's threshold, four inverters), so its delay follows the bias's own start.
- X is no longer clamped in sleep: it keeps its value, and the Miller switch closes onto a plate at
  the same voltage (W2).  XM6 is still cut off by its source switch.
- From ENH to ENO the first stage runs balanced on its own mirror (X1 tied to D1), away from X;
  at ENO X1 joins X.
- XM7 has a switch at its source (ENO), so its current starts at ENO with no drain node swinging
  onto OUT, and a narrow one at its drain (XMSD, 1/1 um, closed from ENH), so that OUT carries one
  small p+ junction in sleep, not XM7's seven drains (below).
- From ENH to ENO the output current runs through two dummies of XM7's and XM6's size (XM7D to
  VSS, XM6D from VDD); at ENO it moves to XM7 and XM6 as the dummies turn off, so the gate charge
  that XM7 and XM6 take at turn-on comes back from their dummies, not from VBP or X.  ENOB comes
  from the third inverter and ENO from the fourth, within 0.5 ns of each other (tt).  The dummies
  have XM7's and XM6's own sizes: one long device of the same gate area each (XM7D 4/14 um, XM6D
  4/15 um, 8 devices fewer a buffer) gave 1.38 mV of excursion at ff_hot (extracted) against 0.59,
  and a mixed pair was worse (2.0 mV, schematic), so the full-size pair stays; on dcerr at tt it
  cost 183.6 s against 172.6 s for the long pair, run side by side.
- The plate then holds the charge it had before the sleep, and the second stage's own loop
  (about 70 ns) brings VOUT back to its value before the sleep; the first stage trims the rest.

Attempts on the way, each in the buffer wake bench at tt, 85 C, schematic OTA, extracted bias and
shifter (excursion / area): the drawing of 465c022 +18 / 7.5 (schematic); X not clamped and the
Miller switch held closed +23.7 / 5.6 (XM6 then conducts into its source node in sleep: VOUT -23.7
mV at wake); a bench-source ENO 2 us late 155 / 128 (the first stage alone drives VOUT through Cc);
a bench-source ENO 2 us late with the first stage on its mirror 6.2 / 9.1; at 0.3 us with XM7's
switch at its source 5.0 / 2.9 (a dip at ENO from VBP's kick as XM7 took its gate charge); 2 pF on
VBP slowed the bias past the 0.3 us, 92 / 60; with the two dummies 1.5 / 0.84 (bench-source ENO);
with the timer's first two inverters 13.3 / 3.0 (ENOB led ENO by about 20 ns: XM7 on before XM6);
with four 0.41 / 1.8; XM7's drain switch closed at ENO 2.7 / 2.8 (ff_hot, 12.5 %, extracted), at
ENH 0.44 / 1.5.

## VOUT's drift asleep
With XM7's switch at its source alone, XM7's seven p+ drains sat on OUT in sleep: VOUT drifted
+0.72 mV/ms (tt) and +5.5 mV/ms (ff_hot) at 12.5 % duty, 85 C, against -0.66 and -0.73 mV/ms for the
drawing of 465c022 (buffer wake bench, extracted), +126 mV over the 25 ms bench's sleep at ff_hot.
The narrow drain switch XMSD brings it back to the old buffer's size and sign:

| buffer wake bench, extracted, 85 C | tt | ss_cold | ff_hot |
|---|---|---|---|
| 465c022, 12.5 % / 50 % duty | -0.66 / -0.78 mV/ms | - | -0.73 / - mV/ms |
| source switch alone, 12.5 % / 50 % | +0.72 / +0.03 mV/ms | - | +5.5 / - mV/ms |
| with XMSD, 12.5 % / 50 % | -0.65 / -0.81 mV/ms | -0.51 / -0.70 mV/ms | -0.80 / -1.15 mV/ms |

## The mend's figures (buffer wake bench, the drawn lf_ota of this change, extracted)
| corner | duty | entry step | VOUT at wake | excursion | area | ready_valid |
|---|---|---|---|---|---|---|
| tt, 85 C | 50 % | -9.07 mV | -11.95 mV | 0.36 mV | 2.24 mV us | 0.018 mV |
| ss_cold, 85 C | 50 % | -8.99 mV | -11.64 mV | 0.32 mV | 2.70 mV us | 0.029 mV |
| ff_hot, 85 C | 50 % | -9.42 mV | -12.99 mV | 0.41 mV | 1.89 mV us | 0.001 mV |
| tt, 85 C | 12.5 % | -9.20 mV | -11.65 mV | 0.41 mV | 1.89 mV us | 0.024 mV |
| ss_cold, 85 C | 12.5 % | -9.11 mV | -11.17 mV | 0.37 mV | 2.33 mV us | 0.037 mV |
| ff_hot, 85 C | 12.5 % | -9.58 mV | -12.39 mV | 0.44 mV | 1.52 mV us | 0.002 mV |
| ss_cold, -40 C | 50 % | -6.18 mV | -7.65 mV | 0.34 mV | 2.28 mV us | 0.022 mV |

The area is now mostly the 0.4 us that VOUT waits at its value at wake before ENO; the entry step
is larger than before the mend (-6.2 mV) by the drain switch's opening, and the wake recovers it.
The buffer's own rows on the new drawing: ota_pm 74.9 / 77.8 / 71.6 deg (`signoff run
signoff/lf_ota.toml`), buffer_pm 74.9 deg, buffer_floor 0.0006 mV, bias_startup 0.735 us and
bias_itail 1 at tt (`signoff sim signoff/leifilt.toml BENCH --corner tt`); LVS matched and DRC
clean.  The whole circuit's figures are in the results of the closing run.
