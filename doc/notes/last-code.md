# calctrl's last code

calctrl keeps a trial magnitude bit while the decision still equals the sign, so the search ends on
the last code whose shift keeps the sign. Without noise it freezes up to one code short of the DC
null, toward code zero, and on average half a code short. The model's IIP2 peak lies within a few
hundredths of a code of its DC null at every corner run here, so this floor costs the stretch row
code_near_peak about as much as the sense noise does at tt. At ss_hot the noise (about 39 uV a
comparison against 8.8 uV a code) dominates, and the floor matters again once the calibration-mode
gain is raised.

We replayed calctrl's rule and a set of variants on the model's shift at every code, for draws 1 to
200, and compared the frozen codes with the model's integer and fractional peak.

## Method

The study is `signoff/study/last-code.toml` (bench last_code) with `signoff/study/last_code.py`. At
a corner it:

- reads the coefficients, sense figures and sense noise of an earlier calibration run at that
  corner (`model_null.earlier_run`), here the CI run of commit 6e33823;
- runs the model (model/sapiq.va) at every code from -31 to +31 on both mixers, one op deck of 63
  instances a draw, written by `iip2_code.model_deck` with Q following the code of I;
- replays calctrl's rule with `trimsearch.channel_search`, `schedule.Timing` and
  `noise.Comparisons`, each comparison adding the draw's sense offset and its noise at the instants
  of calctrl's schedule, as `trimsearch.search` does;
- searches each draw on its own noise record and on four more, seeded with the corner's name and the
  repeat, so each variant's figures rest on 1,000 searches a corner;
- repeats every variant with the shift a code scaled by 2.5 against the same noise and offset, as a
  projection of the raised calibration-mode gain.

A comparison also carries what is left of the code's DC step through the model's sense low-pass
between az falling and the latch, which only matters for the shorter code waits. The variants set
calctrl's VOTES and WAIT_CODE through model/schedule.py for the length of a search, so the rule
itself is not copied.

Run with `signoff sim signoff/study/last-code.toml last_code --corner C -j 1 -D
reference=<CI run of 6e33823>/build/signoff/sapiq/spec/calibration --out build/study/last-code/C`,
working tree after commit dfd5ffa, model only (its coefficients come from the extracted mixer).

## Replay against the model with calctrl

| Corner | Same codes | Same cycles |
|---|---|---|
| tt | 184 of 200 | 172 of 200 |
| ss_hot | 180 of 200 | 167 of 200 |
| ss_cold | 178 of 200 | 165 of 200 |
| ff_cold | 192 of 200 | 180 of 200 |

The replay of `trimsearch.search` and the study's own driver with the floor rule agree on every
draw. The draws that differ from the calibration bench's draws.csv all have, in the replay, a
comparison within 1.5 uV of the latch threshold (tt). That is about what the noise record moves in
20 ns, inside the calibration deck's 25 ns maximum step, so these differences come from the
transient's sampling and not from the rule. The share near the peak on the draws' own noise records
(89.5 % at tt, 55.5 % at ss_hot) matches the CI run's 90.5 % and 56 % within that scatter.

## Variants

| Variant | Change against floor |
|---|---|
| floor | VOTES 7 for every decision, WAIT_CODE 500, floor |
| split_2 | bit 0 rejected by a vote in which two or three comparisons still agreed with the sign keeps its trial code (no cycles) |
| round_3, round_4 | after bit 0, 3 (or 4) comparisons at the trial code still set and as many at the other of the frozen code and the next code out, after one code wait; the next code out is taken when more than half of them agree with the sign, and a tie keeps the frozen code |
| votes_5_3_3_5_9_11 | VOTES for the sign and bits 4 to 0 |
| votes_5_3_3_5_7_9_round_3 | those VOTES with round_3 |
| wait_260, wait_150 | WAIT_CODE 260 or 150 |
| wait_260_round_3, wait_260_round_4 | WAIT_CODE 260 with round_3 or round_4 |
| wait_260_votes_5_3_3_7_9_11_round_4 | all three |

The runs below printed the floor rule under the name today, which it was when they ran.

The pooled vote of the rounding step decides the sign of the shift half a code out from the frozen
code, because the agreeing comparisons at both codes exceed half only when the shift at the frozen
code outweighs the one at the next code. It needs the sense noise as dither. Without noise every
comparison at the frozen code agrees and every one at the next code disagrees, the step ties and
keeps the floor.

## Results

Share of searches with both codes within one code of the model's integer peak (as
model_near_peak_pct counts it), frozen code less the fractional null and less the fractional peak
(mean taken outward from code zero, so the floor shows as a negative mean, and the standard
deviation), the least calibrated IIP2 (the model's iip2 output at the frozen codes), and the most
cycles and the searches over 40,000, over 1,000 searches a corner (200 draws, five noise records).

### tt

| Variant | Near peak | Code - null | sd | Code - peak | sd | Least IIP2 | Most cycles | Over 40,000 |
|---|---|---|---|---|---|---|---|---|
| floor | 87.9 % | -0.44 | 0.80 | -0.44 | 0.80 | +39.1 dBm | 33,783 | 0 |
| split_2 | 89.6 % | -0.22 | 0.76 | -0.21 | 0.76 | +39.1 dBm | 33,783 | 0 |
| round_3 | 97.0 % | -0.09 | 0.62 | -0.08 | 0.62 | +42.3 dBm | 40,516 | 3 |
| round_4 | 98.1 % | -0.08 | 0.59 | -0.08 | 0.59 | +41.7 dBm | 42,721 | 136 |
| votes_5_3_3_5_9_11 | 89.0 % | -0.45 | 0.80 | -0.44 | 0.80 | +39.5 dBm | 32,460 | 0 |
| votes_5_3_3_5_7_9_round_3 | 96.6 % | -0.12 | 0.64 | -0.12 | 0.64 | +38.0 dBm | 36,547 | 0 |
| wait_260 | 90.3 % | -0.43 | 0.80 | -0.43 | 0.79 | +38.2 dBm | 30,903 | 0 |
| wait_150 | 90.2 % | -0.45 | 0.79 | -0.44 | 0.79 | +40.3 dBm | 30,465 | 0 |
| wait_260_round_3 | 97.3 % | -0.11 | 0.63 | -0.11 | 0.63 | +40.8 dBm | 37,156 | 0 |
| wait_260_round_4 | 97.9 % | -0.09 | 0.60 | -0.09 | 0.60 | +42.0 dBm | 38,920 | 0 |
| wait_260_votes_5_3_3_7_9_11_round_4 | 98.4 % | -0.12 | 0.59 | -0.11 | 0.59 | +39.8 dBm | 38,479 | 0 |

### ss_hot

| Variant | Near peak | Code - null | sd | Code - peak | sd | Least IIP2 | Most cycles | Over 40,000 |
|---|---|---|---|---|---|---|---|---|
| floor | 56.4 % | -0.36 | 1.30 | -0.35 | 1.30 | +36.8 dBm | 35,988 | 0 |
| split_2 | 52.0 % | -0.15 | 1.35 | -0.15 | 1.35 | +36.8 dBm | 35,988 | 0 |
| round_3 | 63.1 % | -0.08 | 1.20 | -0.08 | 1.20 | +37.2 dBm | 42,721 | 154 |
| round_4 | 63.6 % | -0.05 | 1.19 | -0.05 | 1.19 | +37.2 dBm | 44,926 | 610 |
| votes_5_3_3_5_9_11 | 54.5 % | -0.31 | 1.44 | -0.30 | 1.44 | +35.2 dBm | 34,665 | 0 |
| votes_5_3_3_5_7_9_round_3 | 55.9 % | -0.07 | 1.40 | -0.06 | 1.40 | +34.7 dBm | 37,429 | 0 |
| wait_260 | 53.6 % | -0.38 | 1.33 | -0.38 | 1.33 | +36.8 dBm | 32,667 | 0 |
| wait_150 | 55.1 % | -0.40 | 1.31 | -0.39 | 1.31 | +38.7 dBm | 32,229 | 0 |
| wait_260_round_3 | 63.8 % | -0.13 | 1.17 | -0.13 | 1.17 | +39.0 dBm | 39,361 | 0 |
| wait_260_round_4 | 62.7 % | -0.12 | 1.19 | -0.12 | 1.19 | +38.8 dBm | 41,125 | 11 |
| wait_260_votes_5_3_3_7_9_11_round_4 | 62.2 % | -0.13 | 1.29 | -0.13 | 1.29 | +33.8 dBm | 40,684 | 1 |

### ss_hot, shift a code scaled by 2.5

| Variant | Near peak | Code - null | sd | Code - peak | sd | Least IIP2 | Most cycles | Over 40,000 |
|---|---|---|---|---|---|---|---|---|
| floor | 88.6 % | -0.45 | 0.78 | -0.44 | 0.77 | +42.6 dBm | 34,224 | 0 |
| split_2 | 91.0 % | -0.24 | 0.73 | -0.23 | 0.72 | +42.6 dBm | 34,224 | 0 |
| round_3 | 97.9 % | -0.10 | 0.58 | -0.09 | 0.58 | +43.9 dBm | 40,075 | 2 |
| round_4 | 98.4 % | -0.09 | 0.56 | -0.08 | 0.56 | +45.8 dBm | 41,839 | 110 |
| votes_5_3_3_5_9_11 | 89.8 % | -0.45 | 0.77 | -0.44 | 0.76 | +41.3 dBm | 32,901 | 0 |
| votes_5_3_3_5_7_9_round_3 | 97.1 % | -0.11 | 0.61 | -0.10 | 0.61 | +43.2 dBm | 35,665 | 0 |
| wait_260 | 88.3 % | -0.47 | 0.80 | -0.47 | 0.80 | +41.0 dBm | 31,344 | 0 |
| wait_150 | 89.9 % | -0.43 | 0.77 | -0.43 | 0.77 | +41.0 dBm | 29,583 | 0 |
| wait_260_round_3 | 97.6 % | -0.11 | 0.61 | -0.11 | 0.60 | +44.2 dBm | 36,715 | 0 |
| wait_260_round_4 | 98.4 % | -0.10 | 0.57 | -0.10 | 0.57 | +45.8 dBm | 39,361 | 0 |
| wait_260_votes_5_3_3_7_9_11_round_4 | 98.4 % | -0.10 | 0.58 | -0.10 | 0.58 | +41.9 dBm | 38,038 | 0 |

### ss_cold

| Variant | Near peak | Code - null | sd | Code - peak | sd | Least IIP2 | Most cycles | Over 40,000 |
|---|---|---|---|---|---|---|---|---|
| floor | 71.8 % | -0.43 | 1.07 | -0.43 | 1.07 | +39.0 dBm | 35,106 | 0 |
| split_2 | 71.2 % | -0.21 | 1.07 | -0.21 | 1.07 | +39.0 dBm | 35,106 | 0 |
| round_3 | 81.6 % | -0.13 | 0.90 | -0.12 | 0.90 | +40.5 dBm | 41,398 | 45 |
| round_4 | 83.3 % | -0.12 | 0.88 | -0.11 | 0.88 | +40.4 dBm | 43,162 | 397 |
| votes_5_3_3_5_9_11 | 69.2 % | -0.42 | 1.14 | -0.42 | 1.14 | +38.0 dBm | 34,224 | 0 |
| votes_5_3_3_5_7_9_round_3 | 78.3 % | -0.10 | 0.97 | -0.09 | 0.97 | +39.6 dBm | 36,988 | 0 |
| wait_260 | 71.1 % | -0.43 | 1.10 | -0.43 | 1.10 | +37.1 dBm | 32,226 | 0 |
| wait_150 | 70.8 % | -0.45 | 1.09 | -0.44 | 1.09 | +39.3 dBm | 31,347 | 0 |
| wait_260_round_3 | 80.5 % | -0.12 | 0.93 | -0.11 | 0.93 | +39.1 dBm | 38,038 | 0 |
| wait_260_round_4 | 83.2 % | -0.10 | 0.90 | -0.09 | 0.90 | +39.1 dBm | 40,684 | 3 |
| wait_260_votes_5_3_3_7_9_11_round_4 | 84.9 % | -0.07 | 0.90 | -0.06 | 0.90 | +38.7 dBm | 40,684 | 2 |

With the shift a code scaled by 2.5:

| Variant | Near peak | Code - null | sd | Code - peak | sd | Least IIP2 | Most cycles | Over 40,000 |
|---|---|---|---|---|---|---|---|---|
| floor | 96.5 % | -0.48 | 0.71 | -0.48 | 0.71 | +44.2 dBm | 32,901 | 0 |
| split_2 | 97.7 % | -0.28 | 0.62 | -0.27 | 0.62 | +44.2 dBm | 32,901 | 0 |
| round_3 | 99.9 % | -0.12 | 0.49 | -0.11 | 0.49 | +47.4 dBm | 39,193 | 0 |
| round_4 | 99.9 % | -0.09 | 0.47 | -0.09 | 0.47 | +46.8 dBm | 40,516 | 19 |
| votes_5_3_3_5_9_11 | 96.5 % | -0.47 | 0.69 | -0.47 | 0.68 | +44.9 dBm | 31,578 | 0 |
| votes_5_3_3_5_7_9_round_3 | 100.0 % | -0.12 | 0.49 | -0.11 | 0.49 | +47.7 dBm | 35,224 | 0 |
| wait_260 | 96.7 % | -0.47 | 0.70 | -0.46 | 0.70 | +44.8 dBm | 30,021 | 0 |
| wait_150 | 94.5 % | -0.49 | 0.73 | -0.49 | 0.73 | +42.8 dBm | 28,701 | 0 |
| wait_260_round_3 | 99.7 % | -0.11 | 0.49 | -0.10 | 0.49 | +46.0 dBm | 36,274 | 0 |
| wait_260_round_4 | 100.0 % | -0.09 | 0.47 | -0.08 | 0.46 | +47.4 dBm | 37,597 | 0 |
| wait_260_votes_5_3_3_7_9_11_round_4 | 100.0 % | -0.10 | 0.46 | -0.10 | 0.46 | +47.4 dBm | 37,156 | 0 |

### ff_cold

| Variant | Near peak | Code - null | sd | Code - peak | sd | Least IIP2 | Most cycles | Over 40,000 |
|---|---|---|---|---|---|---|---|---|
| floor | 97.4 % | -0.45 | 0.66 | -0.45 | 0.65 | +41.0 dBm | 32,901 | 0 |
| split_2 | 98.3 % | -0.26 | 0.57 | -0.26 | 0.57 | +41.0 dBm | 32,901 | 0 |
| round_3 | 99.9 % | -0.10 | 0.46 | -0.10 | 0.46 | +42.3 dBm | 38,752 | 0 |
| round_4 | 99.9 % | -0.10 | 0.44 | -0.10 | 0.43 | +42.3 dBm | 40,516 | 7 |
| votes_5_3_3_5_9_11 | 98.3 % | -0.46 | 0.64 | -0.45 | 0.64 | +41.4 dBm | 31,137 | 0 |
| votes_5_3_3_5_7_9_round_3 | 100.0 % | -0.11 | 0.45 | -0.11 | 0.45 | +44.1 dBm | 34,783 | 0 |
| wait_260 | 97.3 % | -0.48 | 0.67 | -0.48 | 0.67 | +40.9 dBm | 29,580 | 0 |
| wait_150 | 98.1 % | -0.47 | 0.66 | -0.46 | 0.66 | +41.3 dBm | 28,701 | 0 |
| wait_260_round_3 | 100.0 % | -0.12 | 0.46 | -0.11 | 0.46 | +44.3 dBm | 35,392 | 0 |
| wait_260_round_4 | 99.9 % | -0.08 | 0.44 | -0.08 | 0.44 | +42.7 dBm | 37,597 | 0 |
| wait_260_votes_5_3_3_7_9_11_round_4 | 99.9 % | -0.09 | 0.44 | -0.09 | 0.44 | +43.1 dBm | 36,715 | 0 |

The least IIP2 and the most cycles are taken over five noise records a draw, so they lie below and
above the CI run's figures over one record of draws 1 to 100. Different waits or votes move every
later comparison to other instants of the noise record, so two variants differ by a draw's noise
as well as by their rule, about 1 % in the share near the peak over 1,000 searches.

## Findings

- The floor costs about 0.45 code outward at every corner, and the rounding step removes most of
  it (about 0.1 code left) and narrows the spread. At tt it lifts the share near the peak from 88 %
  to 97 %, and with the shift scaled by 2.5 at ss_hot from 89 % to 98 %.
- At ss_hot with today's gain the noise dominates (spread 1.3 codes), and rounding lifts the share
  only from 56 % to 63 %. Neither it nor any vote split reaches 95 % there. That needs the raised
  calibration-mode gain.
- Moving votes from the early bits to the last ones gains nothing. At ss_hot an early bit's trial
  lies within two codes of the null on enough draws that three votes there lose more than eleven on
  bit 0 win. split_2 shifts the mean by a quarter code but does not narrow the spread, and at
  ss_hot it loses share.
- WAIT_CODE is set by the load's DC step at a code change (up to about 9 mV at the MSB) through the
  sense low-pass. On the model that is one pole of 1.59 us at tt and 1.94 us at ss_hot, and even
  150 cycles (az high for 19.5 us) leaves under 1 uV, so wait_150 loses nothing on the model. On
  transistors the low-pass settles with the preamp's input capacitors attached, 2.1 us at tt and
  2.5 us at ss_hot, and az must stay high for at least 25 us after a code or sel_q change
  (doc/notes/sense-path.md). With WAIT_AZ at 240 that allows WAIT_CODE down to 260, not below, so
  wait_150 is ruled out. The 260 cycles save 2,880 cycles over twelve decisions.
- A comparator threshold moved by half a code would do the rounding without extra comparisons, but
  the circuit has no such offset. The preamp auto-zeroes before every comparison and stores any
  static offset with the level, so the half code would have to be injected after the store, and
  half a code is 4.4 uV at ss_hot, 10 uV at tt and 17 uV at ff_cold, so it would have to track the
  corner's calibration-mode gain against a residual offset of 1.3 uV rms. The rounding step takes
  the half code from the trim's own steps and tracks the corner by construction.

## On transistors

The calibration bench of the CI run of 6e33823 measured shifts only at the codes its transistor
search visited (command.log lines shift_<i|q>_worst_code_<p|m>N_uv). The study replays each
variant on those with the draw's offset and noise.

| Corner, draw | Mixer | Measured shifts near the null (uV by code) | Run's code | floor | round_3 | Needs |
|---|---|---|---|---|---|---|
| tt, 100 | I | 10: -1.1, 11: +20.1 | 10 | 10 | 10 | |
| tt, 100 | Q | -7: +10.5, -8: -11.4 | -7 | -7 | -7 | |
| ss_hot, 100 | I | 8: -16.0, 10: +2.5, 11: +9.2 | 10 | 10 | 10 | |
| ss_hot, 100 | Q | -6: -4.4, -5: +6.1 | -5 | -5 | -5 | |
| ss_hot, 85 | I and Q | I -1: +2.6, 0: +9.3; Q -3: -1.1, -2: +12.3 | 0, 0 | 0, 0 | | Q at +16 |
| ss_cold, 100 | I and Q | I 16: +12.2; Q -9: -8.9, -8: -1.3, -7: +8.3 | 16, -9 | | | I at +8 |

- On the worst draw at tt and ss_hot the measured shifts suffice for round_3, and it freezes the
  same codes as the run. Its search of that draw takes 36,988 cycles at tt and 40,957 at ss_hot,
  the second over the limit, which is why the rounding step must come with a shorter code wait.
- On the least calibrated draw at ss_hot, round_3 moves Q's comparisons to other noise instants
  after I's rounding step, Q's sign decision at code zero turns, and the search would need the shift
  of Q at +16, which was not measured. wait_260_round_4 needs I at +9 on the worst draw at tt and
  ss_hot for the same reason.
- At ss_cold the floor rule replayed on the measured shifts does not follow the run's search. It
  rejects +16 on I, where the run kept it, and needs I at +8. The run's transistor search at commit
  6e33823 and the replay differ there, and that is not resolved here.
- Any variant that changes the waits or the count of comparisons moves the noise instants of every
  later decision, so on transistors it needs its own search. The rounding step needs one more
  measured code a mixer at least (the next code out, or the frozen code when bit 0 was rejected).

## Recommendation

We recommend wait_260_round_3 for calctrl: WAIT_CODE 260, and after bit 0 three comparisons at the
trial code still set and three at the other of the frozen code and the next code out, the next code
out taken when four or more of the six agree with the sign.

- The rounding step costs one code wait and six comparisons a mixer, 2,906 cycles, and the shorter
  wait saves 2,880 cycles over twelve decisions, so the net cost is about 2,930 cycles.
- On the model the most cycles over 1,000 searches are 37,156 at tt, 39,361 at ss_hot and 38,038
  at ss_cold, with none over 40,000. The ss_hot margin of 639 cycles is thin with today's
  calibration-mode gain. With the shift a code scaled by 2.5 it is 36,715 at ss_hot and 36,274 at
  ss_cold, because the decisions end sooner.
- The share near the peak rises from 88 % to 97 % at tt, from 56 % to 64 % at ss_hot and from 72 %
  to 81 % at ss_cold. With the shift scaled by 2.5 it is 98 % at ss_hot and 99.7 % at ss_cold, so
  the stretch row code_near_peak (95 %) is met at the slow corners only together with the raised
  gain.
- WAIT_CODE must not go below 260 while WAIT_AZ stays 240, because az must stay high for 25 us
  after a code change on transistors.
- round_4 and the vote splits are not worth taking. round_4 gains about one point and runs over
  40,000 on some searches, and fewer votes on the early bits lose share at the slow corners.

The change needs a search on transistors of its own before the calibration bench can confirm it,
because the transistor shifts measured so far do not cover its path on every draw.

## Built

calctrl now runs wait_260_round_3. WAIT_CODE is 260, and after bit 0 three comparisons are taken at
bit 0's trial code and three at the other of m and m + 1 after a code wait. m + 1 is frozen when
four or more of the six agree with the sign, and at m = 31 the step is skipped. The rule, its
registers and its cycles are in doc/notes/calctrl-timing.md. model/schedule.py and
`trimsearch.channel_search` take the same step with the same noise function, so the search on
transistors and the model with calctrl follow one rule. The logic bench checks the step's six
comparisons, its code wait and its frozen code against the pooled count.

The rounding step's two codes have always been measured by the search already. m + 1 is the trial
of the lowest bit that m lacks, which was rejected, and m is the trial of its lowest set bit, which
was kept (or code zero). So on transistors the step adds comparisons to a search but no shift
measurement.

The model with calctrl over draws 1 to 200 at tt (`signoff sim signoff/study/model-corner.toml
model_corner --corner tt -j 1`, working tree after commit 13c033c, model only with coefficients from
the extracted mixer, one noise record a draw):

| Figure | Before (CI run of 29127ed) | wait_260_round_3 |
|---|---|---|
| model_near_peak_pct (draws 1 to 200) | 90.5 % | 96.0 % |
| frozen code less the DC null, mean outward and sd | | -0.09, 0.63 |
| model_cal_cycles_max (draws 1 to 100) | 33,342 | 35,833 (draw 19) |
| most cycles, draws 1 to 200 | | 36,274 |
| model_draws_over_40000_cycles | 0 | 0 |
| model_iip2_cal_min_dbm (draws 1 to 100) | +41.3 dBm | +43.5 dBm (draw 84) |

This agrees with the replay above (97.3 % and -0.11 code at tt over 1,000 searches) within the
scatter of one noise record. The study's variants all start from the rule before the rounding step
(WAIT_CODE 500 where the variant does not set it), and its rounding variants now take calctrl's
step from `channel_search` with schedule.ROUNDING set to their count, 0 for none, instead of a copy
of the step in the study. Run again at tt after that change (bench last_code, run folder
build/study/last-code/tt_mend, on the CI run of commit 6e33823), every variant froze the same codes
with the same cycles as before on all 22,000 searches.
