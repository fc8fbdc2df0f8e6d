trim: load tuning range and its hold at the 20 MHz beat, I mixer with its bias and sense load
.include benches/parts.sp

* SUPPLY, REFERENCE AND CONTROLS
vdd vdd 0 {vdd}
xref iref vdd refsource
.param sign=0 magnitude=0
xcontrols trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk blk_en 0 controls sign_i={sign} mag_i={magnitude} vlogic={vdd}

* PORTS AT REST
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* MIXER, BIAS AND LOADS
xbias iref cal_en vg_lna vg_mix vsw vn vdd 0 bias
xmixer rf_p rf_n lo_p lo_n bb_p bb_n trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 vg_mix vsw vdd 0 mixer
xcal bb_p bb_n cal_en 0 calcap
xload_p bb_p 0 bbload
xload_n bb_n 0 bbload
xlpf bb_p bb_n lpf_p lpf_n 0 senselpf

* LOAD SKEW
* A kit resistor beside each load lowers it by about 1.8 % when its multiplier is raised to one.
* It stands for the loads' own mismatch, which moves R alone, and reaches the load at the port, so
* the drawn mixer needs no instance names.
xskew_p vdd bb_p 0 rppd w=0.5u l=38u b=0 m=1e-9
xskew_n vdd bb_n 0 rppd w=0.5u l=38u b=0 m=1e-9

* PROBE
* Equal AC currents into both outputs stand for the transconductors' common-mode IM2 current.
iprobe_p 0 bb_p dc 0 ac 1
iprobe_n 0 bb_n dc 0 ac 1

.control
* code zero, full scale on the p load, full scale on the n load (lin 3 ends on 20 MHz, lin 2 gives one point)
ac lin 3 100 20meg
alterparam magnitude=31
reset
ac lin 3 100 20meg
alterparam sign=1
reset
ac lin 3 100 20meg

* code zero with each load skewed
alterparam magnitude=0
alterparam sign=0
reset
alter @n.xskew_p.nr1[m] = 1
ac lin 3 100 20meg
reset
alter @n.xskew_n.nr1[m] = 1
ac lin 3 100 20meg

* relative steps at DC and at 20 MHz
let ratio_p = (ac2.v(bb_p) - ac1.v(bb_p)) / ac1.v(bb_p)
let ratio_n = (ac3.v(bb_n) - ac1.v(bb_n)) / ac1.v(bb_n)
let skew_p = (ac4.v(bb_p) - ac1.v(bb_p)) / ac1.v(bb_p)
let skew_n = (ac5.v(bb_n) - ac1.v(bb_n)) / ac1.v(bb_n)
let range_p_pct = -100 * real(ratio_p[0])
let range_n_pct = -100 * real(ratio_n[0])
let trim_range_pct = min(range_p_pct, range_n_pct)

* the trim must cancel a load mismatch at the beat as well as at DC, so its step keeps the
* mismatch's own shape from DC to 20 MHz
let shape_p = ratio_p[2] / ratio_p[0]
let shape_n = ratio_n[2] / ratio_n[0]
let beat_p_pct = 100 * abs(shape_p / (skew_p[2] / skew_p[0]) - 1)
let beat_n_pct = 100 * abs(shape_n / (skew_n[2] / skew_n[0]) - 1)
let beat_shape_error_pct = max(beat_p_pct, beat_n_pct)
let load_ohm = real(ac1.v(bb_p)[0])
print load_ohm range_p_pct range_n_pct trim_range_pct beat_p_pct beat_n_pct beat_shape_error_pct
.endc
.end
