# Extracted mixer slower than the schematic

Both configurations simulate the drawn mixer from build/pex/mixer.spice, which `make pex` writes
from Magic's netlist with layout/pex.py. The script removes every resistor-body node and joins
units that are exactly alike, so the whole front-end runs about as fast as with the schematic
mixer.

## What was seen

Magic's netlist of the layout of commit 6fde1c4 made the whole front-end about four times slower
than the schematic. A 40 ns receive-mode run at tt took 26 s with the schematic mixer and 111 s
with Magic's netlist (one ngspice thread each, both mixers drawn, outside CI).

## Cause

Magic gives the body of every rppd and rhigh (74 of them on that layout, most in the trim arrays)
a node of its own, joined only to its coupling capacitors and to ground through 1e15 ohm. Merging
the transistor fingers and resistor units into multiplied devices changed nothing (118 s), while
taking the body nodes and their capacitors out gave 25 s.

## Fix

layout/pex.py removes every body node by the Schur complement of the capacitance matrix, which is
exact for a node that has nothing but capacitors. Coupling through a body stays as series
capacitance between the nets on either side, and the body's own capacitance to the substrate is
left to the kit's resistor model, which already holds it at both ends.

The layout of commit ec27de4 has 88 body nodes, its load units and dummies included. The
capacitance left on each layout:

| Layout | Magic's capacitance | Left after the removal |
|---|---|---|
| commit 6fde1c4 | 416.8 fF | 291.4 fF |
| commit d271f31 | 493.4 fF | 367.5 fF |
| commit ec27de4 | 586.0 fF | 460.7 fF |

`signoff run signoff/mixer.toml` passed DRC, LVS and pex on the layout of commit ec27de4, outside
CI (doc/notes/mixer-layout.md).

The worst bench's trim search at tt (draw 21, both mixers drawn, outside CI on the layout of commit
6fde1c4) gave the same blocker shifts with either netlist to within 1 uV, and the 40 ns run took
29 s with the reduced netlist:

| Decision | I, Magic's netlist | I, body nodes removed | Q, Magic's netlist | Q, body nodes removed |
|---|---|---|---|---|
| Code zero | +374.5 uV | +374.2 uV | +291.0 uV | +291.6 uV |
| Bit 4 | +53.0 uV | +52.6 uV | -36.4 uV | -37.3 uV |
| Bit 3 | -102.1 uV | -101.8 uV | +118.7 uV | +119.2 uV |
| Bit 2 | -27.8 uV | -27.6 uV | +42.7 uV | +41.8 uV |

## Units at a fixed step

The two-tone records run at a fixed 2 ps step, where every instance costs its evaluation at each
step. Magic gives each finger of a transistor unit and each rhigh unit an instance, so the mixer
redrawn in commit 69964f3 (180 instances) made a 30 ns slice of the twotone record at tt take
83 s against 49 s with the schematic. In the CI run of commit 69964f3 the twotone bench passed its
60-minute time-out at every corner, and the worst bench's calibrated records took 1,286 s against
769 s.

layout/pex.py therefore also joins units that are exactly alike (the same nets on the same
diffusion areas and sizes) into one instance with m. That leaves 82 instances on the layout of
commit d271f31 and 84 on that of commit ec27de4, whose load units and dummies join in the same
way. On the layout of commit d271f31 the slice took 53 s, and the output levels of a 12 ns run (two
averages and one sample) agreed with the unjoined netlist to all seven printed digits. The
mismatch draws put a device's deviation on every piece of it, so the draws of the worst bench are
unchanged.

## What is left

The joined netlist is the same circuit, yet the worst bench's decision runs moved a little. At tt
the blocker-off level of I at code zero was 7.4706 mV in the CI run of commit 69964f3 and
7.4770 mV in that of commit d271f31 (0.09 %), the shift at code zero went from +208.7 to
+205.2 uV, and the trial shifts of I moved by up to 10 uV. The 12 ns check ran at a 2 ps step,
while the decision runs take a 10 ps step, so we take the difference for the simulator's own
error at that step, which the two netlists reach by different step sequences. That is about 0.6
of the LSB at tt (about 17 uV a code in I). No run at a finer step has confirmed it. The same
decision at maximum steps of 10 and 20 ps differed by 2.9 uV in I and 13.5 uV in Q (layout of
commit f9340bc, doc/cpu-time.md), which is of the same order.
