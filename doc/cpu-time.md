# CPU time

CI's budget is 240 CPU minutes, counted as the user and system time of `.ci/run`'s children,
because wall time varies with the machine. `.ci/run` prints both at its end.

## CI runs

| Commit | Wall time | CPU minutes (user, system) | spec check of `signoff/sapiq.toml` |
|---|---|---|---|
| 4e20afe | 130 min 1 s | 1003.8 (1000.3, 3.4) | 7,694 s |
| 07b7374 | 82 min 31 s | 618.3 (616.6, 1.7) | 4,836 s |
| 6e33823 | 67 min 28 s | 467.1 (465.9, 1.2) | 3,966 s |
| bff9f4f | 70 min 39 s | 493.8 (492.5, 1.3) | 4,159 s |
| 29127ed | 65 min 47 s | 479.8 (478.5, 1.3) | 3,874 s |
| 43d64e3 | 53 min 29 s | 399.6 (398.6, 1.0) | 3,184 s |
| 26417c4 | 46 min 59 s | 350.4 (349.5, 0.9) | 2,801 s |
| 8ec1a8a | 52 min 42 s | about 405 | |

Each is `.ci/run` on a clean clone with an empty HOME on a machine of eight cores; commit
bff9f4f's ran with PATH=/usr/local/bin:/usr/bin:/bin, so that the distribution's python3 (3.13)
made the virtual environment, as did those of commits 07b7374 and 4e20afe. Commit 07b7374 is the
first with the decision runs on a fixed 5 ps trap grid, their resolution check on the 2.5 ps grid beside each
calibrated record, calctrl's rounding step and the calibration-mode retuning of the LNA. Its five
transistor draws took 32 shift measurements (7 at tt, 6 and 6 at ss_hot, 6 at ss_cold, 7 at
ff_cold) and five checks of three runs each, split below. Commit bff9f4f is the first with one calibration bench and the
draws' sense noise in the transistor search: five draws on transistors took 34 shift measurements
(6 at tt, 6 and 7 at ss_hot, 9 at ss_cold, 6 at ff_cold), each of three decision runs. The
machine's load average stood between 15 and 24 for most of the run. Its spec check passed 20 of 24
items and failed only on the pending row of the lift at tt, which had nothing left under it.
Commit 6e33823 removed that row and changed only docs otherwise. Its run printed the same
figures and ended SIGNOFF OPEN with `signoff/mixer.toml` SIGNOFF PASS, so the 6 % between the two
CPU figures is the machine's.
Commit 29127ed is the first with the model, calctrl, the logic bench and the worst bench on the model's draws
(two transistor draws at tt); its spec check of `signoff/sapiq.toml` ended SIGNOFF OPEN with 19 of
23 items passed and its faults check passed 3 of 3. In each of the two before it,
`signoff/mixer.toml` ended SIGNOFF PASS and `signoff/sapiq.toml` SIGNOFF OPEN with the same open
rows. Commit 43d64e3 differs from 26417c4 only in docs, comments and the text of pending
rows, and its run printed the same figures; its 14 % more CPU time is the machine's, not the
decks'. All are over the budget of 240 CPU minutes, and every run from commit 29127ed on is over
the ceiling of 360 that holds with the model in; `signoff/pending` lists it (cpu_budget).

## Split of the CI run of commit 4e20afe

Commit 4e20afe is the first CI run with the sense path's runs of the blocker's stop and start at
each corner (`model/onset.py`) and with each corner's model draws calibrated twice, once with
the lowest and once with the highest error that those runs give. signoff gives no CPU time for
each bench. The calibration bench prints the process CPU time of the lines below from the run's
own folder, and they are measured; the rest of the run is not split.

| Bench | Runs in the CI run | CPU each | CPU |
|---|---|---|---|
| calibration, the blocker's stop and start in the sense path | 4 corners, 10 runs each | 1,419 to 1,527 s a corner | 98.4 min |
| calibration, coefficient sets | 4 corners | 1,202 to 1,261 s | 81.7 min |
| calibration, sense chain with the swing | 4 corners | 213 to 223 s | 14.5 min |
| calibration, resolution checks on the 2.5 ps grid | 5 draws, 3 runs each | 631 to 718 s a check | 55.9 min |

The measured lines add to 250.5 CPU minutes. The other 753 minutes hold the decision runs (33
shift measurements: 7 at tt, 6 and 7 at ss_hot, 6 at ss_cold, 7 at ff_cold), the model's draws,
the two-tone records and the other benches, and were not split. The machine's load average, read
once during the calibration bench, was 22.3, 23.2 and 21.4 over 1, 5 and 15 minutes. The wall
time, 130 minutes, is over the 120 minutes that CI is given. The budget and the ceiling are not
met, and `signoff/pending` lists it (cpu_budget).

## Split of the CI run of commit 07b7374

As before, signoff gives no CPU time for each bench. The calibration bench prints the process CPU
time of its sense-chain decks and of its resolution checks from the run's own folder, and those
lines are measured. The other lines are estimates from the count of runs in that run and the CPU
of one run timed outside CI (doc/notes/decision-resolution.md and the split of commit 6e33823
below), and were not measured in this run.

| Bench | Runs in the CI run | CPU each | CPU |
|---|---|---|---|
| calibration, sense chain with the swing | 4 corners | 149 to 164 s, measured | 10.4 min, measured |
| calibration, resolution checks on the 2.5 ps grid | 5 draws, 3 runs each | 596 to 705 s a check, measured | 54.8 min, measured |
| calibration, decision runs on the 5 ps grid | 32 shift measurements of 3 runs (7 at tt, 6 and 6 at ss_hot, 6 at ss_cold, 7 at ff_cold) | about 106 to 111 s | about 170 to 180 min |
| calibration, coefficient sets, model draws and two-tone records | as in the split of commit 6e33823 | | about 155 min |
| twotone, rx, rx in `signoff/mixer.toml`, the short benches, logic, faults, builds, pytest | as in the split of commit 6e33823 | | about 135 min |

The lines add to about 525 to 535 CPU minutes against the 618.3 measured. The machine's load
average stood near 20 for most of the run, against 15 to 24 in the run of commit bff9f4f, so the
per-run figures timed on a quieter machine are low for this run, and we do not know which
benches took the difference. The measured checks alone are 54.8 minutes. The budget and the
ceiling are not met, and `signoff/pending` lists it (cpu_budget).

## Split of the CI run of commit 6e33823

signoff gives wall time for each check but no CPU time for each bench. In the split below, the
coefficient sets and the sense-chain decks are measured in that run: the calibration bench
prints each deck's process CPU time from the run's own folder. Every other line is an estimate
from the count of runs in that run and the CPU of one run timed at tt beside other runs (the
next sections, doc/notes/decision-window.md and doc/notes/record-step.md).

| Bench | Runs in the CI run | CPU each | CPU |
|---|---|---|---|
| calibration, coefficient sets | 4 corners | 686 to 725 s, measured | 46.5 min, measured |
| calibration, sense chain with the swing | 4 corners | 117 to 142 s, measured | 8.4 min, measured |
| calibration, model draws | 4 corners, 200 draws in four decks | about 220 s a corner (55 s a deck of 50) | about 15 min |
| calibration, decision runs | 34 shift measurements of 3 runs (6 at tt, 6 and 7 at ss_hot, 9 at ss_cold, 6 at ff_cold) | 139 to 167 s | about 235 to 285 min |
| calibration, two-tone records | 5 uncalibrated at 4 ps and 5 calibrated at 2 ps | 420 and 695 s | about 93 min |
| twotone | 4 corners, a 300 ns record at 2 ps and a 250 ns record at 3 ps | about 1,030 s | about 69 min |
| rx | 4 corners and 10 mismatch samples at tt | 161 s | about 38 min |
| rx in `signoff/mixer.toml` | 4 corners | 161 s | about 11 min |
| sense, sensepath, trim, sparam, noise, stability | 4 corners each | | about 12 min (CI run of commit d271f31) |
| logic, the three planted faults, layout, extraction, DRC, LVS, builds, pytest | 1 each | | about 5 min |

The lines add to about 530 to 580 CPU minutes against the 467.1 measured, so the per-run figures
timed beside other runs are high for CI, as they were for the split of commit 29127ed (about 520
estimated against 479.8 measured). Either way the calibration bench's decision runs alone are
about as large as the whole budget of 240, and the calibration bench takes most of the run. The
budget and the ceiling are not met; `signoff/pending` lists it (cpu_budget).

## Attempts on the calibration bench

The model and worst benches were merged into one calibration bench, and its transistor search
took on each draw's sense noise (doc/notes/search-noise.md). The changes below were measured
before they were kept, each outside CI through `signoff sim` of a configuration in
signoff/study/, on the working tree after commit 5980926 with the extracted mixer.

| # | Change | Measured | Kept |
|---|---|---|---|
| 1 | one calibration bench: coefficient set, sense chain and model draws once a corner | the worst bench's own coefficient set, .noise decks and 100 model draws left out at every corner, about 41 CPU minutes of the CI run of commit 29127ed by its split above | yes |
| 2 | shorter decision windows, both runs from 60, 50, 45, 40 or 35 ns, and blocker-off runs shorter than blocker-on runs | on draw 100 only both windows from 60 ns decided every comparison the same at tt, and no shorter pair did at ss_hot (doc/notes/decision-window.md) | no |
| 3 | the uncalibrated record of a draw at a 4 ps maximum step | 420 against 695 s at tt, IIP2 within 0.18 dB and IM2 40 dB or more over the floor (doc/notes/record-step.md) | yes |
| 4 | the compression record at a 3 ps maximum step | 502 against 670 s at tt and 467 against 707 s at ss_cold, gain within 0.01 dB | yes |
| 5 | fewer ngspice runs at once inside the bench | a decision run at tt took 139 s of analysis beside two other runs and 155 to 167 s beside seven; the three runs of a measurement in turn would triple the search's wall time and put the bench past 60 minutes (doc/notes/decision-window.md) | no |

Two changes of the same work add time. The coefficient set now runs the whole front-end's
two-tone record for the model's IIP3 (doc/notes/model-iip3.md), 320 to 386 s a corner beside other
runs, and a noisy search can part from Q's noise-free path and measure more codes. The calibration
bench at ss_hot (two draws on transistors) took 53 minutes of wall time beside other runs
(`signoff sim signoff/sapiq.toml calibration --corner ss_hot`), with 6 shift measurements for the
worst draw and 7 for the least-calibrated one.

## Model runs timed

Each was timed at tt outside CI, beside other runs on the eight cores, before the benches were
fixed. The coefficient set and the model bench ran through `signoff sim` of a configuration
outside signoff/*.toml; the decks of draws were timed by calling `model/calibration.py`
directly, which needs no kit header because the model deck holds only the Verilog-A model and
calctrl. The model bench and the worst bench each make their own coefficient set and sense-chain
runs, because benches share no results.

| Run | CPU | Tree |
|---|---|---|
| coefficient set, six mixers a shift run (reference, two switch, two transconductor and one load deviation) | 730 s | working tree after commit d831a60 |
| the same with the transconductors left out by symmetry, four mixers a shift run | 497 s (shift runs 129, 143 and 137 s, gain run 83 s) | the same, model bench at tt |
| sense-chain .noise decks | 5 s | the same |
| swing of the blocker tone (model bench only) | 118 s | the same |
| one deck of 200 draws with calctrl, free step | 536 s | first cut, with guessed coefficients |
| decks of 5, 10, 20 and 40 draws, free step | 2.2, 5.4, 16 and 46 s of analysis | the same |
| decks of 5, 20, 50 and 100 draws, step held at 25 ns | 6.2, 22, 55 and 131 s | the same, with calctrl as built |
| model bench at tt (coefficients, sense chain with the swing, 200 draws in four decks) | 891 s | the same |

With a free step a deck's time grew with the square of its draws, but calctrl then lost its
timing (doc/notes/cosim-step.md). With the step held at 25 ns it grows linearly, at about 1.1 s
a draw, so the draws run fifty a deck, four decks side by side.

## Attempts on the model's time

| # | Change | Effect | Kept |
|---|---|---|---|
| 1 | transconductor deviations left out of the shift runs (their shifts, 1.4 and -0.8 uV at tt for 5 mV and 2 %, sit at the runs' floor) | coefficient set 730 to 497 s | yes |
| 2 | the swing of the blocker tone run by the model bench alone | 118 s less a corner in the worst bench | yes |
| 3 | one deck of every draw, as the plan had it | with the 25 ns step, 131 s for 100 draws in one deck against 110 s in two decks of fifty (and 536 s for 200 draws in one deck with a free step) | no |

## Runs timed

Each run below is one ngspice thread at tt, with the extracted mixer, outside CI and beside two
to five other runs on the eight cores, which makes every CPU time a little longer than a run
alone. The step is the deck's maximum step.

| Run | Simulated | Step | CPU | Tree |
|---|---|---|---|---|
| rx deck, plain start, 100 ns of settling and a 200 ns record (schematic mixer, alone) | 300 ns | 10 ps | 213 s | commit 2b4b9fc |
| rx deck, started at the switching average, 50 ns of settling and a 200 ns record | 250 ns | 10 ps | 161 s | decks of commit 1440f65, layout of f9340bc |
| twotone, two-tone record, plain start, from 200 ns (schematic mixer, alone) | 400 ns | 2 ps | 639 s | study of doc/notes/twotone-floor.md, mixer with MIM steps, before commit 24b2493 |
| twotone, two-tone record started at the switching average, from 100 ns | 300 ns | 2 ps | 526 s | commit 26417c4 |
| twotone, compression record started at the switching average, from 50 ns | 250 ns | 2 ps | 432 s | commit 26417c4 |
| twotone bench, both records and the post script | | | 975 s | commit 26417c4 |
| worst bench, decision run (blocker off or on, calibration mode), three side by side | 100 ns | 10 ps | 98 to 104 s | commit 5d63cac, layout of f9340bc |
| worst bench at tt, 18 decision runs and two two-tone records | | | 3,458 s | commit 26417c4 |

A decision run takes about 31,000 timepoints for 100 ns, about 126 an LO period. The steps are
set by the truncation error at reltol 1e-4 around the LO edges, not by the maximum step.

## Where the time goes

The start at the switching average (doc/notes/startup.md) took 100 ns off each two-tone record
and 50 ns off each rx run, and the compression record no longer waits 200 ns. The worst bench's
decision runs are held by the blocker's onset through the calibration-mode pole, not by the
start: the blocker-on and blocker-off runs of a decision share their start, and the paired shift
at code zero settles with about 18 ns (166.9, 182.9, 192.8, 198.3, 201.3 and 203.1 uV over the
windows from 25 to 75 ns, and 205.3 uV from 105 ns; study run on the layout of commit f9340bc).
Its 95 % point stays near 75 ns, so the window stays at 75 to 100 ns.

## Attempts on the decision runs

Each was run on the code-zero decision of draw 21 at tt and compared with the same decision as
the worst bench runs it (window 75 to 100 ns, gear, reltol 1e-4, 10 ps). One code moves the I
shift by 18.8 uV at tt (worst bench at tt on commit 26417c4), so a tenth of an LSB is 1.9 uV.

| # | Change | CPU of a run | I shift at code zero | Q shift at code zero | Kept |
|---|---|---|---|---|---|
| 1 | start at the switching average | unchanged | 206.5 against 205.2 uV | 7.2 against 7 uV | no, the window is held by the onset |
| 2 | reltol 1e-3 | 59 against 100 s | 176.0 against 206.5 uV | 15.1 against 7.2 uV | no |
| 3 | maximum step 20 ps | unchanged | 209.4 against 206.5 uV | -6.3 against 7.2 uV | no |
| 4 | trapezoidal integration | 25,100 against 30,900 timepoints | 213.5 against 215.9 uV | 29.4 against 14.8 uV | no |
| 5 | windows at 35 to 80 ns, extrapolated to the settled shift | 80 against 100 ns | 205.6, 209.3 and 261.9 uV on three runs | | no, unstable |

Attempts 1 to 3 and 5 ran on the layout of commit f9340bc, whose worst bench read 205.2 and
about 7 uV at code zero (CI run of commit d271f31). Attempt 4 ran on the layout of commit
ec27de4. Note that attempt 3 also shows the simulator's own reproducibility: the same decision at
two maximum steps differs by 2.9 uV in I and by 13.5 uV in Q, where the shift is small. A tenth
of an LSB is therefore at or under what the decision runs can resolve, and every change above
moved a shift by more than that.

The compression record was also run at the default 10 ps step (commit 1440f65's circuit, tt and
ss_cold, outside CI). Its gain came out 0.05 dB low against the 2 ps two-tone record, so the
compression read 0.11 dB at tt against 0.06 dB with both records at 2 ps, and the record keeps the
2 ps step.

The tones were also tried at -37 dBm, to lift the IIP2 ceiling of the twotone bench. At ss_cold
the ceiling came to +53.5 dBm against +52.3 dBm at -40 dBm, with the Q floor 9 dB higher, so the
tones stay at -40 dBm (`signoff/pending`, iip2_ceiling).
