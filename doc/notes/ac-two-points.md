# Two-point AC sweep

The trim bench first used `ac lin 2 100 20meg` to get DC and 20 MHz in one sweep. ngspice 45
returned a single point, and every index into the result failed. The bench now uses `lin 3`,
whose last point is 20 MHz.
