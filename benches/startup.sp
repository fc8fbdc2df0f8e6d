startup: whole front-end with two tones from its operating point, started at the switching average and plainly
.include benches/parts.sp
.include benches/package.sp
.include cells/sapiq.sp

* SUPPLY, REFERENCE AND LO
vdd vdd 0 {vdd}
xref iref vdd refsource
xlo lo_ip lo_in lo_qp lo_qn 0 quadlo

* RF INPUT
xsource src_p src_n blk_en 0 rfsource ptone=-40 f1=2.465g a1=1 f2=2.485g a2=1 vlogic={vdd}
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
set wr_singlescale
set wr_vecnames

* started at the switching average
tran 10p 400n 0 2p
linearize v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.xmixer_i.g1) v(xdut.vg_mix) v(xdut.vsw) v(xdut.xmixer_i.lgp)
wrdata average.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.xmixer_i.g1) v(xdut.vg_mix) v(xdut.vsw) v(xdut.xmixer_i.lgp)

* started plainly, every gate at its operating point
alterparam start_g1_i = $dc_g1_i
alterparam start_g2_i = $dc_g2_i
alterparam start_lgp_i = $dc_lgp_i
alterparam start_lgn_i = $dc_lgn_i
alterparam start_g1_q = $dc_g1_q
alterparam start_g2_q = $dc_g2_q
alterparam start_lgp_q = $dc_lgp_q
alterparam start_lgn_q = $dc_lgn_q
reset
tran 10p 400n 0 2p
linearize v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.xmixer_i.g1) v(xdut.vg_mix) v(xdut.vsw) v(xdut.xmixer_i.lgp)
wrdata plain.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.xmixer_i.g1) v(xdut.vg_mix) v(xdut.vsw) v(xdut.xmixer_i.lgp)
echo "done = 1"
.endc
.end
