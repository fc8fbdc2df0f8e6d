rx: whole front-end in receive mode, one tone at LO+25 MHz
.include benches/parts.sp
.include benches/package.sp
.include cells/sapiq.sp

* SUPPLY, REFERENCE AND LO
vdd vdd 0 {vdd}
xref iref vdd refsource
xlo lo_ip lo_in lo_qp lo_qn 0 quadlo

* RF INPUT
xsource src_p src_n blk_en 0 rfsource ptone=-40 f1=2.465g a1=1 a2=0 vlogic={vdd}
xpackage src_p src_n rf_p rf_n package

* CONTROLS, RECEIVE MODE AT CODE ZERO
xcontrols trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk blk_en 0 controls vlogic={vdd}

* FRONT-END AND BASEBAND LOADS
xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn iref
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk cmp vdd 0 sapiq
xload_ip bb_ip 0 bbload
xload_in bb_in 0 bbload
xload_qp bb_qp 0 bbload
xload_qn bb_qn 0 bbload
.include benches/start.sp

.option method=gear
.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)

.control
* 50 ns of settling, then one coherent 200 ns record
tran 10p 250n 50n
meas tran idd_avg avg i(vdd) from=50n to=250n
let idd_ma = -idd_avg*1000
print idd_ma
echo "pin_dbm = -40" > rx.set
echo "source_ohm = 100" >> rx.set
echo "record_ns = 200" >> rx.set
linearize v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
set wr_singlescale
set wr_vecnames
wrdata rx.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
