# Trim DC step and switch headroom

The load trim moves each load's resistance, and with it the load's DC drop. A shunt across the
upper part of the n load lifts bb_in by the bias current times the step, about 0.5 mV a code. The
loads are 266 ohm in all at typical, which leaves the switches out of triode at 1.08 V, so that DC
step does not steer the blocker's IM2 and the calibration-mode null stays the receive-mode null.

## What was seen

With 355 ohm loads, a code moved the receive-mode shift at ss_cold the wrong way, and the worst
bench calibrated I only from +24.8 to +27.5 dBm there (doc/notes/dc-and-beat-null.md).

To separate the DC step from the trim's conversion of the common-mode IM2 current, we ran whole
front-end decks on the schematic at commit 5d3c516, nominal devices, one ngspice thread a run.
Each DC shift was the mean of two blocker-on runs half a blocker period apart less a blocker-off
run, averaged from 75 to 100 ns. A 40 uA current source from vdd into the n tap of both mixers
stood for a trim's DC step (about 8 mV between the outputs) without changing any resistance. The
shift it caused, divided by the DC difference, is the coupling. The ratio below compares that
coupling, times the load's DC drop, with the common-mode IM2 that the trim is meant to convert.
Above one, the DC step wins and a code moves the shift the wrong way.

| Corner, receive mode | Common-mode IM2 at the tap | Coupling | Ratio |
|---|---|---|---|
| tt | 1.74 mV | 1.5 uV/mV | 0.25 |
| ss_hot | 1.13 mV | 6.3 uV/mV | 1.66 |
| ss_cold | 1.75 mV | 9.3 uV/mV | 1.6 |
| ff_cold | 1.83 mV | 0.5 uV/mV | 0.07 |

In calibration mode at ss_cold the ratio was 0.57, because the common-mode IM2 grows with the
square of the larger blocker while the coupling grows far less. Code -16 on the n load moved the
I shift by +39 uV in receive mode and by -109 uV in calibration mode. With the shunts returned to
an ideal source at the tap's own DC level, which removes the DC step, the same code moved it by
-37 uV and -251 uV, both of the expected sign.

## Cause

The coupling is large only at 1.08 V. At ss_cold the outputs sat at 0.559 V and the switch
common-source nodes at 0.317 V, so a switch that is fully on had 0.24 V across it and ran in
triode, and the blocker moved the source nodes by 0.93 mV against 0.26 mV at tt. An output's DC
level then sets how the switches share the transconductor's current while the blocker is on.
Runs on the same decks at ss_cold:

| Change at ss_cold, receive mode | Outputs | Coupling |
|---|---|---|
| none | 0.559 V | 9.3 uV/mV |
| supply raised to 1.32 V | 0.773 V | 1.4 uV/mV |
| loads at 0.75 of their resistance | 0.675 V | 1.3 uV/mV |
| switches twice as wide | 0.544 V | 18 uV/mV |

## Fix

The loads are 266 ohm in all at typical instead of 355 ohm (cells/mixer.sp), and the rhigh trim
units are 14.5 um (48 kOhm) instead of 19.5 um to keep the trim range. On the same decks the ratio
at ss_cold falls from 1.6 to about 0.2 in receive mode. The conversion gain falls by about 2.5 dB,
which the gain row can afford.

The worst bench on the schematic with this fix, draw 21 (I imbalance -1.58 %, larger than before
because the shorter loads match less well), on the tree of commit 4aeb25e:

| Corner | Run | I shift per code | Codes found (I, Q) | Worse channel, uncalibrated to calibrated |
|---|---|---|---|---|
| tt | worst.py outside CI with the corner's header | 25.7 uV | -9, 0 | +27.7 to +44.3 dBm |
| ss_cold | `signoff sim signoff/sapiq.toml worst --corner ss_cold` | 13.6 uV | -12, -1 | +30.7 to +51.5 dBm |

At ss_cold a code now moves the shift by 13.6 uV against 4.8 uV before, and the null falls within
a code of the 13.6 codes that the load imbalance alone asks for.

## On the extracted mixer

With the extracted mixer (CI run of commit d271f31, draw 21) the worse channel calibrated from
+30.1 to +47.3 dBm at ss_cold with codes -13 and 0, and to +43.6 dBm or more at every corner. No
part of this failure is open.
