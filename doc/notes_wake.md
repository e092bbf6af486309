# The buffer's wake: mechanism and mend (design review DL8, W1, W2)

## The runs
- **Buffer wake deck** (scratch, not committed): EN through the drawn lf_lvlshift into the drawn
  lf_bias and lf_ota, the OTA in unity gain into 10 pF, its input a 38 pF node preset to VDD/2;
  EN high from 1 us, low at 40 us (sleep entry), high again at 2040 us (2 ms asleep), step capped
  at 5 us, run by `signoff sim` at each corner with `--at temp=85` (and -40 at ss_cold, tt, ff_hot).
  A run takes about 1 s of CPU.  Its figures, on the definitions of the sleep bench's rows
  (VOUT before the sleep read 0.5 us before EN falls):
  excursion (wake_glitch's, to 10 us here, since the deck has no READY), area (wake_area's),
  ready_valid's, and the step at entry (VOUT 3 us after EN falls).
- **The sleep bench**, `signoff sim signoff/leifilt.toml sleep --corner C --samples 0 -j 1`, every
  leaf drawn and extracted, 85 C (figures in the results of the closing run).

## Mechanism (the drawing of 465c022, buffer wake deck, extracted lf_bias, lf_ota, lf_lvlshift)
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
Besides, VOUT steps -6.2 to -6.3 mV at sleep entry (deck) and the plate and X settle apart.

## The mend (ip/lf_ota.spice)
The wake is in two steps, with no ideal delay: ENH starts the bias and the first stage; ENO
follows about 0.4 us later (tt), from a timer in lf_ota (one bias unit charging 0.34 pF to an
inverter's threshold, four inverters), so its delay follows the bias's own start.
- X is no longer clamped in sleep: it keeps its value, and the Miller switch closes onto a plate at
  the same voltage (W2).  XM6 is still cut off by its source switch.
- From ENH to ENO the first stage runs balanced on its own mirror (X1 tied to D1), away from X;
  at ENO X1 joins X.
- XM7's switch moves to its source, so no drain node swings onto OUT when it closes.
- From ENH to ENO the output current runs through two dummies of XM7's and XM6's size (XM7D to
  VSS, XM6D from VDD); at ENO it moves to XM7 and XM6 as the dummies turn off, so the gate charge
  that XM7 and XM6 take at turn-on comes back from their dummies, not from VBP or X.  ENOB comes
  from the third inverter and ENO from the fourth, within 0.5 ns of each other (tt).
- The plate then holds the charge it had before the sleep, and the second stage's own loop
  (about 70 ns) brings VOUT back to its value before the sleep; the first stage trims the rest.

Attempts on the way, each in the buffer wake deck at tt, 85 C, schematic OTA, extracted bias and
shifter (excursion / area): the drawing of 465c022 +18 / 7.5 (schematic); X not clamped and the
Miller switch held closed +23.7 / 5.6 (XM6 then conducts into its source node in sleep: VOUT -23.7
mV at wake); a bench-source ENO 2 us late 155 / 128 (the first stage alone drives VOUT through Cc);
ENO at 0.3 us with the first stage on its mirror 5.0 / 2.9, then with XM7's switch at its source
5.0 / 2.9 and the dip at ENO from VBP's kick; with the two dummies 1.5 / 0.84 (bench-source ENO);
with the timer's first two inverters 13.3 / 3.0 (ENOB led ENO by about 20 ns: XM7 on before XM6);
with four 0.41 / 1.8.

## The mend's figures (buffer wake deck, the drawn lf_ota of this change, extracted)
| corner | temp | entry step | VOUT at wake | excursion | area | ready_valid |
|---|---|---|---|---|---|---|
| tt | 85 C | -6.05 mV | -7.21 mV | 0.29 mV | 1.70 mV us | 0.012 mV |
| ss_cold | 85 C | -5.77 mV | -7.35 mV | 0.26 mV | 2.08 mV us | 0.031 mV |
| ff_hot | 85 C | -6.37 mV | -6.31 mV | 0.59 mV | 1.23 mV us | 0.002 mV |
| ss_cold | -40 C | -4.38 mV | -5.89 mV | 0.23 mV | 2.26 mV us | 0.022 mV |

The area is now mostly the 0.4 us that VOUT waits at its value at wake before ENO.  The buffer's
own rows on the new drawing: ota_pm 71.6 deg at tt (`signoff run signoff/lf_ota.toml`), buffer_pm
74.9 deg at tt (`signoff sim ... pm --corner tt`), bias_itail 1 and bias_startup 0.733 us at tt
(`... startup --corner tt`); LVS matched and DRC clean.
