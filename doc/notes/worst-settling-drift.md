# Trim search misled by settling drift

The first trim search read the blocker-off level and the blocker-on level from one transient, at
80 to 105 ns and at 185 to 210 ns, with the blocker switched on at 105 ns. On the largest-imbalance
draw it ended at I = -15 and Q = +11, and calibration lowered IIP2 from +37.2 to +32.8 dBm.

Runs of the I mixer alone with the same draw showed why. With no blocker at all, the "shift" read
that way was 40 uV at code zero and 14 uV at code -15 in calibration mode, and 10 uV in receive
mode. That is settling after the LO starts (the LO coupling capacitors start from the operating
point with the LO at one rail), and it differs with the code. Against an LSB of about 28 uV it
moved the sign decision of Q and four LSBs of I.

The search now runs a blocker-off deck and a blocker-on deck side by side and reads both over the
same window (100 to 125 ns), so the settling cancels. The same mixer-alone draw then nulls near
code -9.8 both in calibration mode at the calibration level and in receive mode at 10 dB less.

## Blocker onset

The side-by-side runs still read the window from 100 to 125 ns. On the same draw at ss_hot, the
I mixer alone then nulled near code -12 at the calibration level and near -20 and -29 at 10 and
15 dB less, while the 20 MHz beat nulled near -6.4. The shift at code zero fell with the blocker
level more slowly than the square law, which points at a term linear in the blocker: the tail of
its 40 MHz tone, which starts at zero time, through the calibration-mode pole of about 16 ns.

With the window moved to 225 to 250 ns the nulls came to -7.9 and -8.2 at ss_hot, and to -8.6 and
-9.2 at tt against a beat null near -7.8. The worst bench now reads 200 to 225 ns.
