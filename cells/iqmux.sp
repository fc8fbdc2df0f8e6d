.subckt iqmux i_p i_n q_p q_n out_p out_n sel_q vdd vss

* SELECT INVERTER
xmsel_n sel_b sel_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsel_p sel_b sel_q vdd vdd sg13_lv_pmos w=1u l=0.13u

* I GATES
xmi_pn i_p sel_b out_p vss sg13_lv_nmos w=8u l=0.13u $ wide for low on-resistance, its noise reaches the preamp unfiltered
xmi_pp i_p sel_q out_p vdd sg13_lv_pmos w=16u l=0.13u
xmi_nn i_n sel_b out_n vss sg13_lv_nmos w=8u l=0.13u
xmi_np i_n sel_q out_n vdd sg13_lv_pmos w=16u l=0.13u

* Q GATES
xmq_pn q_p sel_q out_p vss sg13_lv_nmos w=8u l=0.13u
xmq_pp q_p sel_b out_p vdd sg13_lv_pmos w=16u l=0.13u
xmq_nn q_n sel_q out_n vss sg13_lv_nmos w=8u l=0.13u
xmq_np q_n sel_b out_n vdd sg13_lv_pmos w=16u l=0.13u

.ends iqmux
