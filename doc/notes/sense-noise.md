# Sense noise, sense chain coefficients and blocker swing in calibration mode

In calibration mode the mixer outputs carry the noise of the LNA, converted from both sidebands,
and the mixers' own baseband noise. The sense low-pass limits both, and the preamp adds its own
open-loop noise and the kT/C that az leaves on its capacitors. ngspice has no periodic noise
analysis and its devices are silent in transient, so the sense noise is an estimate from .noise
runs of the blocks, combined as

    sigma_sample = sqrt((2 g^2 S_lna + S_mixer) * ENBW + sigma_path^2)

with g the mixer's conversion gain from its RF input to baseband (the model passes the one its
coefficient runs measure, gain_low_vv), S_mixer the mixer's output noise with every switch half on
(mixer_noise_rest_v_rthz), and sigma_path^2 the sum of preamp_integrated_v^2 and
preamp_sampled_v^2. A comparison differences two levels, so its noise is
sqrt(2) sigma_sample.

`model/sensechain.py` writes four decks into the run folder and runs them, at most two at once.
The model bench runs all four at each corner and the worst bench the three .noise decks, each for
its own model:

| Deck | Circuit | Gives |
|---|---|---|
| benches/calnoise.sp | front-end with package, cal_en high, LO ports at rest, .noise at 2.44 GHz | lna_noise_v_rthz (lna_p - lna_n), source at 290 K as in the noise bench |
| benches/mixernoise.sp | I mixer with bias, calcap on, 3 pF loads and the LPF, switch gates held | mixer_noise_v_rthz at 100 kHz, output impedance, poly resistor check |
| benches/sensechain.sp | LPF, mux, preamp and latch as in the sensepath bench, 270 ohm source a side | ENBW, LPF time constant, preamp noise, sampled noise, preamp gain, cm_residual |
| benches/calswing.sp | whole front-end, calibration mode, blocker on from zero time, code zero, started at the switching average | blocker swing at the mixer outputs, 75 to 100 ns |

## Assumptions of the estimate

- The conversion gain is not measured here. The bench takes 3 V/V, and `sample_sigma_v(figures,
  conversion_gain)` takes a measured one.
- The LNA is loaded by both mixers with their switches half on, as in the noise bench.
- With a static LO the switches cannot switch. The LO reaches the switch gates through 0.95 pF, so
  a DC level at the LO ports never moves them off vsw. The mixer deck therefore holds lgp 0.31 V
  above vsw and lgn 0.31 V below it (the top and bottom of the LO swing at the gate), with a source
  across each gate's own bias resistor. Every transconductor then drives one output through one
  conducting switch.
- The sense path runs with vcm = 0.7 V and I selected. At vcm = 0.815 V (the tt calibration-mode
  level) and with a 370 ohm source, each noise, bandwidth and gain figure of the deck moved by
  2.1 % or less.
- With az low the preamp has no operating point of its own. At tt the transient fallback left g1
  at 0.28 V against 0.71 V stored. Through 100 GOhm to their stored levels the stage 1 gates sat
  0.13 V low, because about 1.3 pA of gate leakage flows through it, and with mismatch the preamp
  output saturated. For the az-low .ac and .noise the deck ties each gate to its
  az-high operating point through 1 GH and 1 ohm, which is a short for DC and an open circuit above
  1 Hz, and the operating point then converges at tt, ss_cold and ss_hot.
- The LPF resistors make noise in the sense path deck, so their share is counted in sigma_path.
  The source resistors are silent, because the mixer deck counts the mixer's output noise.
- A comparison takes its two levels 10.5 us apart (az falling to the latch). Noise enters one level
  weighted by 1 - cos(2 pi f 10.5 us), and by 1 above 1 MHz, which removes what the two levels share.
  The sampled part is the noise across the input capacitors and the first two coupling capacitors
  with az high, the latter divided by the gain of the stages ahead of them.
- The formula counts the sense path in both levels of a comparison, although the az sample is taken
  once and the open-loop part matters at the latch. comparison_sigma_v overstates that part by up
  to sqrt(2).

The poly resistors make noise in .noise. A lone rppd gave 1.0000 of 4 k T R at 100 kHz at every
corner run, and a lone rhigh 1.012 to 1.028, the excess being its 1/f noise (poly_noise_rppd_ratio,
poly_noise_rhigh_ratio).

## Results

From `signoff sim` of a configuration outside CI that ran `python3 model/sensechain.py` alone as a
command bench, on the working tree of commit d831a60 with these files added, extracted mixer,
other blocks schematic, nominal devices. ff_cold was not run there; the model bench prints every
figure at every corner.

| Figure | tt | ss_cold | ss_hot |
|---|---|---|---|
| lna_noise_v_rthz | 12.7 nV | 9.75 nV | 10.2 nV |
| lna_gain_db (source emf to lna_p - lna_n) | 18.45 | 16.36 | 16.04 |
| nf_cal_db | 1.60 | 1.38 | 2.05 |
| mixer_noise_v_rthz (100 kHz, switches held) | 88.2 nV | 92.5 nV | 99.3 nV |
| mixer_noise_10k_v_rthz | 203 nV | 210 nV | 232 nV |
| mixer_noise_rest_v_rthz (100 kHz, switches half on) | 47.7 nV | 50.2 nV | 54.1 nV |
| mixer_output_ohm (differential) | 547 | 592 | 591 |
| enbw_hz (az low) | 157.6 k | 132.0 k | 128.9 k |
| enbw_az_hz (az high) | 126.2 k | 106.6 k | 103.9 k |
| lpf_tau_s | 1.586 us | 1.894 us | 1.940 us |
| preamp_noise_v_rthz (100 kHz, at the preamp input) | 16.8 nV | 14.9 nV | 20.3 nV |
| preamp_noise_10k_v_rthz | 29.6 nV | 25.9 nV | 36.9 nV |
| preamp_integrated_v | 9.43 uV | 7.94 uV | 10.99 uV |
| preamp_sampled_v | 12.51 uV | 10.40 uV | 13.72 uV |
| preamp_gain | 16,875 | 57,550 | 7,578 |
| cm_residual | -2.2e-10 | 2.5e-10 | -2.8e-10 |
| sample_sigma_v (g = 3) | 43.9 uV | 39.1 uV | 42.7 uV |
| comparison_sigma_v | 62.2 uV | 55.2 uV | 60.3 uV |

Of sample_sigma_v at tt, the LNA gives 21.5 uV, the mixer 35.0 uV and the sense path 15.7 uV.
The sampled and latch-instant parts agree with the earlier sense path estimate (12.3 and 7.9 uV at
tt, doc/notes/sense-path.md), which had the LPF resistors silent.

### The mixer figure is pessimistic

A side run of the mixer deck at tt with the per-device noise summary at 100 kHz gave, per side
with the switches held: 45.7 nV from the transconductor's gate bias resistor, 42.2 nV from the
transconductor (42.0 nV of it flicker), 3.8 nV from the conducting switch and 2.7 and 2.3 nV from
the two load parts (mostly rppd 1/f). The transconductor's baseband noise passes a static switch
straight to the output, but a switching LO moves it to the LO frequency, so that 99 % of the held
figure would not reach baseband. With half-on switches the four switches give 23.8 nV each, which a
switching LO also removes for most of each period. Keeping only the loads, the switches, the LPF
and the transconductor's channel noise gives about 8.5 nV/rtHz, and a sample sigma of about 27 uV
at tt. Neither static state is the switching mixer. With every switch half on, each
transconductor's noise splits equally between the outputs and leaves them as common mode, so what
remains is the loads and the four switches, whose noise that state overstates, because a
switching LO leaves a pair half on only near its crossings. The estimate therefore takes the
half-on figure (47.7 nV/rtHz at tt).

The first model runs took the held figure. At ss_hot and ss_cold, where the calibration mode
raises the LNA's gain by only about 6 dB (a_cal_v over a_rx_v, against 8 dB at tt and 10 dB at
ff_cold), a code moved the blocker's shift by about 9 uV against 57 uV of noise a comparison, and
the least-calibrated of the 100 draws stopped at +36.5 and +36.6 dBm (model bench, `signoff
sim` outside CI on commit aa7b4c9).

### Common-mode residual

The nominal circuit is symmetric, so cm_residual sits at the numerical floor. Side runs of the
sensechain deck alone at tt with the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch,
cap_typ_mismatch, seeds 1 to 4) gave:

| Seed | cm_residual | cm_input_diff_v | preamp_gain |
|---|---|---|---|
| 1 | 1.25e-5 | -167 nV | 17,532 |
| 2 | 4.83e-5 | -17 nV | 17,742 |
| 3 | -1.42e-5 | -100 nV | 17,116 |
| 4 | -3.76e-5 | 13 nV | 17,931 |

A 26 mV step thus leaves 0.3 to 1.3 uV at the input, in line with the 0.39 to 1.85 uV offsets of
the sensepath bench over six samples. Part of it reaches the preamp input already (cm_input_diff_v,
from the LPF and mux), and the rest is the preamp's.

Note that the preamp's .ac gain at tt is 18,300, 8 % above the transient figure, with the gates at
their az-high levels in both. The noise is referred with the .ac gain of its own operating point.

## Blocker swing

The swing allowance at the mixer outputs is 0.10 V. The read window is one 40 MHz period, 75 to
100 ns, and the period before it gives the I swing within 0.4 %.

| Figure | tt | ss_cold | ss_hot |
|---|---|---|---|
| swing_se_pp_v (largest of the four outputs) | 70.1 mV | 54.7 mV | 43.4 mV |
| swing_se_peak_v (from the output's mean) | 35.8 mV | 28.1 mV | 22.4 mV |
| swing_diff_i_peak_v | 69.9 mV | 54.6 mV | 43.3 mV |
| swing_diff_q_peak_v | 69.9 mV | 54.7 mV | 43.4 mV |
| bb_level_v | 0.815 V | 0.672 V | 0.684 V |

Every figure is inside the allowance. The swing follows the LNA's calibration gain, so it is largest
at tt, while at 1.08 V the outputs sit 0.13 to 0.14 V lower.

## CPU time

CPU seconds of each ngspice run, from its rusage at exit, one thread each, beside other runs on
the eight cores. The last row is `/usr/bin/time` of the whole `signoff sim` call.

| Run | tt | ss_cold | ss_hot |
|---|---|---|---|
| calswing (100 ns at 10 ps, after the four 2 ns runs of the start) | 141.1 | 144.7 | 128.7 |
| calnoise | 0.8 | 0.8 | 0.9 |
| mixernoise | 0.6 | 0.5 | 0.5 |
| sensechain | 4.1 | 4.0 | 4.4 |
| signoff sim, user and system | 148.9 | 152.3 | 137.4 |

The swing run sets the bench's time, and the .noise decks run beside it, so a corner takes about
2.4 minutes of wall time. A repeat of the tt run gave the same figures with 129.9 s for calswing
and 139.7 s for the whole call, which shows how much the shared machine moves these times.
