# Blocker start and stop in the sense path

In calibration mode calctrl stops the blocker on the clock edge that samples cmp, and az rises
with it. az stays high for 240 cycles, falls, and the blocker starts one cycle later, 200 cycles
before the next sample. The blocker reaches each mixer output as its 40 MHz beat, switched on or
off within a clock edge. An edge at beat phase φ leaves a DC area of A cos φ / (2π 40 MHz) at the
mixer (A the beat's differential amplitude there, with the other sign for a stop), about 1.3 nV s at
tt. The sense low-pass passes that area on as a kick of up to 0.8 mV at the preamp input, which
decays with the low-pass's time constant (1.6 us at tt). Both edges of a comparison meet the beat at
the same phase, since 241 and 200 cycles are whole numbers of beat periods, and that phase repeats
in every comparison when the blocker, the LO and clk share a reference. No vote removes the error
that it leaves.

## What failed

The sense path decided shifts of 1.25 codes wrongly at tt and ff_cold when the beat started at
phase 0 or 180 degrees. The bench is `benches/onset.sp` (bias, calcap, senselpf, iqmux, preamp and
latch with their instance lines from sapiq, each mixer output a 266 ohm Thevenin source with its
3 pF load), run by `model/onset.py` at the corner's calibration-mode swing and code step. On the
cells of commit 3aa6441 (study `signoff/study/onset.toml`, bench `onset`, run folders
build/study/onset-old/CORNER in a work tree of that commit with the bench added):

| Corner | Beat peak at bb | One code | +1.25 codes at 0 degrees | -1.25 codes at 180 degrees | Wrong of 4 |
|---|---|---|---|---|---|
| tt | 92.2 mV | 32.2 uV | 0, wrong | 1, wrong | 2 |
| ss_hot | 69.0 mV | 20.6 uV | 1, right | 0, right | 0 |
| ss_cold | 88.5 mV | 26.8 uV | 1, right | 0, right | 0 |
| ff_cold | 109.0 mV | 37.5 uV | 0, wrong | 1, wrong | 2 |

The decisions of the other sign at each phase were right, as the error lay against the kick. At
the slow corners, at 1.08 V, no decision went wrong.

## Cause

The latch's kickback, acting on the preamp while the kick held it in overload. At each falling
clock edge the latch's reset lifted both preamp outputs by about 0.45 V, and each rising edge pulled
them down by about 0.3 V, because stage 5's outputs had only the 0.44 pF across them and some 40 fF
to ground. In overload the high output sits near vdd, so the lift took it to 1.53 V at 1.2 V
supply, where the off az switches of stage 5 conduct. Charge then flowed onto the stage-5 gates on
every clock edge. In a run at tt, phase 0, no shift (gear, 0.25 ns), the differential voltage
across the stage-5 coupling capacitors fell by 132 mV during the overload and was still 105 mV
down at the sample, an error against the kick of some 20 uV at the input. In a run with clk held
low it followed stage 4's output and came back to 0.8 mV.

## Fix

Stage 5's output capacitance now goes to vss, 0.87 pF a side, in place of the 0.44 pF across the
outputs (cells/preamp.sp). The differential pole stays at 2 MHz, so gain, noise and the az loops are
as before, and the common-mode part of the kickback, most of it, falls by about twenty times. In the
run above the voltage across the stage-5 coupling capacitors came back to 1.1 mV, as with clk held
low. With the NMOS az switches of stages 3 to 5 made 0.5 um long, the preamp output at the sample
moved by 0.001 mV of 37.56 mV (ss_hot, start at phase 0), so no leakage of the off switches is
left either. The stability bench's least margins are 97.6, 96.5, 82.2 and 97.1 degrees at tt, ss_hot,
ss_cold and ff_cold, and the sense and sensepath benches made no wrong decision (`signoff sim
signoff/sapiq.toml stability sensepath sense`, run folder build/study/sense-rows, schematic).

## What is left

The path is linear now, and what each edge leaves at the sample is its kick's tail. The start's
part is the low-pass's tail 10 us on, seen through the preamp's two 300 kHz poles. The stop's part
is the kick's tail when az falls 12 us after the stop, with the preamp's input capacitors on the
low-pass, which the comparison then takes as its reference. Both have the same sign at a given
phase, so they add. The figures below are from the same study on the fixed cells (run folders
build/study/onset-new/CORNER), input-referred, at phase 0. Phase 180 gives the same with the other
sign.

| Corner | Beat peak at bb | One code | Start | Stop | Sum | Sum in codes | Wrong of 4 |
|---|---|---|---|---|---|---|---|
| tt | 92.2 mV | 32.2 uV | 2.50 uV | 2.04 uV | 4.54 uV | 0.141 | 0 |
| ss_hot | 69.0 mV | 20.6 uV | 5.32 uV | 4.08 uV | 9.40 uV | 0.457 | 0 |
| ss_cold | 88.5 mV | 26.8 uV | 6.39 uV | 4.53 uV | 10.92 uV | 0.407 | 0 |
| ff_cold | 109.0 mV | 37.5 uV | 0.27 uV | 0.64 uV | 0.92 uV | 0.024 | 0 |

The error is largest at the slow corners, where the low-pass is slowest and the code smallest.
It is shorter than the rounding step's half code at every corner, so every decision on a shift of
half a code or more is right at every beat phase. The error follows cos φ: at tt on the finest grid
below, the start alone left -0.3 uV at phase 90 degrees against 2.2 uV at phase 0.

The calibration takes it as it is. The calibration bench measures it at each corner
(`model/onset.py`, figures onset_*). Each draw is then calibrated on the model twice, with the
lowest and with the highest error in both channels, and each channel keeps the run that
calibrated it lower (the phase that is worst for it). The trim search on transistors adds to each
comparison of a channel the error that the model found worse for that channel of that draw. Its
shift is still the mean of two blocker starts half a period apart, which measures the IM2 shift at
the mixer alone, so the edges' error enters only through the measured figure.

## In CI

The CI run of commit 4e20afe (calibration bench, every corner, nominal devices, schematic sense
path) printed the same errors as the study above, but 9.42 uV (0.458 code) at ss_hot, and decided
all four comparisons right at every corner. With the error in the model and the trim search, the
stretch row code_near_peak is not met at ss_hot; its figures stand in the README and in
`signoff/pending`.

## Numerics

A time grid that the clock's breakpoints lock to the beat leaves a DC error in the low-pass, which
the 40 MHz beat at bb turns into microvolts. Start at tt, no shift, preamp output at the sample
(`signoff/study/onset.toml`, bench `onset_deck`, beat 92.2 mV):

| Grid | Phase 0 | Phase 90 |
|---|---|---|
| trap, 0.25 ns maximum step (the bench's) | 40.8 mV | 50.5 mV |
| gear, 0.1 ns maximum step | 37.9 mV | 27.2 mV |
| gear, a fixed 0.25 ns grid with a smooth clock | 37.3 mV | -4.1 mV |
| gear, a fixed 0.125 ns grid with a smooth clock | 35.8 mV | -4.8 mV |

With 16,326 V/V of gain the bench's grid lies 0.31 uV above the finest at phase 0, 0.01 code, and
the bench runs only phases 0 and 180. At phase 90 it is 3.4 uV off. The fixed grids need no
breakpoints, but their runs stopped with a time step too small at clock edges in some cases, so
they are not used. A gear grid of 1 ns had put about 0.35 mV into the low-pass.

A stop run has no beat. A 1 ns pulse of the stop's DC area at the mixer source stands in for it,
with az high. On the full sequence at ss_hot (the beat faded in over 1 us, stopped at 2 us, az
falling at 14 us and the beat started again), the preamp output at the sample was 66.23 mV,
against 37.56 mV from the start and 28.73 mV from the stop pulse, 66.29 mV together. Runs without
the beat take gear with a 20 ns maximum step, because trap on those steps stopped once at ss_cold.

## Not run

- The Q channel selected. The bench selects I, and Q goes through the same cells.
- Mismatch samples. Every run has nominal devices.
- The crossings of the ranges.
- The full sequence with the beat elsewhere than at ss_hot, phase 0.
