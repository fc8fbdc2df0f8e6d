# Trim coefficients of the tt coefficient set, and a mixer whose DC shift and beat are linear in the trim.
[coefficients]
load_ohm = 276.529
upper_ohm = 146.419
unit_ohm = 46361.4
upper_n_ohm = 146.419
unit_n_ohm = 46361.5

[mixer]
draw_shift_v = -2.1e-4
shift_load_v = -0.0122587
trim_beat = [0.927932, -0.213604]
load_beat = [0.928407, -0.205783]
