calswing: 40 MHz blocker tone at the mixer outputs in calibration mode, code zero
.include benches/parts.sp
.include benches/package.sp
.include cells/sapiq.sp

* The blocker runs from zero time and the read window is the last 40 MHz period, 75 to 100 ns,
* where the tone through the calibration-mode pole (near 10 MHz) is steady. The I swing of the
* period before it shows how steady.

* SUPPLY, REFERENCE, LO AND BLOCKER
vdd vdd 0 {vdd}
xref iref vdd refsource
xlo lo_ip lo_in lo_qp lo_qn 0 quadlo
xsource src_p src_n blk_en 0 rfsource a1=0 a2=0 vlogic={vdd}
xpackage src_p src_n rf_p rf_n package

* CONTROLS, CALIBRATION MODE AT CODE ZERO
xcontrols trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk blk_en 0 controls cal=1 blocker=1 vlogic={vdd}

* FRONT-END AND LOADS
xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn iref
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk cmp vdd 0 sapiq
xload_ip bb_ip 0 bbload
xload_in bb_in 0 bbload
xload_qp bb_qp 0 bbload
xload_qn bb_qn 0 bbload
.include benches/start.sp

.option method=gear reltol=1e-4
.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

.control
set num_threads=1
tran 10p 100n 0

* LEVELS IN THE WINDOW
meas tran level_ip avg v(bb_ip) from=75n to=100n
meas tran top_ip max v(bb_ip) from=75n to=100n
meas tran bottom_ip min v(bb_ip) from=75n to=100n
meas tran level_in avg v(bb_in) from=75n to=100n
meas tran top_in max v(bb_in) from=75n to=100n
meas tran bottom_in min v(bb_in) from=75n to=100n
meas tran level_qp avg v(bb_qp) from=75n to=100n
meas tran top_qp max v(bb_qp) from=75n to=100n
meas tran bottom_qp min v(bb_qp) from=75n to=100n
meas tran level_qn avg v(bb_qn) from=75n to=100n
meas tran top_qn max v(bb_qn) from=75n to=100n
meas tran bottom_qn min v(bb_qn) from=75n to=100n
let diff_i = v(bb_ip) - v(bb_in)
let diff_q = v(bb_qp) - v(bb_qn)
meas tran level_di avg diff_i from=75n to=100n
meas tran top_di max diff_i from=75n to=100n
meas tran bottom_di min diff_i from=75n to=100n
meas tran level_dq avg diff_q from=75n to=100n
meas tran top_dq max diff_q from=75n to=100n
meas tran bottom_dq min diff_q from=75n to=100n
meas tran level_early avg diff_i from=50n to=75n
meas tran top_early max diff_i from=50n to=75n
meas tran bottom_early min diff_i from=50n to=75n

* SWINGS
* max(a, b) is written (a + b + abs(a - b)) / 2.
let pp = vector(4)
let peak = vector(4)
let pp[0] = top_ip - bottom_ip
let peak[0] = (top_ip - bottom_ip + abs(top_ip + bottom_ip - 2 * level_ip)) / 2
let pp[1] = top_in - bottom_in
let peak[1] = (top_in - bottom_in + abs(top_in + bottom_in - 2 * level_in)) / 2
let pp[2] = top_qp - bottom_qp
let peak[2] = (top_qp - bottom_qp + abs(top_qp + bottom_qp - 2 * level_qp)) / 2
let pp[3] = top_qn - bottom_qn
let peak[3] = (top_qn - bottom_qn + abs(top_qn + bottom_qn - 2 * level_qn)) / 2
let swing_se_pp_v = vecmax(pp)
let swing_se_peak_v = vecmax(peak)
let swing_diff_i_peak_v = (top_di - bottom_di + abs(top_di + bottom_di - 2 * level_di)) / 2
let swing_diff_q_peak_v = (top_dq - bottom_dq + abs(top_dq + bottom_dq - 2 * level_dq)) / 2
let swing_diff_i_early_v = (top_early - bottom_early + abs(top_early + bottom_early - 2 * level_early)) / 2
let bb_level_v = (level_ip + level_in + level_qp + level_qn) / 4
print swing_se_pp_v swing_se_peak_v swing_diff_i_peak_v swing_diff_q_peak_v swing_diff_i_early_v bb_level_v
.endc
.end
