.subckt preamp in_p in_n out_p out_n az vn vdd vss

* AZ DRIVE
xmaz1_n az_b az vss vss sg13_lv_nmos w=1u l=0.13u
xmaz1_p az_b az vdd vdd sg13_lv_pmos w=2u l=0.13u
xmaz2_n az_on az_b vss vss sg13_lv_nmos w=1u l=0.13u
xmaz2_p az_on az_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* INPUT CAPACITORS
* The mixer DC is held here, so no gain stage ever sees it. While az is high the plates on the
* gate side follow stage 1, and their kickback into the LPF must settle before az falls.
xcin_p1 g1_p in_p cap_cmim w=70u l=70u $ 8 units of 7.36 pF a side, sampled noise near 12 uV
xcin_p2 g1_p in_p cap_cmim w=70u l=70u
xcin_p3 g1_p in_p cap_cmim w=70u l=70u
xcin_p4 g1_p in_p cap_cmim w=70u l=70u
xcin_p5 g1_p in_p cap_cmim w=70u l=70u
xcin_p6 g1_p in_p cap_cmim w=70u l=70u
xcin_p7 g1_p in_p cap_cmim w=70u l=70u
xcin_p8 g1_p in_p cap_cmim w=70u l=70u
xcin_n1 g1_n in_n cap_cmim w=70u l=70u
xcin_n2 g1_n in_n cap_cmim w=70u l=70u
xcin_n3 g1_n in_n cap_cmim w=70u l=70u
xcin_n4 g1_n in_n cap_cmim w=70u l=70u
xcin_n5 g1_n in_n cap_cmim w=70u l=70u
xcin_n6 g1_n in_n cap_cmim w=70u l=70u
xcin_n7 g1_n in_n cap_cmim w=70u l=70u
xcin_n8 g1_n in_n cap_cmim w=70u l=70u

* STAGE 1
* Every stage is closed in unity feedback while az is high, so its inputs bias themselves at
* its output level and its offset is left on the next coupling capacitor.
xm1_p o1_n g1_p t1 vss sg13_lv_nmos w=80u l=1u ng=8 $ 80 um2 for flicker and offset, gm/Id above 22
xm1_n o1_p g1_n t1 vss sg13_lv_nmos w=80u l=1u ng=8
xmt1 t1 vn vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 20 uA, two reference fingers
xrl1_p vdd o1_p vss rppd w=1u l=174u b=0 $ 45 kOhm, 0.48 V at 10.8 uA
xrl1_n vdd o1_n vss rppd w=1u l=174u b=0
xcl1 o1_p o1_n cap_cmim w=24u l=24u $ 0.87 pF, pole near 2 MHz
xs1_pn g1_p az_on o1_n vss sg13_lv_nmos w=2u l=0.13u $ weaker switches let the az loop ring at ss_cold
xs1_pp g1_p az_b o1_n vdd sg13_lv_pmos w=4u l=0.13u
xs1_nn g1_n az_on o1_p vss sg13_lv_nmos w=2u l=0.13u
xs1_np g1_n az_b o1_p vdd sg13_lv_pmos w=4u l=0.13u

* COUPLING 1 TO 2
xcc2_p1 g2_p o1_p cap_cmim w=57.7u l=57.7u $ 2 units of 5 pF, sampled noise under 7 uV at the input
xcc2_p2 g2_p o1_p cap_cmim w=57.7u l=57.7u
xcc2_n1 g2_n o1_n cap_cmim w=57.7u l=57.7u
xcc2_n2 g2_n o1_n cap_cmim w=57.7u l=57.7u

* STAGE 2
xm2_p o2_n g2_p t2 vss sg13_lv_nmos w=10u l=0.5u ng=1 $ best closed-loop gain found at 5 uA
xm2_n o2_p g2_n t2 vss sg13_lv_nmos w=10u l=0.5u ng=1
xmt2 t2 vn vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA, one reference finger
xrl2_p vdd o2_p vss rppd w=0.5u l=175u b=0 $ 90 kOhm, 0.48 V at 5.4 uA
xrl2_n vdd o2_n vss rppd w=0.5u l=175u b=0
xcl2 o2_p o2_n cap_cmim w=44u l=44u $ 2.9 pF, pole near 300 kHz limits the noise bandwidth
xs2_pn g2_p az_on o2_n vss sg13_lv_nmos w=2u l=0.13u
xs2_pp g2_p az_b o2_n vdd sg13_lv_pmos w=4u l=0.13u
xs2_nn g2_n az_on o2_p vss sg13_lv_nmos w=2u l=0.13u
xs2_np g2_n az_b o2_p vdd sg13_lv_pmos w=4u l=0.13u

* COUPLING 2 TO 3
xcc3_p g3_p o2_p cap_cmim w=36.5u l=36.5u $ 2 pF
xcc3_n g3_n o2_n cap_cmim w=36.5u l=36.5u

* STAGE 3
xm3_p o3_n g3_p t3 vss sg13_lv_nmos w=10u l=0.5u ng=1
xm3_n o3_p g3_n t3 vss sg13_lv_nmos w=10u l=0.5u ng=1
xmt3 t3 vn vss vss sg13_lv_nmos w=2u l=1u ng=1
xrl3_p vdd o3_p vss rppd w=0.5u l=175u b=0
xrl3_n vdd o3_n vss rppd w=0.5u l=175u b=0
xcl3 o3_p o3_n cap_cmim w=44u l=44u $ second pole near 300 kHz
xs3_pn g3_p az_on o3_n vss sg13_lv_nmos w=2u l=0.13u
xs3_pp g3_p az_b o3_n vdd sg13_lv_pmos w=4u l=0.13u
xs3_nn g3_n az_on o3_p vss sg13_lv_nmos w=2u l=0.13u
xs3_np g3_n az_b o3_p vdd sg13_lv_pmos w=4u l=0.13u

* COUPLING 3 TO 4
xcc4_p g4_p o3_p cap_cmim w=26u l=26u $ 1 pF, ten times the next gate
xcc4_n g4_n o3_n cap_cmim w=26u l=26u

* STAGE 4
xm4_p o4_n g4_p t4 vss sg13_lv_nmos w=10u l=0.5u ng=1
xm4_n o4_p g4_n t4 vss sg13_lv_nmos w=10u l=0.5u ng=1
xmt4 t4 vn vss vss sg13_lv_nmos w=2u l=1u ng=1
xrl4_p vdd o4_p vss rppd w=0.5u l=175u b=0
xrl4_n vdd o4_n vss rppd w=0.5u l=175u b=0
xcl4 o4_p o4_n cap_cmim w=17u l=17u $ 0.44 pF, pole near 2 MHz
xs4_pn g4_p az_on o4_n vss sg13_lv_nmos w=2u l=0.13u
xs4_pp g4_p az_b o4_n vdd sg13_lv_pmos w=4u l=0.13u
xs4_nn g4_n az_on o4_p vss sg13_lv_nmos w=2u l=0.13u
xs4_np g4_n az_b o4_p vdd sg13_lv_pmos w=4u l=0.13u

* COUPLING 4 TO 5
xcc5_p g5_p o4_p cap_cmim w=26u l=26u
xcc5_n g5_n o4_n cap_cmim w=26u l=26u

* STAGE 5
* Closed on itself during az, this stage leaves only its own offset at the latch, divided by
* the gain of all five stages.
xm5_p out_n g5_p t5 vss sg13_lv_nmos w=10u l=0.5u ng=1
xm5_n out_p g5_n t5 vss sg13_lv_nmos w=10u l=0.5u ng=1
xmt5 t5 vn vss vss sg13_lv_nmos w=2u l=1u ng=1
xrl5_p vdd out_p vss rppd w=0.5u l=175u b=0
xrl5_n vdd out_n vss rppd w=0.5u l=175u b=0
* The output capacitors go to vss, so they also hold the latch's kickback, which is mostly common
* mode. Across the outputs they let each clock edge lift both outputs by about 0.45 V. In overload
* that drove the high output past vdd and opened the off az switches, which left an offset.
xcl5_p out_p vss cap_cmim w=24u l=24u $ 0.87 pF a side, the 2 MHz pole of 0.44 pF across
xcl5_n out_n vss cap_cmim w=24u l=24u
xs5_pn g5_p az_on out_n vss sg13_lv_nmos w=2u l=0.13u
xs5_pp g5_p az_b out_n vdd sg13_lv_pmos w=4u l=0.13u
xs5_nn g5_n az_on out_p vss sg13_lv_nmos w=2u l=0.13u
xs5_np g5_n az_b out_p vdd sg13_lv_pmos w=4u l=0.13u

.ends preamp
