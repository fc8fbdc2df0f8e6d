cal_gain_lna: LNA gain, operating point and vg_lna settling in both modes
.include benches/parts.sp
.include benches/package.sp
.include cells/sapiq.sp

* SUPPLY, REFERENCE AND CONTROLS
* cal sets the mode for op and ac. The transient starts in receive mode and raises cal_en at 100 ns.
vdd vdd 0 {vdd}
xref iref vdd refsource
.param cal=0
xcontrols trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ spare sel_q az clk blk_en 0 controls vlogic={vdd}
vcal cal_drive 0 dc {cal*vdd} pwl(0 {cal*vdd} 100n {cal*vdd} 100.1n {vdd})
rcal cal_drive cal_en 200

* LO PORTS AT REST
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50

* PORT
* 1 V of emf across the pair behind 100 ohm, as in the coefficients' LNA deck
vs_p emf_p 0 dc 0 ac 0.5
vs_n emf_n 0 dc 0 ac 0.5 180
rs_p emf_p in_p 50
rs_n emf_n in_n 50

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
set num_threads=1
* The source coil's series loss is 2 pi 2.44 GHz 1 nH / 8, so its voltage gives the current.
let source_ohm = 2*3.14159265*2.44e9*1e-9/8
let emf_0dbm = sqrt(8*100*1e-3)

* RECEIVE MODE
op
let idd_rx_ma = -i(vdd)*1000
let lna_side_rx_ma = v(xdut.xlna.s_p)/source_ohm*1000
let vg_lna_rx_v = v(xdut.vg_lna)
let vds_in_rx_v = v(xdut.xlna.d1_p) - v(xdut.xlna.s_p)
let vds_cas_rx_v = v(xdut.lna_p) - v(xdut.xlna.d1_p)
print idd_rx_ma lna_side_rx_ma vg_lna_rx_v vds_in_rx_v vds_cas_rx_v
ac lin 1 2.465g 2.465g
let a_rx = mag(v(xdut.lna_p) - v(xdut.lna_n))*emf_0dbm
print a_rx
ac lin 161 2.1g 2.9g
let gain_rx = mag(v(xdut.lna_p) - v(xdut.lna_n))*emf_0dbm
meas ac f_rx_peak max_at gain_rx
let f_rx_peak_ghz = f_rx_peak/1e9
print f_rx_peak_ghz

* CALIBRATION MODE
alterparam cal=1
reset
op
let idd_cal_ma = -i(vdd)*1000
let lna_side_cal_ma = v(xdut.xlna.s_p)/source_ohm*1000
let vg_lna_cal_v = v(xdut.vg_lna)
let vds_in_cal_v = v(xdut.xlna.d1_p) - v(xdut.xlna.s_p)
let vds_cas_cal_v = v(xdut.lna_p) - v(xdut.xlna.d1_p)
let vgs_in_cal_v = v(rf_p) - v(xdut.xlna.s_p)
print idd_cal_ma lna_side_cal_ma vg_lna_cal_v vds_in_cal_v vds_cas_cal_v vgs_in_cal_v
ac lin 1 2.48g 2.48g
let a_cal = mag(v(xdut.lna_p) - v(xdut.lna_n))*emf_0dbm
print a_cal
ac lin 161 2.1g 2.9g
let gain_cal = mag(v(xdut.lna_p) - v(xdut.lna_n))*emf_0dbm
meas ac a_cal_peak max gain_cal
meas ac f_cal_peak max_at gain_cal
let f_peak_ghz = f_cal_peak/1e9
print f_peak_ghz

* VG_LNA SETTLING AFTER CAL_EN RISES
* The error against the level at 12 us is read 50 ns, 200 ns, 1 us and 5 us after the step. The
* settling times of vg_lna and of the input pair's current are their last crossings of 1 % of the step.
alterparam cal=0
reset
tran 1n 12.1u 0 2n
let vg = v(xdut.vg_lna)
meas tran vg_start avg vg from=90n to=100n
meas tran vg_final avg vg from=12u to=12.1u
meas tran vg_50n find vg at=150n
meas tran vg_200n find vg at=300n
meas tran vg_1u find vg at=1.1u
meas tran vg_5u find vg at=5.1u
let vg_step_mv = (vg_final - vg_start)*1000
let vg_error_50n_mv = (vg_50n - vg_final)*1000
let vg_error_200n_mv = (vg_200n - vg_final)*1000
let vg_error_1u_mv = (vg_1u - vg_final)*1000
let vg_error_5u_mv = (vg_5u - vg_final)*1000
let vg_error = abs(vg - vg_final)
let vg_band = abs(vg_final - vg_start)/100
meas tran vg_settled when vg_error=vg_band cross=last
let vg_settle_ns = (vg_settled - 100n)*1e9
let lna_side = v(xdut.xlna.s_p)/source_ohm
meas tran lna_start avg lna_side from=90n to=100n
meas tran lna_final avg lna_side from=12u to=12.1u
let lna_error = abs(lna_side - lna_final)
let lna_band = abs(lna_final - lna_start)/100
meas tran lna_settled when lna_error=lna_band cross=last
let lna_settle_ns = (lna_settled - 100n)*1e9
print vg_step_mv vg_error_50n_mv vg_error_200n_mv vg_error_1u_mv vg_error_5u_mv vg_settle_ns lna_settle_ns
.endc
.end
