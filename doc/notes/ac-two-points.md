# Two-point AC sweep

The trim bench reads each load's trim at DC and at 20 MHz from `ac lin 3 100 20meg`, whose last
point is 20 MHz. A sweep of `ac lin 2 100 20meg` would give both points in one sweep, but ngspice 45
returned a single point for it, and every index into the result failed.
