# Decision windows of the trim search

Each shift measurement of the trim search on transistors takes three calibration-mode runs of
100 ns (blocker off, and blocker on at two phases) and averages the baseband DC over 75 to 100 ns,
one period of the 40 MHz blocker tone. The runs cost most of CI's CPU time, so we measured whether
shorter windows, or a shorter blocker-off run, decide every comparison of the search the same.

## Runs

Study configuration `signoff/study/decision-window.toml`, bench `decision_window`, at tt and
ss_hot, extracted mixer, working tree after commit 5980926. The bench makes the corner's
coefficient set and sense chain, calibrates draw 100 (the model's worst draw at every corner)
on the model, and runs its trim search on transistors with its own sense noise. Each run
measures the DC over every window of 25 ns starting at 75, 60, 50, 45, 40 and 35 ns (blocker on)
and at 75, 60, 50, 45, 40, 35, 25 and 15 ns (blocker off). The search at today's windows picked
the codes, and then the same search with the same noise was taken again on every pair of windows
over the same runs. A pair that asks for a code that was not measured has left today's path.

The bench was stopped after today's search, because its first version measured the new codes of
every other pair as well. The pairs were judged on the eight codes measured, with
`decision_window.py FOLDER CORNER SIGMA_UV OFFSET_UV` on the run's logs.

## Results

Today's search ended at I +10 and Q -7 at tt (model: +12, -7) and at I +10 and Q -5 at ss_hot
(model: +11, -7). Of the 48 pairs, only blocker-on and blocker-off both from 60 ns decided the
same at tt, and none but today's at ss_hot. A blocker-off window that differs from the
blocker-on window moves the shifts by 39 uV (75 and 60 ns) to 1.8 mV (15 ns), because the baseband DC still drifts
over the first 100 ns in both runs and cancels only over the same window.

Shift of the I mixer near its null, in uV, both windows from the given start:

| Corner | Code | 75 ns | 60 ns | 50 ns | 45 ns | 40 ns | 35 ns |
|---|---|---|---|---|---|---|---|
| tt | +10 | -1.13 | -4.28 | -8.18 | -10.93 | -13.68 | -17.82 |
| tt | +11 | 20.05 | 15.07 | 10.68 | 8.43 | 5.98 | 1.51 |
| ss_hot | +10 | 2.50 | 2.17 | 0.42 | -1.96 | -4.44 | -6.22 |
| ss_hot | +11 | 9.23 | 8.44 | 7.47 | 4.47 | 2.35 | -0.88 |
| ss_hot | +12 | 19.20 | 14.49 | 11.27 | 7.80 | 5.08 | 1.41 |

Near the null the settling error is not a few percent of the shift but a term of its own, 3 to
17 uV, which moves the null by up to a code at tt and by two codes at ss_hot, where one code is
about 8.8 uV. With the sense noise at about 39 uV a comparison, such a term still changes the
votes that fall close to zero, and at ss_hot it did. The windows stay at 75 to 100 ns for both
runs.

## Runs side by side

One decision run at code zero, tt, took 139 s of analysis with two other ngspice runs on the
eight cores (bench `decision_cpu_1`), and 155 to 167 s in the study above, with seven to eight
runs at once. Fewer runs at a time inside the calibration bench would save 10 to 17 % of the
decision runs' CPU time, while a search with its three runs in turn instead of side by side takes
about three times as long, which would put the calibration bench past 60 minutes of wall time. The
bench keeps its three runs of a measurement side by side.
