# LO coupling onto the transconductor gates of the drawn mixer

On the drawn mixer the worst bench's trim search lowered the IIP2 of Q instead of raising it. At
tt, draw 21, both mixers drawn (body nodes removed as in pex-body-nodes.md, run outside CI on the
layout of commit 6fde1c4), the search ended at I = -18 and Q = -14, against -9 and 0 on the
schematic, and the two-tone records gave:

| Channel | Before the search | After it |
|---|---|---|
| I | +21.8 dBm | +35.4 dBm |
| Q | +38.6 dBm | +27.2 dBm |

The blocker shifts at code zero were +374 uV in I and +292 uV in Q, against +259 and +16 uV on the
schematic. Q was nearly balanced, yet the search read a large shift and trimmed it away from its
balance.

## Cause

The layout coupled each LO line to one transconductor gate: g1 to lgp 2.64 fF, g2 to lgn
2.71 fF, and each rf port to its own side's lo port 1.08 fF, with under 0.01 fF to the other
phase. That puts a differential LO on the RF gates, and its self-mixing gives a DC level at the
outputs which the blocker moves. This shift is not the second-order product of the load
imbalance, so the trim cannot null it without unbalancing the loads.

With those 8.0 fF of RF-to-LO capacitors taken out of the same extracted netlist, the shifts at
code zero fell to +227 uV in I and +21 uV in Q, close to the schematic's.

## Fix

The layout was redrawn for symmetry (layout/mixer.py):

- The lower half of the core is drawn once and again turned by 180 degrees with cs1, g1 and the
  outputs swapped and the LO held, so the cell is its own image under that exchange. Left and
  right are mirror images except where lgp and the outputs cross the centre line, and there the
  output and LO tracks swap halfway along each switch row.
- Each switch is four units of 8 um with two fingers, in the order ABBABAAB, and the
  transconductor units are ordered ABBABAAB too.
- The RF capacitors are centred on the core, grounded Metal5 and TopMetal1 run along the inner
  edge of every plate and between the RF and LO plates, and the output and LO verticals run
  between grounded Metal4 guards over a grounded Metal3 plate.

On the layout of commit d271f31, `python3 layout/symmetry.py build/pex/mixer.spice` gave
0.017 fF for the largest RF-to-LO capacitance (g1 to lgp), against 2.71 fF before, and 0.054 fF
for the largest mirror difference at the core nets (lgp to tapp, from the trim tap bar 4.5 um
above the LO plate). The sums of the mirror differences fell from 8.2, 13.0 and 16.7 fF to 0.23,
0.35 and 0.41 fF. The shields add about 13 fF to each LO gate and 9 fF to each output.
tests/test_layout_symmetry.py holds every RF-to-LO capacitance and every mirror difference at the
core nets under 0.1 fF.

The layout of commit ec27de4 (doc/notes/mixer-layout.md) gives 0.019 fF for the largest RF-to-LO
capacitance (g1 to lgp) and 0.042 fF for the largest mirror difference at the core nets (g1 to
out_n against g1 to out_p). The sum for rf is 0.17 fF. Those for out and both are 12.6 and
12.5 fF, of which 0.20 and 0.11 fF are at the core nets, because the shared trim row keeps each
pair of units on its own side under the mirror. The trim taps now couple to either LO gate by 0.016 fF or less, behind a grounded track.

In the CI run of commit d271f31 (redrawn layout, draw 21) the shifts at code zero at tt were
+205 uV in I and +7 uV in Q, the search ended at I = -10 and Q = 0, and the worse channel went
from +27.8 to +44.3 dBm. It calibrated to +43.6 dBm or more at every corner.
