# Maximum step of the compression and uncalibrated records

The twotone bench runs two records of the whole front-end at a 2 ps maximum step: the two-tone
record (`tran 10p 300n 100n 2p`), whose IM2 floor next to DC needs that step
(doc/notes/twotone-floor.md), and the compression record (`tran 10p 250n 50n 2p`, one tone at
-30 dBm), which reads only the fundamental. The calibration bench records each chosen draw at
code zero with the same two-tone record (`trimsearch.UNCALIBRATED_STEP_PS`), where IM2 of the
model's worst draw stands far over the floor. Both records might take a coarser step, so
we ran them at 2 ps and at coarser steps and compared the figures.

A step is kept if:

- the compression record's fundamental gain of I and Q stays within 0.01 dB of the 2 ps record at
  tt and ss_cold, so compression_db (limit 1 dB) moves by no more
- the uncalibrated IIP2 of I and Q stays within 0.2 dB of the 2 ps record, with IM2 20 dB or more
  over the floor

## Runs

Study configuration `signoff/study/record-step.toml`, working tree after commit 5980926, extracted
mixer (build/pex/mixer.spice) with the other cells from their schematics, one ngspice thread a
run.

- Bench `compression_step` (`signoff/study/twotone_step.sp`, post script
  `signoff/study/record_step.py compression`), nominal devices, at tt and ss_cold. One deck runs
  the twotone bench's two-tone record at 2 ps and then its compression record at 2, 3, 4 and 5 ps,
  with a reset before each record. compression_db is taken as in spectrum.py, against the 2 ps
  two-tone record at every step.
- Bench `uncalibrated_step` (`signoff/study/record_step.py uncalibrated`), at tt. Draw 100 at
  code zero through the calibration bench's runner (`trimsearch.Runner.start_two_tone`), records
  at 2 and 4 ps side by side and then at 5 ps.

Each ran as `signoff sim signoff/study/record-step.toml BENCH --corner CORNER -j 1`, beside one to
nine other ngspice runs on the eight cores, so every time is longer than the same run alone
(doc/cpu-time.md gives 432 s for the compression record at tt on commit 26417c4).

In this ngspice build `rusage` reports elapsed time, not CPU time (its total reads "Total elapsed
time"). Over the compression decks the process CPU time read from /proc stayed within 0.2 % of
the elapsed time, so the transient times in the first table stand for CPU time. The CPU of an
uncalibrated record is the user and system time of its ngspice process, which also holds the
parse, the operating point and the four 2 ns runs of the start at the switching average.

## Compression record

| Corner | Maximum step | Gain, I and Q | Change against 2 ps | compression_db | Transient time | Timepoints |
|---|---|---|---|---|---|---|
| tt | 2 ps | 20.948 dB | | 0.063 dB | 670 s | 139,083 |
| tt | 3 ps | 20.943 dB | -0.005 dB | 0.068 dB | 502 s | 97,604 |
| tt | 4 ps | 20.936 dB | -0.012 dB | 0.074 dB | 349 s | 79,136 |
| tt | 5 ps | 20.928 dB | -0.020 dB | 0.083 dB | 402 s | 80,653 |
| ss_cold | 2 ps | 21.818 dB | | 0.077 dB | 707 s | 139,083 |
| ss_cold | 3 ps | 21.810 dB | -0.008 dB | 0.085 dB | 467 s | 97,604 |
| ss_cold | 4 ps | 21.802 dB | -0.016 dB | 0.093 dB | 369 s | 78,585 |
| ss_cold | 5 ps | 21.790 dB | -0.028 dB | 0.105 dB | 408 s | 83,105 |

I and Q agreed to within 0.0002 dB at every step. The two-tone record at 2 ps gave 21.011 dB at tt
and 21.895 dB at ss_cold, in 711 and 749 s.

The gain falls steadily as the step grows, by 0.005 to 0.011 dB a picosecond, and more at
ss_cold than at tt. 3 ps is the coarsest step within 0.01 dB at both corners.

## Uncalibrated record of draw 100

| Maximum step | IIP2 I | IIP2 Q | Change I, Q | IM2 over the floor, I and Q | Floor, I and Q | CPU | Timepoints |
|---|---|---|---|---|---|---|---|
| 2 ps | +27.43 dBm | +32.02 dBm | | 53.2 and 46.1 dB | -146.7 and -144.1 dB | 695 s | 166,899 |
| 4 ps | +27.51 dBm | +32.19 dBm | +0.08 and +0.18 dB | 52.1 and 39.9 dB | -145.7 and -138.1 dB | 420 s | 94,174 |
| 5 ps | +27.28 dBm | +32.43 dBm | -0.15 and +0.42 dB | 25.3 and 22.7 dB | -118.7 and -121.1 dB | 478 s | 98,791 |

The 2 ps record matches the I channel's +27.4 dBm at code zero in the CI run of commit 29127ed
(doc/notes/worst-lift.md). At 4 ps the Q floor next to DC rose by 6 dB and Q moved by 0.18 dB,
inside the 0.2 dB allowed but with little room. At 5 ps the floors rose by 28 and 23 dB and Q moved by 0.42 dB.

## Steps taken

- Compression record: 3 ps (`tran 10p 250n 50n 3p` in benches/twotone.sp). It saved 167 s at tt
  and 240 s at ss_cold, 25 and 34 % of the record.
- Uncalibrated record: 4 ps (`UNCALIBRATED_STEP_PS = 4` in benches/trimsearch.py). It saved 275 s
  at tt, 40 % of the record.
- The twotone bench's two-tone record and the calibrated record keep 2 ps. The calibrated record
  was not run here, and its IM2 lies nearer the floor.

In every series 5 ps took more timepoints and more time than 4 ps, so it saved nothing over 4 ps
on these records.

The uncalibrated record at 4 ps was run at tt only, on draw 100. At ss_hot, ss_cold and ff_cold
its change was not measured. The calibration bench stops if the worse channel's uncalibrated IM2
stands within 20 dB of its floor, and it prints each record's IIP2 with its bound flag.
doc/cpu-time.md gives the CI run's CPU time with both steps.
