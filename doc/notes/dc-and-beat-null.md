# DC null against the 20 MHz null

The search nulls the DC shift that the blocker causes in calibration mode, and the figure that
counts is IIP2 at the 20 MHz beat in receive mode. The two nulls must fall on the same code.

## First circuit

On the largest-imbalance draw of that circuit (draw 84), the I mixer alone in receive mode gave
these IM2 products at the 20 MHz beat, relative to the 25 MHz tone (two tones at -25 dBm each
into the mixer):

| Code | Real | Imaginary |
|---|---|---|
| 0 | 2.78e-4 | -6.59e-5 |
| -5 | 1.02e-4 | -5.19e-5 |
| -10 | -7.83e-5 | -3.62e-5 |

The real part crosses zero near code -7.8, and the DC null lay near -8.6. An imaginary part of
about -4e-5 was left whatever the code, which capped the lift near 16 dB at tt.

## Causes found

- The imbalance of the largest draws is mostly the loads' own resistance mismatch. The loads are
  small rppd strips (12 and 8.4 um2, 0.43 and 0.52 % sigma each), and draw 84's I mixer took
  -1.36 % from them against under 0.1 % from switch duty. Such a mismatch moves R alone. The
  first trim switched a MIM step with each shunt to hold RL C, so at 20 MHz its step had a shape
  13 % away from that of a load skew (trim bench, tt), and a DC null left 13 % of the imbalance
  at the beat, in quadrature. The steps were removed, and the shunt alone now matches a load
  skew within 1.2 to 2.1 % at the four corners (trim bench, CI run of commit 24b2493, schematic).
- A single blocker-on run carried a DC term that is odd in the blocker, about 20 uV at tt even
  400 ns in. At ss_cold a code moves the shift by only about 5 uV, so this term alone moved the
  null by about four codes. The worst bench now takes the mean of two blocker-on runs whose
  blockers start half a period apart, which cancels every odd term.

## What was left at ss_cold

With both fixes, `signoff sim signoff/sapiq.toml worst --corner ss_cold` on the schematic, on the
working tree that became commit 24b2493 (draw 21, I imbalance -1.39 %), found code -5 for I, and I
went from +24.8 to only +27.5 dBm. The CI run of 24b2493 gave +26.0 to +29.3 dBm there. In calibration mode a code moves
the shift there by about 4.8 uV, which is a blocker common-mode IM2 current of about 11 uA,
against about 60 uA at tt. The remaining figures are from separate ngspice runs of the same decks on that working tree,
schematic. In receive mode at ss_cold the shift moves the other way as the n load
is trimmed (-56.5 uV at code 0, -31.4 uV at code -8), and taking the calibration capacitors out
did not change it (-56.8 uV). The mixer alone at the coefficient level gives 125 uA at tt and
144 uA at ss_cold, so the whole front-end loses or cancels most of the mixer's common-mode IM2
at ss_cold, and the rest of the DC shift comes from terms that the load trim does not null. We
have not found the term yet.

The term was the trim's own DC step. At 1.08 V the switches ran in triode, so an output's DC level
steered the blocker's IM2, and a code moved the shift by the DC step as much as by the conversion
of the common-mode IM2 current. The 266 ohm loads fixed it (doc/notes/trim-dc-step.md).
