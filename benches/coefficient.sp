coefficient: I mixer alone in calibration mode, IM2 shift of a load skew
.include benches/parts.sp

* The short runs that the model's coefficients are taken from: one device class skewed, a run
* with the blocker off and one with it on, each read over the same window after the blocker's
* 40 MHz onset has died away, and the shift taken as the change of (bb_p - bb_n).

* SUPPLY, REFERENCE AND LO
vdd vdd 0 {vdd}
xref iref vdd refsource
xlo lo_ip lo_in lo_qp lo_qn 0 quadlo

* BLOCKER AT THE MIXER INPUT
* -15 dBm from 100 ohm gives about 160 mV peak across the pair, as the LNA delivers in
* calibration mode at -35 dBm.
xsource rf_p rf_n blk_en 0 rfsource a1=0 a2=0 pblocker=-15 vlogic={vdd}
.param blocker=0
vblk blk_drive 0 {blocker*vdd}
rblk blk_drive blk_en 200

* CONTROLS, CALIBRATION MODE AT CODE ZERO
xcontrols trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk spare 0 controls cal=1 vlogic={vdd}

* MIXER, BIAS AND LOADS
xbias iref cal_en vg_lna vg_mix vsw vn vdd 0 bias
xmixer rf_p rf_n lo_ip lo_in bb_p bb_n trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 vg_mix vsw vdd 0 mixer
xcal bb_p bb_n cal_en 0 calcap
xload_p bb_p 0 bbload
xload_n bb_n 0 bbload
xlpf bb_p bb_n lpf_p lpf_n 0 senselpf
* A kit resistor beside the p load lowers it by about 1.8 %, reached at the port so that the drawn
* mixer needs no instance names.
xskew_p vdd bb_p 0 rppd w=0.5u l=38u b=0
rlo_qp lo_qp 0 1meg
rlo_qn lo_qn 0 1meg

.option method=gear reltol=1e-4
.save v(bb_p) v(bb_n)

.control
* blocker off
tran 10p 225n 0
rusage time
let diff = v(bb_p) - v(bb_n)
meas tran level_off avg diff from=200n to=225n

* blocker on
alterparam blocker=1
reset
tran 10p 225n 0
let diff = v(bb_p) - v(bb_n)
meas tran level_on avg diff from=200n to=225n
let shift_uv = (level_on - tran1.level_off) * 1e6
print shift_uv
.endc
.end
