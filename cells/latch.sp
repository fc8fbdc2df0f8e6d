.subckt latch in_p in_n clk cmp vdd vss

* INPUT PAIR AND CLOCKED TAIL
xmt tail clk vss vss sg13_lv_nmos w=4u l=0.13u $ decides 1 mV in under 1 ns at ss_cold
xmi_p a_p in_p tail vss sg13_lv_nmos w=8u l=0.5u $ 4 um2, latch offset near 5 mV sigma with the pair below
xmi_n a_n in_n tail vss sg13_lv_nmos w=8u l=0.5u

* REGENERATION
xmn_p l_n l_p a_p vss sg13_lv_nmos w=4u l=0.26u $ above minimum length for matching
xmn_n l_p l_n a_n vss sg13_lv_nmos w=4u l=0.26u
xmp_p l_n l_p vdd vdd sg13_lv_pmos w=4u l=0.26u
xmp_n l_p l_n vdd vdd sg13_lv_pmos w=4u l=0.26u

* RESET
xmr1 a_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ resets in the 25 ns low phase
xmr2 a_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr3 l_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr4 l_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT BUFFERS
* The SR gates load the regeneration nodes by an amount that depends on the stored state,
* which gave 10 mV of hysteresis, so each node drives a state-independent inverter pair.
xmb1_pn b1_n l_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ small, so the regeneration nodes see a light load
xmb1_pp b1_n l_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmb1_nn b1_p l_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xmb1_np b1_p l_p vdd vdd sg13_lv_pmos w=1u l=0.13u
xmb2_pn set_b b1_n vss vss sg13_lv_nmos w=1u l=0.13u
xmb2_pp set_b b1_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xmb2_nn reset_b b1_p vss vss sg13_lv_nmos w=1u l=0.13u
xmb2_np reset_b b1_p vdd vdd sg13_lv_pmos w=2u l=0.13u

* SR LATCH
xms1_p cmp set_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the controller input and wiring
xms2_p cmp cmp_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xms1_n cmp set_b s1 vss sg13_lv_nmos w=1u l=0.13u
xms2_n s1 cmp_b vss vss sg13_lv_nmos w=1u l=0.13u
xmr1_p cmp_b reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr2_p cmp_b cmp vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr1_n cmp_b reset_b r1 vss sg13_lv_nmos w=1u l=0.13u
xmr2_n r1 cmp vss vss sg13_lv_nmos w=1u l=0.13u

.ends latch
