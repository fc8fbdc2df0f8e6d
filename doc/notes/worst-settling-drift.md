# Trim search misled by settling drift

Each decision of the worst bench's trim search (model/worst.py) takes three calibration-mode runs
of the whole front-end from zero time to 100 ns at a 10 ps maximum step: one with the blocker off
and two with the blocker on, whose blockers start half a period apart (phases 0 and 180). The
shift is the mean of the two blocker-on levels less the blocker-off level, each averaged from 75 to
100 ns. The three runs share their start, so the settling after the LO starts drops out of the
shift, and the pair of blocker-on runs cancels the blocker's onset.

## Settling after the LO starts

A search that read the blocker-off and blocker-on levels from one transient (80 to 105 ns, and
185 to 210 ns with the blocker switched on at 105 ns) ended at I = -15 and Q = +11 on the
largest-imbalance draw, and calibration lowered IIP2 from +37.2 to +32.8 dBm. This was the first
circuit (355 ohm loads with MIM trim steps), schematic, before commit 5aface0.

Separate runs of the I mixer alone on the same draw, with no blocker at all, read a shift of
40 uV at code zero and 14 uV at code -15 in calibration mode, and 10 uV in receive mode. That is
the settling of the mixer gates after the LO starts (doc/notes/startup.md), and it differs with
the code. Against an LSB of about 28 uV it moved the sign decision of Q and four LSBs of I.

Read from a blocker-off run and a blocker-on run over the same window, the settling cancels, and
the same mixer-alone draw nulled near code -9.8 both in calibration mode at the calibration level
and in receive mode at 10 dB less. The decision runs therefore need no start at the switching
average (benches/start.sp).

## Blocker onset

The blocker's 40 MHz tone starts at zero time, and its tail decays through the calibration-mode
pole of about 16 ns. With one blocker-on run read from 100 to 125 ns, the I mixer alone on the same
draw at ss_hot nulled near code -12 at the calibration level and near -20 and -29 at 10 and 15 dB
less, while the 20 MHz beat nulled near -6.4. The shift at code zero fell with the blocker level
more slowly than the square law, which points at a term linear in the blocker. Read from 225 to
250 ns, the nulls came to -7.9 and -8.2 at ss_hot, and to -8.6 and -9.2 at tt against a beat null
near -7.8 (separate runs, first circuit, schematic, on the working tree that became commit 38cc021).

The tail and a DC term of about 20 uV are both odd in the blocker
(doc/notes/dc-and-beat-null.md), so the mean of the two blocker-on runs cancels them, while the
IM2 shift, which is even, stays. This is what lets the window sit at 75 to 100 ns.
doc/cpu-time.md gives the settling of the paired shift behind that choice.

## What is left

- The 100 ns decision runs, 18 a corner, are held by the blocker's onset and take most of CI's
  CPU time (doc/cpu-time.md, `signoff/pending` cpu_budget).
- benches/coefficient.sp still reads one blocker-on run from 200 to 225 ns.
