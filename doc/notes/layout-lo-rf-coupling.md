# LO coupling onto the transconductor gates of the drawn mixer

The mixer core is drawn as its own image under the exchange of the two transconductors and the two
outputs, with the RF and LO nets shielded from each other (layout/mixer.py,
doc/notes/mixer-layout.md). Without that, the LO reached the RF gates and the trim search took its
self-mixing for IM2.

## What was seen

On the first drawn mixer (layout of commit 6fde1c4, body nodes removed as in
doc/notes/pex-body-nodes.md, both mixers drawn, tt, draw 21, outside CI) the worst bench's trim
search lowered the IIP2 of Q instead of raising it. It ended at I = -18 and Q = -14, against -9 and
0 on the schematic, and the two-tone records gave:

| Channel | Before the search | After it |
|---|---|---|
| I | +21.8 dBm | +35.4 dBm |
| Q | +38.6 dBm | +27.2 dBm |

The blocker shifts at code zero were +374 uV in I and +292 uV in Q, against +259 and +16 uV on the
schematic. Q was nearly balanced, yet the search read a large shift and trimmed it away from its
balance.

## Cause

That layout coupled each LO line to one transconductor gate: g1 to lgp 2.64 fF, g2 to lgn
2.71 fF, and each rf port to its own side's lo port 1.08 fF, with under 0.01 fF to the other phase.
That puts a differential LO on the RF gates, and its self-mixing gives a DC level at the outputs
which the blocker moves. This shift is not the second-order product of the load imbalance, so the
trim cannot null it without unbalancing the loads. With those 8.0 fF of RF-to-LO capacitors taken
out of the same extracted netlist, the shifts at code zero fell to +227 uV in I and +21 uV in Q,
close to the schematic's.

## Fix

- The lower half of the core is drawn once and again turned by 180 degrees with cs1, g1 and the
  outputs exchanged and the LO held. Left and right are mirror images except where lgp and the
  outputs cross the centre line, and there the output and LO tracks swap halfway along each
  switch row.
- Each switch is four units of 8 um with two fingers, and the switch and transconductor units
  stand in ABBABAAB order.
- The RF capacitors are centred on the core. Grounded Metal5 and TopMetal1 run along the inner
  edge of every plate and between the RF and LO plates, and the output and LO verticals run
  between grounded Metal4 guards over a grounded Metal3 plate.

tests/test_layout_symmetry.py holds every RF-to-LO capacitance and every mirror difference at the
core nets under 0.1 fF. `python3 layout/symmetry.py build/pex/mixer.spice`, outside CI, gives:

| Figure | Layout of commit 6fde1c4 | Layout of commit d271f31 | Layout of commit ec27de4 |
|---|---|---|---|
| Largest RF-to-LO capacitance | 2.71 fF (g2-lgn) | 0.017 fF (g1-lgp) | 0.019 fF (g1-lgp) |
| Largest mirror difference at the core nets | not recorded | 0.054 fF (lgp-tapp) | 0.042 fF (g1-out_n against g1-out_p) |
| Sums of mirror differences, rf, out and both | 8.2, 13.0 and 16.7 fF | 0.23, 0.35 and 0.41 fF | 0.17, 12.6 and 12.5 fF |

On the layout of commit ec27de4, 0.20 and 0.11 fF of the out and both sums are at the core nets.
The rest is on the trim's own nets, because the shared trim row keeps each pair of units on its own
side under the mirror. The trim taps couple to either LO gate by 0.016 fF or less there, behind a
grounded track. The shields add about 13 fF to each LO gate and 9 fF to each output (layout of
commit d271f31).

In the CI run of commit d271f31 (draw 21) the shifts at code zero at tt were +205 uV in I and +7 uV
in Q, the search ended at I = -10 and Q = 0, and the worse channel went from +27.8 to +44.3 dBm. It
calibrated to +43.6 dBm or more at every corner.

## What is left

The search figures above are from the layout of commit d271f31. No codes or IIP2 figures of the
worst bench are recorded yet on the layout of commit ec27de4.
