# Trim range and beat error of the first trim array

The first trim array used rhigh units of 78 kOhm (0.5 um by 24 um) and MIM steps sized for 3.3 pF
at the load node. The trim bench gave a full-scale range of 3.72 % of the load at tt and 2.80 % at
ss_cold, under the 3.3 % held there against a worst draw near 2.7 %, and left 4.6 % of the step at the 20 MHz
beat (6.3 % at ss_cold).

- The range was short because the units were longer than the 65 kOhm planned, so the 31-unit
  shunt was 2.5 kOhm instead of 2.1 kOhm across the 212 ohm upper segment.
- The steps were sized for the 3 pF load and about 0.3 pF of the mixer's own nodes. The sense
  low-pass and the off calibration switches were not counted.

We shortened the units to 19.5 um (65 kOhm) and made each MIM step 1.6 times the area. The trim
bench now gives 4.47 % at tt and 3.38 % at ss_cold, and 2.6 % of the step at 20 MHz at tt. A
sweep of the step area from 0.8 to 2 times found the least error at 1.6 times, with a floor
near 2.6 % that no step size removes. At ss_cold the error rises to 5.9 %, where the rhigh
step is smaller and the MIM step is not.
