.subckt calcap out_p out_n cal_en vss

* CALIBRATION CAPACITANCE
* Switched at the ground end because the mixer outputs sit too close to vdd for a series switch.
xcap1 out_p cbp cap_cmim w=85u l=85u                  $ 4 x 10.9 pF, pole near 10 MHz with the mixer load
xcap2 out_p cbp cap_cmim w=85u l=85u
xcap3 out_p cbp cap_cmim w=85u l=85u
xcap4 out_p cbp cap_cmim w=85u l=85u
xcan1 out_n cbn cap_cmim w=85u l=85u
xcan2 out_n cbn cap_cmim w=85u l=85u
xcan3 out_n cbn cap_cmim w=85u l=85u
xcan4 out_n cbn cap_cmim w=85u l=85u
xmcp cbp cal_en vss vss sg13_lv_nmos w=80u l=0.13u ng=8  $ about 20 ohm on, small against the load
xmcn cbn cal_en vss vss sg13_lv_nmos w=80u l=0.13u ng=8
.ends calcap
