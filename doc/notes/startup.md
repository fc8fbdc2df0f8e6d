# Start-up of the transient decks

Every transient deck of the whole front-end starts from an operating point with the LO stopped,
and the first LO edges move the mixers' gates away from it. The transconductor and switch gates
then settle through their 10 kOhm bias resistors together with the bias cell's vg_mix and vsw
nodes, with time constants of about 22 and 35 ns at tt. Left alone, this held the two-tone floor
next to DC at -119 dB for a record from 100 ns and set the 200 ns of settling that the two-tone
records used to take.

## Cause

Two kicks, both present from the first LO period (study runs outside CI at tt on the layout of
commit f9340bc, one ngspice thread each):

- The switch pairs' common-source nodes sit at 0.16 V in the operating point (both switches half
  on at vsw) and at 0.31 V on average once the LO switches (one switch fully on at the top of its
  swing). The 0.15 V step reaches each transconductor gate through its gate-drain capacitance and
  each switch gate through its gate-source capacitance. Averaged over LO periods 2 to 5, g1 sat
  5.6 mV above its DC level.
- The LO coupling capacitors hold the charge of an LO stopped at a rail, so each switch gate
  starts up to half the 0.65 V swing away from its mean (0.26 V at the Q switch gates).

Starting the LO at its mean level alone (each phase's operating point half-way up its swing)
removed the second kick but not the first, and the baseband common mode settled exactly as
before. Holding the common-source nodes at their switching average with .ic disturbed the outputs'
operating point instead and made the settling slower. Those study decks are not kept.

## Fix

`benches/start.sp`, included by rx, rxdrawn, twotone and the worst bench's two-tone records,
starts every gate at the level that the kick takes to its DC level:

- `op` gives each gate's DC level. A gate carries no DC current, so that is its operating point.
- Four 2 ns transients each measure every gate's mean over LO periods 2 to 5 and move its .ic by
  the mean's distance from the DC level. In the study runs the last of them left g1 0.17 mV and
  the LO gates up to 0.45 mV from their DC levels.
- vg_mix and vsw are held at their DC levels meanwhile, so that the held gates draw no current
  from them.

The four runs and the circuit resets between them cost a few seconds a deck. The worst bench's
decision runs do not include it, because the blocker-off and blocker-on runs of a decision share
the same start and their difference removes it.

## What is left

![start-up](startup.png)

The figure is from `make startup` (the startup bench of `signoff/study/startup.toml`, outside CI)
on the circuit and start of commit 1440f65 at tt, extracted mixer, two tones at -40 dBm, 0 to 400 ns at a 2 ps step, once
with the start above and once with every gate at its operating point. The left panel is the mean of
each 25 ns window less that of the last one. Started plainly, g1 settles from 2.5 mV and vsw from
0.9 mV; started at the average, vsw stays within 4 uV and g1 sits at the level of the tones' own
products at the gate from the first window. The right panel is the floor next to DC of the 200 ns
record that starts at each time.

| Record start | Floor next to DC, plain start | Floor next to DC, start.sp |
|---|---|---|
| 50 ns | -99.8 dB | -138.2 dB |
| 100 ns | -118.7 dB | -144.8 dB |
| 150 ns | -136.8 dB | -143.7 dB |
| 200 ns | -146.4 dB | -146.6 dB |

From 75 ns on, the floor with start.sp moves between -138 and -149 dB from one record start to
the next, which is the step error of the 2 ps run rather than settling. We therefore start the
two-tone records at 100 ns and the rx records and the compression record, which read only the
tones, at 50 ns. On the layout of commit f9340bc at tt, the rx bench then gave 20.82 dB of gain
and 93.1 dB of image rejection, against 20.8 and 91.8 dB with 100 ns of settling on the plain start
(CI run of commit d271f31, same layout).

Calibration mode keeps one slow start-up mode that start.sp does not touch: the 43 pF calibration
capacitors hold the outputs' operating point and settle with the loads in about 12 ns, and a
draw's imbalance turns that common-mode settling into a differential drift. On draw 21 the Q
channel's blocker-off level fell by 0.36 mV from the 25 ns window to the 125 ns window (study
run, layout of commit f9340bc). The decisions remove it by their blocker-off run.
