# Calibration-mode gain at the slow corners

In calibration mode the LNA's gain shunt opens and the -35 dBm blocker at 2.48 GHz (LO + 40 MHz)
drives both mixers. Each mixer's trim turns the blocker's common-mode IM2 into a baseband DC
shift, and calctrl's SAR search nulls that shift with a 7-vote majority a decision. The shift one
code makes grows with the square of the blocker at the mixer inputs, while the sense noise stays
near 39 uV a comparison at every corner. At ss_hot one code moved the baseband by only 8.8 uV, so
the frozen code lay within one code of the model's IIP2 peak on 56 % of draws 1 to 200 there.

## Cause

The unshunted tank, together with the input network, peaks well below the blocker at the slow
corners, because the MIM capacitance is at its high end there:

| Corner | Calibration-mode peak | Gain at the peak | Gain at 2.48 GHz (a_cal) |
|---|---|---|---|
| tt | 2.335 GHz | 8.49 | 6.83 |
| ss_hot | 2.285 GHz | 7.25 | 5.13 |
| ss_cold | 2.28 GHz | 7.74 | 5.26 |
| ff_cold | 2.39 GHz | 9.33 | 8.55 |
| ff_hot_low_bcs | 2.395 GHz | 8.17 | 7.57 |

Gains are the coefficient set's a_cal, the blocker's amplitude at the mixer input for 0 dBm of
available source power, from the LNA deck described under Attempts on today's circuit. The
blocker at ss_hot lies 3 dB down the skirt, and the slow corners' lower input current costs the
rest.

## Change

We use two levers, both active only while cal_en is high:

- **Tank retuning** (cells/lna.sp). The tank capacitor is now 250 fF fixed plus a pair of 234 fF
  capacitors in series through an NMOS switch (80 um), 117 fF across the pair. The switch is on
  in receive mode, so the tank holds about 370 fF as before. It opens in calibration mode, which
  moves the unshunted peak onto 2.48 GHz at the slow corners and to 2.52 to 2.58 GHz at tt and
  the fast ones. Note that the fast corners then sit below their peak, so their calibration
  gain rises little or not at all. A small inverter in the LNA makes the switch's gate from
  cal_en. Two 10 kOhm resistors hold the switch's nodes at vss. The switch's on loss cost
  0.06 dB of receive gain at ss_hot, so the gain shunt went from 140 to 141 ohm per side
  (l = 1.92 um).
- **Input current boost** (cells/bias.sp). A 2 um PMOS mirror from pgate adds 5 uA to the LNA
  replica diode through a PMOS switch that calb turns on, 10 to 12 % more current in the input
  pair. It adds about 0.5 dB at every corner, which the retuning leaves room for at
  ff_hot_low_bcs, whose a_cal ends 1.6 % above today's.

No port changed. In receive mode the boost switch is off with its gate at vdd, and its leakage
raises the LNA current by 0.2 uA per side at ff_hot_low_bcs (6.8727 to 6.8731 mA of quiescent
supply in the operating point), and by nothing at the fifth digit at tt, ss_hot, ss_cold and
ff_cold. The tuning branch carries no DC current.

The input pair keeps its headroom with the boost. Its drain-source voltage falls by 5 mV at most,
and at ss_cold, the tightest corner, the input device keeps 0.51 V at a VGS of 0.56 V and the
cascode 0.56 V. The mixer bias is not touched.

After cal_en rises, vg_lna is within 1 % of its new level (a step of 6 to 8 mV) after 2.4 to
2.9 us, and the input pair's current after 3.1 to 3.8 us, over all five corners. The slow tail
is the 100 pF board capacitor in series with each gate, which recharges through the 5 kOhm gate
resistor. calctrl waits
500 cycles at 20 MHz (25 us, WAIT_CODE and WAIT_AZ) after the mode change before its first comparison.

## Receive mode

LNA gain at 2.465 GHz (a_rx) before and after, from the same deck:

| Corner | Before | After | Difference |
|---|---|---|---|
| tt | 2.7416 | 2.7458 | +0.013 dB |
| ss_hot | 2.5793 | 2.5747 | -0.016 dB |
| ss_cold | 2.5919 | 2.5922 | +0.001 dB |
| ff_cold | 2.7428 | 2.7509 | +0.026 dB |
| ff_hot_low_bcs | 2.527 | 2.529 | +0.007 dB |

The main receive-mode benches without mismatch (`--samples 0`), at tt and twotone at ss_hot,
before (unchanged tree) and after, configuration `signoff/sapiq.toml`, extracted mixer, run
folders build/study/cal-gain/base_BENCH_CORNER and tune_boost_BENCH_CORNER:

| Figure | Before | After |
|---|---|---|
| rx: supply current | 7.4781 mA | 7.4774 mA |
| rx: conversion gain | 20.947 dB | 20.962 dB |
| rx: image rejection | 88.6 dB | 87.8 dB |
| sparam: S11, worst | -17.489 dB | -17.473 dB |
| sparam: LNA gain | 15.827 dB | 15.839 dB |
| noise: NF | 2.062 dB | 2.061 dB |
| twotone: IIP3 at ss_hot | -11.52 dBm | -11.31 dBm |
| twotone: compression at ss_hot | 0.084 dB | 0.081 dB |

sparam's calibration gain at tt rose from 24.5 to 25.4 dB. The supply current in the operating
point is the same to the fifth digit at tt, and the rx bench's mean over its record differs by
0.7 uA (0.01 %), which we take to be the record's own resolution.

IIP3 is the one receive-mode figure that moved beyond the runs' resolution: 0.2 dB better at
ss_hot in the twotone bench, and 0.5 dB better in the coefficient set's own two-tone run (model
IIP3 -10.44 against -10.94 dBm, `model_corner` at ss_hot). The receive gain is the same within
0.03 dB, so the change is in the distortion itself. We have not traced it. The
tuning pair adds common-mode capacitance at the LNA outputs in receive mode, which may lower
the second-harmonic common-mode swing that reaches the transconductors.

## Results

Model with the schematic LNA and bias and the extracted mixer, study configuration
`signoff/study/model-corner.toml`, bench `model_corner`, working tree after commit dfd5ffa with
the change above (run folders under build/study/cal-gain/). The baseline row is the same bench on
the unchanged tree (build/study/model-corner/ss_hot_base in the main tree).

| Corner | Supply | a_cal | shift_load | Swing (pp) | Near peak | Least calibrated IIP2 | Cycles, most | Run folder |
|---|---|---|---|---|---|---|---|---|
| ss_hot, today | 1.08 V | 5.13 | -5.25 mV | 43 mV | 56.0 % | 39.4 dBm | 35547 | ss_hot_base (main tree) |
| ss_hot | 1.08 V | 8.01 | -12.32 mV | 69 mV | 88.0 % | 42.2 dBm | 33342 | tune_boost_ss_hot |
| ss_cold | 1.08 V | 8.37 | -21.45 mV | 89 mV | 94.0 % | 46.1 dBm | 32460 | tune_boost_ss_cold |
| ff_hot_low_bcs | 1.08 V | 7.69 | -9.74 mV | 79 mV | 93.0 % | 40.7 dBm | 33342 | tune_boost_ff_hot_low_bcs |
| tt | 1.2 V | 8.66 | -19.32 mV | 92 mV | 97.0 % | 43.3 dBm | 32460 | tune_boost_tt |
| ff_cold | 1.32 V | 8.63 | -20.80 mV | 109 mV | 99.0 % | 43.6 dBm | 31578 | tune_boost_ff_cold |

Against the CI run of commit 6e33823 (a_cal 5.26, 6.83 and 8.55, shift_load -8.83, -12.3 and
-20.5 mV, near peak 68.5, 90.5 and 98.5 % at ss_cold, tt and ff_cold), shift_load grew 2.35 times
at ss_hot and 2.43 times at ss_cold, 1.57 times at tt and 1.01 times at ff_cold. One code now
moves the baseband by about 21 uV at ss_hot, as much as at tt before. The sense noise of one
sample rose from 27.7 to 29.0 uV at ss_hot. Of its parts, the LNA's noise at the mixer input rose
from 10.2 to 14.0 nV/rtHz, while the mixer's (99 nV/rtHz) and the preamp's stayed.

The swing stays within 0.10 V at every 1.08 V corner, with 11 mV to spare at ss_cold.
ff_hot_low_bcs had no run on today's circuit, and its a_cal rose by 1.6 % (7.57 to 7.69, LNA
deck), so its swing was about 77 mV before. tt and ff_cold run at a higher supply, whose
allowance grows with it.

## Attempts

Every variant was first measured with `signoff/study/cal-gain-lna.toml`, bench `cal_gain_lna`
(LNA gain in both modes, operating point and vg_lna settling, schematic, working tree after
commit dfd5ffa with the variant in place, run folders build/study/cal-gain/lna_VARIANT_CORNER).
a_cal is shown at ss_hot, ss_cold and ff_hot_low_bcs, against 5.13, 5.26 and 7.57 today.

| Variant (folder name) | Change | ss_hot | ss_cold | ff_hot_low_bcs | Receive gain (a_rx) | Outcome |
|---|---|---|---|---|---|---|
| boost2 | 17 um boost mirror, twice the LNA current, no retuning | 6.71 | 7.06 | 9.52 | unchanged | shift only 1.71 times at ss_hot, and scaled, the swing at ff_hot_low_bcs would reach about 97 mV |
| ct14.1 | tank capacitor 300 fF in both modes | 7.38 | 7.70 | 7.97 | -0.14 dB at ff_hot_low_bcs | shows the tuning lever, but moves receive mode |
| ct12.9 | tank capacitor 250 fF in both modes | 7.54 | 7.82 | 6.81 | -0.41 dB at ff_hot_low_bcs, -0.22 dB at tt | as above |
| sw1 | 253 fF pair, 40 um switch | | | | -0.13 dB at tt | tt only, a_cal 8.02, switch loss too high |
| sw2 | 234 fF pair, 40 um switch | | | | -0.08 dB at tt | tt only, a_cal 8.02 |
| sw3 | 234 fF pair, 80 um switch | 7.59 | 7.90 | 7.30 | -0.06 dB at ss_hot | kept, loss to be made up |
| sw5 | 234 fF pair, 120 um switch | 7.59 | | 7.51 | -0.04 dB at ss_hot | off capacitance pulls the fast corners' peak down |
| sw4 | sw3, shunt l = 1.93 um | 7.59 | | 7.30 | +0.04 dB at tt | overcompensated |
| tune | sw3, shunt l = 1.92 um | 7.59 | 7.90 | 7.30 | within 0.02 dB | shift 2.19 times at ss_hot, just short |
| tb2 (final) | tune, 2 um boost | 8.01 | 8.37 | 7.69 | within 0.03 dB | chosen |
| tb3 | tune, 3 um boost | 8.19 | 8.57 | 7.85 | within 0.03 dB | ff_hot_low_bcs 0.3 dB over today |
| tb4 | tune, 4 um boost | 8.36 | 8.77 | 8.01 | within 0.03 dB | ff_hot_low_bcs 0.5 dB over today |

The current boost alone is the weaker lever. Twice the current raised a_cal at ss_hot by only 31 %,
and it raises every corner alike, so the fast corner at 1.08 V, which is already near the swing
allowance, gains as much as the slow ones. Retuning gains most where the tank is detuned furthest,
and at the fast corners the blocker falls under the moved peak, so their gain stays put. Only the
final variant ran the `model_corner` bench, at the five corners above.

## What is left

- At ss_hot the frozen code lies within one code of the model's peak on 88 % of draws, still
  under the 95 % of the stretch row. The 3 um and 4 um boosts would add about 0.2 and 0.4 dB
  there, at the cost of the same at ff_hot_low_bcs. A boost that falls off at the fast process
  would avoid that, and was not tried.
- ff_hot_low_bcs had no `model_corner` run on today's circuit, and the other crossings
  (ff_hot_low_wcs, ss_cold_low_bcs, ss_hot_low_bcs) were not run.
- The receive-mode benches ran without mismatch, at tt, and twotone at ss_hot alone. The rows'
  own runs (rx with 10 samples, every corner) are for CI.
- The receive-mode IIP3 moved by 0.2 dB (twotone, ss_hot), in the good direction, and its cause
  is not traced.

## In CI

The CI run of commit 07b7374 (`.ci/run` on a clean clone, calibration bench, model with the
schematic LNA and bias and the extracted mixer) has this change together with calctrl's rounding
step (doc/notes/last-code.md):

| Corner | a_cal | shift_load | Swing (pp) | Near peak | Least calibrated IIP2 | Cycles, most |
|---|---|---|---|---|---|---|
| tt | 8.66 | -19.32 mV | 92 mV | 100 % | +46.3 dBm | 35,392 |
| ss_hot | 8.01 | -12.32 mV | 69 mV | 95.0 % | +44.2 dBm | 36,274 |
| ss_cold | 8.37 | -21.45 mV | 89 mV | 100 % | +48.1 dBm | 35,392 |
| ff_cold | 8.63 | -20.80 mV | 109 mV | 99.5 % | +43.3 dBm | 34,951 |

In that run the stretch row code_near_peak was met at every corner, at ss_hot with no margin. With
the blocker edges' error in the model it is not met at ss_hot, 82.0 % (CI run of commit 4e20afe,
doc/notes/sense-onset.md). On transistors the worst draw's lift at tt is 19.0 dB.
