# Source temperature in the noise bench

The noise figure is defined with the source at 290 K whatever the corner temperature. The obvious way is `temp=16.85` on the two 50 ohm source resistors, but in ngspice 45 a resistor given `temp=` makes noise as if it were at temp plus tnom. A lone 50 ohm resistor with `temp=16.85` gave 317 K, at .temp -40, 27 and 105 alike, and moved to 313 K with `temp=-10.15` and tnom = 50 C (separate ngspice 45 runs).

`dtemp={16.85-temper}` is no way out either. A resistor with `temper` in an expression drops out of the noise summary and makes no noise at all.

The noise bench therefore sets `noisy=0` on the source halves and adds their 290 K noise from the noise gain that .noise reports, 4 k 290 K 50 ohm times the squared gain from each source voltage to the output. On the LNA of commit 12bb93a the result agreed with noisy source resistors at `temp=-10.15` (290 K with the default tnom) to every printed digit, at all four corners.

The poly resistors do make noise in .noise. The r3_cmc body and end terms of every rppd show up in the summary, and at tt (noise bench, schematic, with the LNA of commit 12bb93a) the gain shunt and the gate bias resistors are the largest contributors after the source, each resistor giving about 1.0 nV/rtHz at the output against 4.0 nV/rtHz from both source halves.
