twotone_step: the twotone bench's compression record at maximum steps of 2 to 5 ps
.include benches/parts.sp
.include benches/package.sp
.include cells/sapiq.sp

* SUPPLY, REFERENCE AND LO
vdd vdd 0 {vdd}
xref iref vdd refsource
xlo lo_ip lo_in lo_qp lo_qn 0 quadlo

* RF INPUT
.param tone_dbm=-40 second=1
xsource src_p src_n blk_en 0 rfsource ptone={tone_dbm} f1=2.465g a1=1 f2=2.485g a2={second} vlogic={vdd}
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

.option method=gear reltol=1e-4
.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

.control
echo "pin_dbm = -40" > twotone.set
echo "pin_high_dbm = -30" >> twotone.set
echo "source_ohm = 100" >> twotone.set
echo "record_ns = 200" >> twotone.set
set wr_singlescale
set wr_vecnames

* two tones, at the twotone bench's own step
* The compression is referred to this record, which keeps its 2 ps step for its floor next to DC.
tran 10p 300n 100n 2p
rusage trantime tranpoints totalcputime
linearize v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
wrdata twotone.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

* one tone, 10 dB up, at each step
* Each record follows a reset, so that rusage gives its own time.
alterparam tone_dbm=-30
alterparam second=0
reset
tran 10p 250n 50n 2p
rusage trantime tranpoints totalcputime
linearize v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
wrdata compress_2ps.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

reset
tran 10p 250n 50n 3p
rusage trantime tranpoints totalcputime
linearize v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
wrdata compress_3ps.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

reset
tran 10p 250n 50n 4p
rusage trantime tranpoints totalcputime
linearize v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
wrdata compress_4ps.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

reset
tran 10p 250n 50n 5p
rusage trantime tranpoints totalcputime
linearize v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
wrdata compress_5ps.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
