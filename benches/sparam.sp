sparam: input match of the front-end through its package
.include benches/parts.sp
.include benches/package.sp
.include cells/sapiq.sp

* SUPPLY, REFERENCE AND CONTROLS
vdd vdd 0 {vdd}
xref iref vdd refsource
xcontrols trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ spare sel_q az clk blk_en 0 controls vlogic={vdd}
vcal cal_drive 0 0
rcal cal_drive cal_en 200

* LO PORTS AT REST
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50

* PORT
vs_p src_p 0 dc 0 ac 0.5
vs_n src_n 0 dc 0 ac 0.5 180
rs_p src_p in_p 50
rs_n src_n in_n 50

* FRONT-END
xpackage in_p in_n rf_p rf_n package
xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn iref
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk cmp vdd 0 sapiq
xload_ip bb_ip 0 bbload
xload_in bb_in 0 bbload
xload_qp bb_qp 0 bbload
xload_qn bb_qn 0 bbload

.control
* The grid has a point on each band edge, so the largest S11 includes both edges.
ac lin 601 2.3g 2.6g
let port_current = (v(src_p) - v(in_p)) / 50
let zin = (v(in_p) - v(in_n)) / port_current
let s11 = db((zin - 100) / (zin + 100))
let gain = db((v(xdut.lna_p) - v(xdut.lna_n)) / 0.5)
meas ac s11_max_db max s11 from=2.4g to=2.4835g
meas ac s11_2400_db find s11 at=2.4g
meas ac s11_2484_db find s11 at=2.4835g
meas ac lna_gain_db find gain at=2.44g

* calibration mode
let vdd_value = @vdd[dc]
alter vcal dc=$&vdd_value
ac lin 601 2.3g 2.6g
let gain_cal = db((v(xdut.lna_p) - v(xdut.lna_n)) / 0.5)
meas ac lna_gain_cal_db find gain_cal at=2.44g
.endc
.end
