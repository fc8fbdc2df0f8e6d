# LNA input match

The first cut used a 200 um input device with a 100 um cascode and a 63 fF Cext, sized from gm Ls / C = 50 ohm with 0.37 pF in total. S11 reached only -7 dB at the upper band edge, and its minimum sat near 2.36 GHz.

Two things were missing from the hand estimate:

- The 100 fF pad capacitance sits across the gate. With it in the network a perfect match needs about 84 ohm of series real part at the gate and 0.28 pF, so gm must be near 23 mS rather than 18 mS.
- The overlap capacitances of sg13_lv_nmos are about 0.45 fF/um each, so Cgd is a large share of the gate capacitance. It adds to the resonance but not to gm Ls / Cgs, and the real part falls roughly as (Cgs / Ctotal)^2.

More width did not help, because gm per unit current grows slower than the overlap capacitance. Longer channels (0.18 and 0.25 um) were worse at every width we tried.

We fixed it as follows:

- Cext was cut to 14 fF and is now only a trim of the resonance.
- The cascode was widened to 300 um so that the Miller share of Cgd shrinks.
- The gate bias resistors were lowered from 19 kOhm to 5 kOhm. Their loading at the gate raises the real part seen through Lg, and they cost about 0.4 dB of noise figure.

S11 over the band is now -17 dB at tt and -14.6 dB at the worst corner (ss_hot).
