# DC null against the 20 MHz null

The trim search nulls the DC shift that the blocker causes in calibration mode, while the figure
that counts is IIP2 at the 20 MHz beat in receive mode. Both nulls must fall on the same code. As
the design stands, each trim shunt moves its load's resistance alone, each decision takes the
mean of two blocker-on runs half a blocker period apart, and the 266 ohm loads keep the switches
out of triode (doc/notes/trim-dc-step.md).

## What was seen

On the first circuit (355 ohm loads with a MIM step switched with each trim shunt, schematic), the
I mixer alone on the largest-imbalance draw (draw 84) gave these IM2 products at the 20 MHz beat
in receive mode, relative to the 25 MHz tone, with two tones at -25 dBm each into the mixer:

| Code | Real | Imaginary |
|---|---|---|
| 0 | 2.78e-4 | -6.59e-5 |
| -5 | 1.02e-4 | -5.19e-5 |
| -10 | -7.83e-5 | -3.62e-5 |

The real part crosses zero near code -7.8 and the DC null lay near -8.6. An imaginary part of
about -4e-5 was left at every code, which capped the lift near 16 dB at tt.

At ss_cold the search fell further short. `signoff sim signoff/sapiq.toml worst --corner ss_cold`
on the schematic, on the working tree that became commit 24b2493 (draw 21, I imbalance -1.39 %),
found code -5 for I, and I went from +24.8 to only +27.5 dBm. The CI run of commit 24b2493 gave +26.0 to
+29.3 dBm there.

## Causes and fixes

- **Trim step shaped unlike the mismatch.** The imbalance of the largest draws is mostly the
  loads' own resistance mismatch. The first circuit's loads were small rppd strips (12 and
  8.4 um2, 0.43 and 0.52 % sigma each), and draw 84's I mixer took -1.36 % from them against under
  0.1 % from switch duty. Such a mismatch moves R alone, while the MIM step held RL C, so at 20 MHz
  the trim step had a shape 13 % away from that of a load skew (trim bench, tt, first circuit) and
  a DC null left 13 % of the imbalance at the beat, in quadrature. The steps are gone, and the
  shunt alone matches a load skew within 1.2 to 2.1 % at the four corners (trim bench, CI run of
  commit 24b2493, schematic) and within 0.94 to 1.65 % on the extracted mixer (CI run of commit
  d271f31).
- **Odd-order DC in one blocker-on run.** A single blocker-on run carried a DC term that is odd in
  the blocker, about 20 uV at tt even 400 ns in. At ss_cold a code moved the shift by only about
  4.8 uV in calibration mode, so this term alone moved the null by about four codes. The mean of
  two blocker-on runs whose blockers start half a period apart cancels every odd term
  (doc/notes/worst-settling-drift.md).
- **The trim's own DC step.** In receive mode at ss_cold the shift moved the wrong way as the n
  load was trimmed (-56.5 uV at code 0, -31.4 uV at code -8, separate runs on the same working
  tree, schematic). At 1.08 V the switches ran in triode, so an output's DC level steered the
  blocker's IM2, and a code moved the shift by its DC step as much as by its conversion of the
  common-mode IM2 current. The 266 ohm loads fixed it (doc/notes/trim-dc-step.md).

## What is left

In the CI run of commit d271f31 (extracted mixer, draw 21) the worse channel calibrated to
+43.6 dBm or more at every corner. On the layout of commit ec27de4 the trim step's error against a
load skew at the beat rose to 1.38 % at tt, from the wiring on the tap nodes
(doc/notes/mixer-layout.md).
