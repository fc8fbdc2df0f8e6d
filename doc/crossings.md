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
commit d3d1e59.

| Call | Figure | Extracted, e474d30 | Schematic, d3d1e59 | CPU |
|---|---|---|---|---|
| ff_hot_low_wcs/sparam | s11_max_db | -17.31 dB | -17.1 dB | 3 s |
| ff_hot_low_wcs/trim | trim_range_pct | 4.80 % | 4.80 % | 3 s |
| ff_hot_low_wcs/trim | beat_shape_error_pct | 1.16 % | 0.94 % | |
| ss_cold_high_wcs/rx | irr_db | 100.2 dB | 98.6 dB | 172 s |
| ss_cold_high_wcs/rx | gain_db | 23.05 dB | 23.7 dB | |
| ss_cold_high_wcs/rx | idd_ma | 7.50 mA | 7.59 mA | |

## Results

These results are from `make crossings` on commit 1440f65, run outside CI. The rx, sparam and
noise benches simulate the extracted mixer (layout of commit ec27de4, Magic's netlist reduced by
`make pex`) inside the whole front-end, and the trim bench simulates it with its bias and loads.
Every other block is a schematic with estimated wire loads. The sensepath bench holds no mixer,
so its figures come from schematics alone. All devices are nominal.

signoff met all 48 rows. It labels each of them "met on the schematic", because the blocks around
the mixer are schematics, and the tables give that status as it was printed. The specification
sets the supply current at typical. The idd row is still judged at every crossing here, because
the crossing given to `--corner` replaces each row's own corners.

The 30 calls took 28.6 CPU minutes in all (user plus system).

| Bench | CPU a call | Six calls |
|---|---|---|
| rx | 156 to 236 s | 1,124 s |
| sensepath | 77 to 103 s | 534 s |
| sparam, noise, trim | 2 to 4 s | 56 s |

### ff_hot_low_bcs

ff, bcs passives, 1.08 V, 105 C. Run folder build/crossings/ff_hot_low_bcs, commit 1440f65,
extracted mixer.

| Figure | Row | Limit | Value | Status |
|---|---|---|---|---|
| sparam.s11_max_db | s11 | at most -10 dB | -17.07 dB | met on the schematic |
| noise.nf_db | nf | at most 4 dB | 2.57 dB | met on the schematic |
| trim.trim_range_pct | trim_range | at least 3.3 % | 6.39 % | met on the schematic |
| trim.beat_shape_error_pct | trim_beat | at most 10 % | 0.84 % | met on the schematic |
| sensepath.errors | sense_decisions | at most 0 | 0 | met on the schematic |
| rx.irr_db | function | at least 30 dB | 95.2 dB | met on the schematic |
| rx.gain_db | gain | at least 16 dB | 18.31 dB | met on the schematic |
| rx.idd_ma | idd | at most 12 mA | 7.68 mA | met on the schematic |

### ff_hot_low_wcs

ff, wcs passives, 1.08 V, 105 C. Run folder build/crossings/ff_hot_low_wcs, commit 1440f65,
extracted mixer.

| Figure | Row | Limit | Value | Status |
|---|---|---|---|---|
| sparam.s11_max_db | s11 | at most -10 dB | -17.30 dB | met on the schematic |
| noise.nf_db | nf | at most 4 dB | 2.37 dB | met on the schematic |
| trim.trim_range_pct | trim_range | at least 3.3 % | 4.80 % | met on the schematic |
| trim.beat_shape_error_pct | trim_beat | at most 10 % | 1.42 % | met on the schematic |
| sensepath.errors | sense_decisions | at most 0 | 0 | met on the schematic |
| rx.irr_db | function | at least 30 dB | 81.9 dB | met on the schematic |
| rx.gain_db | gain | at least 16 dB | 20.58 dB | met on the schematic |
| rx.idd_ma | idd | at most 12 mA | 7.70 mA | met on the schematic |

### ss_cold_low_bcs

ss, bcs passives, 1.08 V, -40 C. Run folder build/crossings/ss_cold_low_bcs, commit 1440f65,
extracted mixer.

| Figure | Row | Limit | Value | Status |
|---|---|---|---|---|
| sparam.s11_max_db | s11 | at most -10 dB | -15.66 dB | met on the schematic |
| noise.nf_db | nf | at most 4 dB | 1.97 dB | met on the schematic |
| trim.trim_range_pct | trim_range | at least 3.3 % | 4.84 % | met on the schematic |
| trim.beat_shape_error_pct | trim_beat | at most 10 % | 1.25 % | met on the schematic |
| sensepath.errors | sense_decisions | at most 0 | 0 | met on the schematic |
| rx.irr_db | function | at least 30 dB | 110.1 dB | met on the schematic |
| rx.gain_db | gain | at least 16 dB | 19.49 dB | met on the schematic |
| rx.idd_ma | idd | at most 12 mA | 6.84 mA | met on the schematic |

### ss_hot_low_bcs

ss, bcs passives, 1.08 V, 105 C. Run folder build/crossings/ss_hot_low_bcs, commit 1440f65,
extracted mixer.

| Figure | Row | Limit | Value | Status |
|---|---|---|---|---|
| sparam.s11_max_db | s11 | at most -10 dB | -14.51 dB | met on the schematic |
| noise.nf_db | nf | at most 4 dB | 2.87 dB | met on the schematic |
| trim.trim_range_pct | trim_range | at least 3.3 % | 6.17 % | met on the schematic |
| trim.beat_shape_error_pct | trim_beat | at most 10 % | 0.90 % | met on the schematic |
| sensepath.errors | sense_decisions | at most 0 | 0 | met on the schematic |
| rx.irr_db | function | at least 30 dB | 119.3 dB | met on the schematic |
| rx.gain_db | gain | at least 16 dB | 17.55 dB | met on the schematic |
| rx.idd_ma | idd | at most 12 mA | 7.00 mA | met on the schematic |

### ff_cold_high_wcs

ff, wcs passives, 1.32 V, -40 C. Run folder build/crossings/ff_cold_high_wcs, commit 1440f65,
extracted mixer.

| Figure | Row | Limit | Value | Status |
|---|---|---|---|---|
| sparam.s11_max_db | s11 | at most -10 dB | -15.49 dB | met on the schematic |
| noise.nf_db | nf | at most 4 dB | 1.50 dB | met on the schematic |
| trim.trim_range_pct | trim_range | at least 3.3 % | 3.75 % | met on the schematic |
| trim.beat_shape_error_pct | trim_beat | at most 10 % | 1.94 % | met on the schematic |
| sensepath.errors | sense_decisions | at most 0 | 0 | met on the schematic |
| rx.irr_db | function | at least 30 dB | 77.7 dB | met on the schematic |
| rx.gain_db | gain | at least 16 dB | 23.36 dB | met on the schematic |
| rx.idd_ma | idd | at most 12 mA | 7.92 mA | met on the schematic |

### ss_cold_high_wcs

ss, wcs passives, 1.32 V, -40 C. Run folder build/crossings/ss_cold_high_wcs, commit 1440f65,
extracted mixer.

| Figure | Row | Limit | Value | Status |
|---|---|---|---|---|
| sparam.s11_max_db | s11 | at most -10 dB | -17.04 dB | met on the schematic |
| noise.nf_db | nf | at most 4 dB | 1.61 dB | met on the schematic |
| trim.trim_range_pct | trim_range | at least 3.3 % | 3.73 % | met on the schematic |
| trim.beat_shape_error_pct | trim_beat | at most 10 % | 1.98 % | met on the schematic |
| sensepath.errors | sense_decisions | at most 0 | 0 | met on the schematic |
| rx.irr_db | function | at least 30 dB | 115.5 dB | met on the schematic |
| rx.gain_db | gain | at least 16 dB | 23.18 dB | met on the schematic |
| rx.idd_ma | idd | at most 12 mA | 7.49 mA | met on the schematic |

### Other figures

The same runs on commit 1440f65 print these figures, which no row holds. They are sparam's
lna_gain_db and lna_gain_cal_db, trim's load_ohm (at code zero) and sensepath's preamp_gain_db and
sense_current_ua.

| Crossing | LNA gain, receive / calibration | Mixer load at code zero | Preamp gain | Sense current |
|---|---|---|---|---|
| ff_hot_low_bcs | 15.1 / 25.0 dB | 252 ohm | 72.0 dB | 66.3 uA |
| ff_hot_low_wcs | 15.9 / 22.5 dB | 299 ohm | 76.5 dB | 64.6 uA |
| ss_cold_low_bcs | 14.5 / 25.0 dB | 253 ohm | 90.0 dB | 59.5 uA |
| ss_hot_low_bcs | 14.4 / 24.6 dB | 253 ohm | 72.4 dB | 62.5 uA |
| ff_cold_high_wcs | 16.7 / 23.4 dB | 301 ohm | 96.4 dB | 67.9 uA |
| ss_cold_high_wcs | 16.4 / 23.4 dB | 302 ohm | 97.0 dB | 63.7 uA |

## Findings

Every block meets every row at all six crossings on commit 1440f65 with the extracted mixer, so
no fix is proposed. The table and the notes under it are from that run, and give the crossing
closest to each row.

| Row | Limit | Closest crossing | Value | Margin |
|---|---|---|---|---|
| s11 | at most -10 dB | ss_hot_low_bcs | -14.51 dB | 4.51 dB |
| nf | at most 4 dB | ss_hot_low_bcs | 2.87 dB | 1.13 dB |
| trim_range | at least 3.3 % | ss_cold_high_wcs | 3.73 % | 0.43 % |
| trim_beat | at most 10 % | ss_cold_high_wcs | 1.98 % | 8.02 % |
| sense_decisions | at most 0 | all six alike | 0 | |
| function | at least 30 dB | ff_cold_high_wcs | 77.7 dB | 47.7 dB |
| gain | at least 16 dB | ss_hot_low_bcs | 17.55 dB | 1.55 dB |
| idd | at most 12 mA | ff_cold_high_wcs | 7.92 mA | 4.08 mA |

- The conversion gain is lowest with bcs passives when hot, 17.55 dB at ss_hot_low_bcs and
  18.31 dB at ff_hot_low_bcs. The bcs loads are 252 to 253 ohm against 299 to 302 ohm with wcs
  passives, and the gain follows the load. No locked corner pairs bcs passives with slow
  transistors or with a low supply.
- The trim range is least at the two cold wcs crossings, 3.73 % at ss_cold_high_wcs and 3.75 %
  at ff_cold_high_wcs. It follows the passives and the temperature and hardly the transistors.
- S11 and the noise figure are worst at ss_hot_low_bcs, and the image rejection is lowest at
  ff_cold_high_wcs.
- The supply current is highest at ff_cold_high_wcs and stays 4.08 mA under the 12 mA that the
  specification sets at typical.
- The sense path made no wrong decision anywhere. Its preamp gain spans 72.0 to 97.0 dB.

### Against the schematic run of commit d3d1e59

The crossings were last run on commit d3d1e59 with the schematic mixer, through a script of the
project's own. These are the figures that moved most, or that lie closest to a row.

| Figure | Crossing | Commit 1440f65, extracted mixer | Commit d3d1e59, schematic |
|---|---|---|---|
| rx.gain_db, lowest | ss_hot_low_bcs | 17.55 dB | 18.0 dB |
| trim.trim_range_pct, lowest | ss_cold_high_wcs | 3.73 % | 3.73 % |
| trim.beat_shape_error_pct, highest | ss_cold_high_wcs | 1.98 % | 1.32 % |
| sparam.s11_max_db, highest | ss_hot_low_bcs | -14.51 dB | -14.4 dB |
| noise.nf_db, highest | ss_hot_low_bcs | 2.87 dB | 2.87 dB |
| rx.irr_db, lowest on commit 1440f65 | ff_cold_high_wcs | 77.7 dB | 89.9 dB |
| rx.irr_db, lowest on commit d3d1e59 | ff_hot_low_wcs | 81.9 dB | 83.0 dB |
| rx.idd_ma, highest | ff_cold_high_wcs | 7.92 mA | 8.02 mA |
| sparam.lna_gain_cal_db, lowest | ff_hot_low_wcs | 22.5 dB | 23.2 dB |

- On commit 1440f65 the gain is 0.4 to 0.5 dB lower at every crossing and the supply current
  about 0.1 mA lower than on commit d3d1e59. The two runs differ in the mixer netlist and in the
  rx deck, which commit 1440f65 starts at the switching average with 50 ns of settling instead of
  100 ns, and these runs alone cannot tell the two apart.
- The trim range is the same at every crossing to the digits given. The trim step's error at the
  beat is about 1.5 times that of commit d3d1e59 at every crossing. doc/notes/mixer-layout.md
  traces the larger error of the layout of commit ec27de4 to the
  wiring on the tap nodes of the shared trim row.
- S11 is up to 0.2 dB lower on commit 1440f65, and the noise figure moved by no more than
  0.01 dB.
- The image rejection spans 77.7 to 119.3 dB on commit 1440f65 against 83.0 to 103.9 dB on
  commit d3d1e59, and the lowest moved from ff_hot_low_wcs to ff_cold_high_wcs. Both runs stay
  far above the 30 dB row.
- The LNA's calibration gain is 0.7 to 0.9 dB lower on commit 1440f65 with wcs passives and 0.1
  to 0.3 dB lower with bcs passives. No row holds it.

## Not covered

- twotone, sense, worst and coefficient were not run at the crossings.
- Only the mixer is simulated from its layout. Every other block is a schematic with estimated wire
  loads, and no mismatch sample was run.
