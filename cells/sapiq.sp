.subckt sapiq rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn iref
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk cmp vdd vss

* BIAS
xbias iref cal_en vg_lna vg_mix vsw vn vdd vss bias

* RF PATH
xlna rf_p rf_n lna_p lna_n cal_en vg_lna vdd vss lna
xmixer_i lna_p lna_n lo_ip lo_in bb_ip bb_in trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5
+ vg_mix vsw vdd vss mixer
xmixer_q lna_p lna_n lo_qp lo_qn bb_qp bb_qn trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ vg_mix vsw vdd vss mixer
xcal_i bb_ip bb_in cal_en vss calcap
xcal_q bb_qp bb_qn cal_en vss calcap

* SENSE PATH
xlpf_i bb_ip bb_in lpf_ip lpf_in vss senselpf
xlpf_q bb_qp bb_qn lpf_qp lpf_qn vss senselpf
xmux lpf_ip lpf_in lpf_qp lpf_qn mux_p mux_n sel_q vdd vss iqmux
xpreamp mux_p mux_n pre_p pre_n az vn vdd vss preamp
xlatch pre_p pre_n clk cmp vdd vss latch

* ESTIMATED WIRE LOADS
* The routing between blocks is not drawn. About 0.1 fF/um of Metal3 to substrate.
cw_lna_p lna_p vss 30f
cw_lna_n lna_n vss 30f
cw_lo_ip lo_ip vss 20f
cw_lo_in lo_in vss 20f
cw_lo_qp lo_qp vss 20f
cw_lo_qn lo_qn vss 20f
cw_bb_ip bb_ip vss 20f
cw_bb_in bb_in vss 20f
cw_bb_qp bb_qp vss 20f
cw_bb_qn bb_qn vss 20f
.ends sapiq
