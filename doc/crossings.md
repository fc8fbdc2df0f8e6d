# Crossings of the ranges

The four locked corners move process, passives and supply together: ss with wcs passives at
1.08 V, ff with bcs passives at 1.32 V. The ranges of 1.08 to 1.32 V and -40 to 105 C also allow
crossings that none of them covers, where fast transistors meet a low supply and high temperature,
or where the rppd loads and rhigh trim units sit at the other corner from the transistors. The
shortest bench of each block is run once at six of these crossings, outside CI.

| Crossing | Process | Passives (res, cap, hbt) | vdd | Temperature |
|---|---|---|---|---|
| ff_hot_low_bcs | ff | bcs | 1.08 V | 105 C |
| ff_hot_low_wcs | ff | wcs | 1.08 V | 105 C |
| ss_cold_low_bcs | ss | bcs | 1.08 V | -40 C |
| ss_hot_low_bcs | ss | bcs | 1.08 V | 105 C |
| ff_cold_high_wcs | ff | wcs | 1.32 V | -40 C |
| ss_cold_high_wcs | ss | wcs | 1.32 V | -40 C |

| Block | Bench | Rows |
|---|---|---|
| LNA | sparam, noise | s11, nf |
| mixer | trim | trim_range, trim_beat |
| sense path | sensepath | sense_decisions |
| bias and whole front-end | rx, with its post `python3 benches/spectrum.py rx` | function, gain, idd |

## Runs

signoff/crossings/crossings.toml includes the project's configuration, signoff/sapiq.toml, and
through it the locked limits, and adds the six crossings as corners. Cells, benches, rows and the
extracted mixer are therefore those of the locked corners, and signoff writes each crossing's
header. The file lies outside signoff/*.toml, so neither CI nor `make test` runs it.

`make crossings` extracts the mixer (`make pex`) and then runs every bench of the block table at
every crossing, one call of `signoff sim signoff/crossings/crossings.toml BENCH --corner CROSSING
--samples 0 -j 1` each, two calls at a time. A subset can be named, for example
`make crossings CROSSING_RUNS="ff_hot_low_wcs/trim ss_cold_high_wcs/rx"`.

- Each call has its own run folder, build/crossings/CROSSING/BENCH, where signoff leaves its
  table in spec/table.md.
- The lines that signoff prints, with the call's CPU time, are kept in
  build/crossings/CROSSING/BENCH.log.
- Every call is run even after one has failed, and `make crossings` then fails.

signoff judges each row at the crossing in place of the row's own corners. The idd row, which
holds at tt alone, is therefore judged at every crossing too. `--samples 0` leaves out the
mismatch samples of the function_tt row, so every figure is from nominal devices and seed 1.

Three calls on commit e474d30 check the runs, with the extracted mixer and every other block as
schematic (`make crossings CROSSING_RUNS="ff_hot_low_wcs/sparam ff_hot_low_wcs/trim
ss_cold_high_wcs/rx"`). signoff met every row. The figures lie near those of the schematic on
commit d3d1e59 below.

| Call | Figure | Extracted, e474d30 | Schematic, d3d1e59 | CPU |
|---|---|---|---|---|
| ff_hot_low_wcs/sparam | s11_max_db | -17.31 dB | -17.1 dB | 3 s |
| ff_hot_low_wcs/trim | trim_range_pct | 4.80 % | 4.80 % | 3 s |
| ff_hot_low_wcs/trim | beat_shape_error_pct | 1.16 % | 0.94 % | |
| ss_cold_high_wcs/rx | irr_db | 100.2 dB | 98.6 dB | 172 s |
| ss_cold_high_wcs/rx | gain_db | 23.05 dB | 23.7 dB | |
| ss_cold_high_wcs/rx | idd_ma | 7.50 mA | 7.59 mA | |

## Results

These results are from commit d3d1e59 on the schematic, before the runs went through signoff.
A script of the project's own wrote the corner header and judged the figures against the rows,
in one run with two jobs, with estimated wire loads, nominal devices and seed 1. It ran at low
priority beside a CI run, so its time is not given. An earlier run of the same script took 14
minutes on two cores (28 CPU minutes). The script did not judge the idd row away from tt, so its
figure is given for reference. The crossings have not yet been rerun on the extracted mixer
through `make crossings`.

### ff_hot_low_bcs

ff, bcs passives, 1.08 V, 105 C. Run folder build/crossings/ff_hot_low_bcs, commit d3d1e59, schematic.

| Figure | Row | Limit | Value | Result |
|---|---|---|---|---|
| sparam.s11_max_db | s11 | -10 dB max | -16.9 dB | pass |
| noise.nf_db | nf | 4 dB max | 2.58 dB | pass |
| trim.trim_range_pct | trim_range | 3.3 % min | 6.39 % | pass |
| trim.beat_shape_error_pct | trim_beat | 10 % max | 0.53 % | pass |
| sensepath.errors | sense_decisions | 0 max | 0 | pass |
| rx.irr_db | function | 30 dB min | 91.7 dB | pass |
| rx.gain_db | gain | 16 dB min | 18.7 dB | pass |
| rx.idd_ma | idd | 12 mA max at tt | 7.78 mA | reference |

### ff_hot_low_wcs

ff, wcs passives, 1.08 V, 105 C. Run folder build/crossings/ff_hot_low_wcs, commit d3d1e59, schematic.

| Figure | Row | Limit | Value | Result |
|---|---|---|---|---|
| sparam.s11_max_db | s11 | -10 dB max | -17.1 dB | pass |
| noise.nf_db | nf | 4 dB max | 2.37 dB | pass |
| trim.trim_range_pct | trim_range | 3.3 % min | 4.80 % | pass |
| trim.beat_shape_error_pct | trim_beat | 10 % max | 0.94 % | pass |
| sensepath.errors | sense_decisions | 0 max | 0 | pass |
| rx.irr_db | function | 30 dB min | 83.0 dB | pass |
| rx.gain_db | gain | 16 dB min | 21.1 dB | pass |
| rx.idd_ma | idd | 12 mA max at tt | 7.79 mA | reference |

### ss_cold_low_bcs

ss, bcs passives, 1.08 V, -40 C. Run folder build/crossings/ss_cold_low_bcs, commit d3d1e59, schematic.

| Figure | Row | Limit | Value | Result |
|---|---|---|---|---|
| sparam.s11_max_db | s11 | -10 dB max | -15.6 dB | pass |
| noise.nf_db | nf | 4 dB max | 1.97 dB | pass |
| trim.trim_range_pct | trim_range | 3.3 % min | 4.84 % | pass |
| trim.beat_shape_error_pct | trim_beat | 10 % max | 0.82 % | pass |
| sensepath.errors | sense_decisions | 0 max | 0 | pass |
| rx.irr_db | function | 30 dB min | 103.9 dB | pass |
| rx.gain_db | gain | 16 dB min | 19.9 dB | pass |
| rx.idd_ma | idd | 12 mA max at tt | 6.94 mA | reference |

### ss_hot_low_bcs

ss, bcs passives, 1.08 V, 105 C. Run folder build/crossings/ss_hot_low_bcs, commit d3d1e59, schematic.

| Figure | Row | Limit | Value | Result |
|---|---|---|---|---|
| sparam.s11_max_db | s11 | -10 dB max | -14.4 dB | pass |
| noise.nf_db | nf | 4 dB max | 2.87 dB | pass |
| trim.trim_range_pct | trim_range | 3.3 % min | 6.17 % | pass |
| trim.beat_shape_error_pct | trim_beat | 10 % max | 0.57 % | pass |
| sensepath.errors | sense_decisions | 0 max | 0 | pass |
| rx.irr_db | function | 30 dB min | 100.6 dB | pass |
| rx.gain_db | gain | 16 dB min | 18.0 dB | pass |
| rx.idd_ma | idd | 12 mA max at tt | 7.11 mA | reference |

### ff_cold_high_wcs

ff, wcs passives, 1.32 V, -40 C. Run folder build/crossings/ff_cold_high_wcs, commit d3d1e59, schematic.

| Figure | Row | Limit | Value | Result |
|---|---|---|---|---|
| sparam.s11_max_db | s11 | -10 dB max | -15.4 dB | pass |
| noise.nf_db | nf | 4 dB max | 1.50 dB | pass |
| trim.trim_range_pct | trim_range | 3.3 % min | 3.75 % | pass |
| trim.beat_shape_error_pct | trim_beat | 10 % max | 1.30 % | pass |
| sensepath.errors | sense_decisions | 0 max | 0 | pass |
| rx.irr_db | function | 30 dB min | 89.9 dB | pass |
| rx.gain_db | gain | 16 dB min | 23.9 dB | pass |
| rx.idd_ma | idd | 12 mA max at tt | 8.02 mA | reference |

### ss_cold_high_wcs

ss, wcs passives, 1.32 V, -40 C. Run folder build/crossings/ss_cold_high_wcs, commit d3d1e59, schematic.

| Figure | Row | Limit | Value | Result |
|---|---|---|---|---|
| sparam.s11_max_db | s11 | -10 dB max | -16.9 dB | pass |
| noise.nf_db | nf | 4 dB max | 1.60 dB | pass |
| trim.trim_range_pct | trim_range | 3.3 % min | 3.73 % | pass |
| trim.beat_shape_error_pct | trim_beat | 10 % max | 1.32 % | pass |
| sensepath.errors | sense_decisions | 0 max | 0 | pass |
| rx.irr_db | function | 30 dB min | 98.6 dB | pass |
| rx.gain_db | gain | 16 dB min | 23.7 dB | pass |
| rx.idd_ma | idd | 12 mA max at tt | 7.59 mA | reference |

### Other figures

The same runs print these figures, which no row holds.

| Crossing | LNA gain, receive / calibration | Mixer load at code zero | preamp_gain_db | sense_current_ua |
|---|---|---|---|---|
| ff_hot_low_bcs | 15.1 / 25.3 dB | 252 ohm | 72.0 | 66.3 |
| ff_hot_low_wcs | 16.0 / 23.2 dB | 300 ohm | 76.5 | 64.6 |
| ss_cold_low_bcs | 14.5 / 25.1 dB | 254 ohm | 90.0 | 59.5 |
| ss_hot_low_bcs | 14.4 / 24.7 dB | 253 ohm | 72.5 | 62.5 |
| ff_cold_high_wcs | 16.8 / 24.2 dB | 302 ohm | 96.4 | 67.9 |
| ss_cold_high_wcs | 16.5 / 24.3 dB | 302 ohm | 97.0 | 63.7 |

## Findings

Every block works and meets every row at all six crossings, so no fix is proposed.

- The conversion gain is lowest with bcs passives when hot: 18.0 dB at ss_hot_low_bcs and 18.7 dB
  at ff_hot_low_bcs, against 20.5 dB at the locked ss_hot corner (CI run of commit d3d1e59). The
  bcs loads are about 16 % lower (253 against 300 ohm), and the gain follows the load. No locked
  corner covers this case, and it keeps 2.0 dB over the 16 dB row. The 266 ohm loads took about
  2 dB from every crossing against the run on commit 24b2493.
- The trim range is the closest row, 3.73 and 3.75 % at the two cold wcs crossings against 3.3 %.
  It follows the passives and the temperature, hardly the transistors. The locked ss_cold corner
  stays the least, at 3.62 % in the CI run of commit d3d1e59.
- S11 and the noise figure are worst at ss_hot_low_bcs (-14.4 dB and 2.87 dB), near the
  locked ss_hot corner (-14.6 dB and 2.65 dB).
- The sense path made no wrong decision anywhere. Its preamp gain spans 72.0 to 97.0 dB.

## Not covered

- twotone, sense, worst and coefficient were not run at the crossings.
- The runs use the schematic mixer, as signoff/sapiq.toml did on commit d3d1e59. Both
  configurations now simulate the drawn mixer at the four locked corners, and the crossings have
  not been rerun on it, apart from the three calls of the check under Runs.
