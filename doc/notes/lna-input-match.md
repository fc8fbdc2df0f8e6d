# LNA input match

The LNA's input pair is 200 um with a 300 um cascode, a 14 fF Cext across gate and source and
5 kOhm gate bias resistors (cells/lna.sp). S11 over the band is -17.5 dB at tt and -14.6 dB at the
worst corner, ss_hot (sparam bench, CI run of commit d271f31).

## What was seen

A first cut with a 100 um cascode and a 63 fF Cext, sized from gm Ls / C = 50 ohm with 0.37 pF in
total, reached only -7 dB of S11 at the upper band edge, and its minimum sat near 2.36 GHz (sparam
bench, schematic, before commit 12bb93a).

## Cause

Two things were missing from the first-order sizing:

- The 100 fF pad capacitance sits across the gate. With it in the network a perfect match needs
  about 84 ohm of series real part at the gate and 0.28 pF, so gm must be near 23 mS rather than
  18 mS.
- The overlap capacitances of sg13_lv_nmos are about 0.45 fF/um each, so Cgd is a large share of
  the gate capacitance. It adds to the resonance but not to gm Ls / Cgs, and the real part falls
  roughly as (Cgs / Ctotal)^2.

More width does not help, because gm per unit current grows slower than the overlap capacitance,
and longer channels (0.18 and 0.25 um) were worse at every width tried.

## Fix

- Cext is 14 fF, only a trim of the resonance.
- The cascode is 300 um wide, so that the Miller share of Cgd shrinks.
- The gate bias resistors are 5 kOhm instead of 19 kOhm. Their loading at the gate raises the real
  part seen through Lg, and they cost about 0.4 dB of noise figure.
