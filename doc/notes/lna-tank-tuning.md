# LNA tank tuning

The LNA load is 3.6 nH with 370 fF across the pair, which centres the tt peak at 2.45 GHz and sets
the unshunted loss resistance at 440 ohm (cells/lna.sp). In receive mode the shunted tank has a Q
near 2.5 and hides a tuning error, so the calibration gain has to be checked on its own.

A first tank of 3 nH with 540 fF peaked at 2.36 GHz at tt, and the calibration gain was only 25 dB
(sparam bench, schematic, before commit 12bb93a).

The MIM capacitor is about two thirds of the tank capacitance, and its 10 % corner spread moves the
calibration peak to 2.37 GHz at the slow corners and 2.54 GHz at ff_cold. That detuning is why the
calibration gain falls to 24.6 dB at ss_hot while the receive gain stays within 0.3 dB of 16 dB
(sparam bench, schematic, with the LNA of commit 12bb93a). At the crossings the calibration gain
is least at ff_hot_low_wcs, 22.5 dB (`make crossings` on commit 1440f65, doc/crossings.md). No row
holds it.
