# Crossings of the ranges

The four locked corners move process, passives and supply together: ss with wcs passives at
1.08 V, ff with bcs passives at 1.32 V. The ranges of 1.08 to 1.32 V and -40 to 105 C also allow
crossings that none of them covers, where fast transistors meet a low supply and high temperature,
or where the rppd loads and rhigh trim units sit at the other corner from the transistors. We ran
the shortest bench of each block once at six of these crossings, outside CI, on the schematic.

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

`make crossings` runs `python3 benches/crossings.py`, which is not part of `make test`. The script
unpacks the cells, benches and rows of one commit (HEAD unless `--commit` names another) into
build/crossings/source/, so that edits in the working tree do not reach the runs. For each crossing
it writes the header that signoff writes for a corner:

- the cornerMOSlv, cornerMOShv and cornerDIO sections of the process
- the cornerRES, cornerCAP and cornerHBT sections of the passives, and the bondpad library
- seed 1, the temperature, vdd and models/coil.sp

The library cells go into cells.spice, and every other include of the deck is written in place.
Each run has its own folder, build/crossings/CROSSING/BENCH, with a .spiceinit that sets one
ngspice thread, and at most two runs go at a time. A run fails on an ngspice error, a timestep
too small, a transient operating point or a missing figure. The script judges every figure against
its row in signoff/sapiq.toml and signoff/sapiq.limits.toml and leaves the table in
build/crossings/report.txt.

Every figure below is from one run of `python3 benches/crossings.py --jobs 2` on commit d3d1e59,
schematic with estimated wire loads, nominal devices and seed 1. It ran at low priority beside a
CI run, so its time is not given. An earlier run of the same script took 14 minutes on two cores
(28 CPU minutes). The idd row holds at tt alone, so its figure is given for reference.

## Results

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
  not been rerun on it.
