# The model's DC null and IIP2 peak against the transistors'

The model places a mixer's DC null where its calibration-mode shift, draw + shift_load * trim,
is zero, and its IIP2 peak where the magnitude of its receive-mode beat,
load_beat * draw + trim_beat * shift_load * trim, is least. Both are linear in the trim, so
model/sapiq.va now gives them in closed form and maps each trim to a fractional signed code
through the trim's nominal drop, drop(n) = upper^2 n / (upper n + unit). The outputs are null_i,
null_q, peak_fine_i and peak_fine_q. The integer peak (peak_i, peak_q) stays, because
code_near_peak is judged against it.

The calibration bench prints the same two codes for the transistors for every draw it runs on
them:

- the DC null, interpolated linearly in the trim between the two neighbouring codes of the
  search whose measured shifts differ in sign
- the IIP2 peak, from the complex IM2 at the 20 MHz beat in the records at code zero (uncal.dat)
  and at the found code (cal.dat), taking the IM2 as linear in the trim so that the two points fix
  it

A figure that can't be made is printed as a sentence with its reason and never as a number: shifts
that never change sign or change sign more than once, a record whose IM2 lies within 20 dB of its
floor, both records at code zero, or a code past 31. The errors are the model's code less the
transistors', and worst_null_error_codes and worst_peak_error_codes give the larger magnitude of I
and Q for the worst draw (least_... for the least-calibrated draw at ss_hot).

## Errors on the last CI run

We ran the model again on the coefficients, sense figures, shifts and records of the CI run of
commit 6e33823 (extracted mixer), with `signoff sim signoff/study/model-null.toml
model_null_earlier --corner CORNER -j 1` on the working tree after commit 72148b8. The bench reads
the run's folders through the link `build/study/model-null/reference`. Draw 100 is the worst draw
at every corner, and draw 85 the least-calibrated at ss_hot.

| Corner | Draw | Channel | Null, model | Null, transistors | Error | Peak, model | Peak, transistors | Error |
|---|---|---|---|---|---|---|---|---|
| tt | 100 | I | 12.28 | 10.05 | 2.23 | 12.26 | 11.12 | 1.14 |
| tt | 100 | Q | -7.95 | -7.48 | -0.47 | -7.94 | -6.87 | -1.06 |
| ss_hot | 100 | I | 12.68 | 9.73 | 2.95 | 12.66 | 11.52 | 1.14 |
| ss_hot | 100 | Q | -8.31 | -5.58 | -2.72 | -8.29 | -7.10 | -1.20 |
| ss_hot | 85 | I | -2.59 | -1.35 | -1.24 | -2.59 | no figure | |
| ss_hot | 85 | Q | -4.70 | -2.92 | -1.79 | -4.70 | no figure | |
| ss_cold | 100 | I | 15.96 | 14.76 | 1.20 | 15.94 | 14.23 | 1.71 |
| ss_cold | 100 | Q | -10.46 | -7.87 | -2.59 | -10.45 | -8.96 | -1.48 |
| ff_cold | 100 | I | 11.52 | 10.20 | 1.32 | 11.51 | 10.47 | 1.04 |
| ff_cold | 100 | Q | -7.29 | -5.99 | -1.30 | -7.28 | -6.53 | -0.75 |

worst_null_error_codes is 2.23, 2.95, 2.59 and 1.32 codes, and worst_peak_error_codes 1.14,
1.20, 1.71 and 1.04 codes, at tt, ss_hot, ss_cold and ff_cold. Draw 85 has no transistor peak,
because the search froze both mixers at code zero, so its two records share one trim.

We see that:

- The model puts the null and the peak within 0.02 codes of each other, because load_beat and
  trim_beat differ by under 1 %. On transistors the peak lies 0.3 to 1.8 codes from the null. It
  lies farther from code zero in six of the eight channels, and nearer in Q at tt and I at
  ss_cold.
- The model's null lies farther from code zero than the transistors' in every row, by 0.5 to
  3.0 codes, so its draw shift is too large for draws 100 and 85. The peak errors share that sign.

## Beat by mechanism

The model takes every mechanism's beat as a load skew's. As a first cut, the coefficient set can
now measure each mechanism's receive-mode beat (`coefficients.measure(..., beats=True)`). Five
mixer-alone units run in receive mode with two tones (2.465 and 2.485 GHz), each tone at half the
calibration blocker's amplitude at the mixer input (60.5 mV measured at tt). The units are the
reference, the three deviations of the shift runs (switch_0p delvto 5 mV, switch_0p factuo 2 %,
p load -1 %) and the reference at code +16, each recorded as the uncalibrated record (100 ns
settling, 200 ns, 4 ps maximum step). The code +16 unit fixes the scale and phase in which the
trim's beat is trim_beat * shift_load * trim, and every other unit's IM2 is read in that frame.
The model then takes beat_base + the sum of each mechanism's beat coefficient times its
deviation, with the same symmetry as the shift, and beat_by_mechanism = 1 selects that form.

`signoff sim signoff/study/model-null.toml model_null_beats --corner tt -j 1` ran the whole
coefficient set with the beat runs (two ngspice runs at once) and then draws 100 on the model in
both forms, against the CI run's shifts and records. Working tree after commit 72148b8, extracted
mixer.

| Coefficient | Real | Imaginary | Against the shift coefficient |
|---|---|---|---|
| beat_base_v | 1.51e-6 | 3.07e-6 | shift_base_v 7.96e-7 |
| beat_switch_delvto_v_per_v | 0.01259 | -0.00114 | 0.01224 |
| beat_switch_factuo_v | -0.002445 | 0.000224 | -0.002465 |
| beat_load_v | -0.01021 | 0.00218 | -0.01226 |

The reference unit's IM2 stood only 10.1 dB over its floor, so beat_base_v is no more than an
estimate. Every other unit stood 32.8 dB or more over its floor. The five beat runs took 518 s of
CPU at tt (about 104 s each), and the whole set 1091 s against 686 s without them.

| Form | Peak I, model | Error | Peak Q, model | Error | Uncalibrated IIP2 I, Q |
|---|---|---|---|---|---|
| load skew | 12.26 | 1.14 | -7.94 | -1.06 | 26.68, 30.34 dBm |
| by mechanism | 7.05 | -4.07 | -5.99 | 0.88 | 31.35, 32.72 dBm |

The transistors gave peaks at 11.12 and -6.87 and an uncalibrated IIP2 of 27.51 and 32.19 dBm.
By mechanism the I peak moves four codes the wrong way, and the I intercept rises 3.8 dB over the
transistors', so this first cut does not place the peak. In this frame a load skew beats 15 %
less than its calibration-mode shift suggests, against 3 % more for delvto and 1 % less for
factuo. This disagrees with the trim deck, where a load skew and the trim match within 1 % at the
beat, so the trim unit's frame or the units' drive level is the first suspect. The form stays off
in the calibration bench, which measures no beat runs.

## What is left

- The null error, up to 3 codes, is not yet explained. The shift coefficients come from 5 mV,
  2 % and 1 % deviations, while draw 100 holds larger ones, and the part of the shift that did
  not scale with the blocker's square is not in the model.
- The beat runs need a second frame (a load skew of the trim's size, or two trim codes) and a
  run at the front-end's tone level, before the form by mechanism can be judged.
