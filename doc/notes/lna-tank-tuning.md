# LNA tank tuning

The first tank (3 nH with 540 fF across the pair) peaked at 2.36 GHz at tt, and the calibration gain was only 25 dB. In receive mode the shunted tank has a Q near 2.5 and hides such an error, so the calibration mode has to be checked on its own.

The load is now 3.6 nH with 370 fF, which centres the tt peak at 2.45 GHz and raises the unshunted loss resistance to 440 ohm. The MIM capacitor is about two thirds of the tank capacitance, and its 10 % corner spread moves the calibration peak to 2.37 GHz at the slow corners and 2.54 GHz at ff_cold. That detuning is why the calibration gain falls to 24.6 dB at ss_hot while receive gain stays within 0.3 dB of 16 dB.
