.subckt mixer rf_p rf_n lo_p lo_n out_p out_n t0 t1 t2 t3 t4 t5 vg vsw vdd vss

* TRANSCONDUCTOR
xcrp rf_p g1 cap_cmim w=25u l=25u                     $ 0.95 pF, 17 MHz high-pass with the bias resistor
xcrn rf_n g2 cap_cmim w=25u l=25u
xrgp g1 vg vss rppd w=0.5u l=19u b=0                  $ 10 kOhm, far above the gate impedance at 2.44 GHz
xrgn g2 vg vss rppd w=0.5u l=19u b=0
xm1 cs1 g1 vss vss sg13_lv_nmos w=64u l=0.13u ng=8    $ 1.2 mA at gm/Id 11, about 13 mS
xm2 cs2 g2 vss vss sg13_lv_nmos w=64u l=0.13u ng=8

* SWITCH QUAD
xclp lo_p lgp cap_cmim w=25u l=25u                    $ 0.95 pF against 50 fF of gate
xcln lo_n lgn cap_cmim w=25u l=25u
xrlp lgp vsw vss rppd w=0.5u l=19u b=0
xrln lgn vsw vss rppd w=0.5u l=19u b=0
xm3 out_p lgp cs1 vss sg13_lv_nmos w=32u l=0.13u ng=8 $ Vgs 0.55 V at the full 1.2 mA, small source node
xm4 out_n lgn cs1 vss sg13_lv_nmos w=32u l=0.13u ng=8
xm5 out_p lgn cs2 vss sg13_lv_nmos w=32u l=0.13u ng=8
xm6 out_n lgp cs2 vss sg13_lv_nmos w=32u l=0.13u ng=8

* LOADS
* 266 ohm in all leaves the switches 0.35 V of drain-source voltage at ss_cold, so that they stay
* out of triode and the output's DC level does not steer the blocker's IM2 (doc/notes/trim-dc-step.md).
* Each part is four 1 um units, so that the p and n parts can be drawn common-centroid; their
* lengths give what the single 4 um strips gave, within 0.05 %.
xrup vdd tapp vss rppd w=1u l=2.27u b=0 m=4           $ upper part, 159 ohm, spanned by the trim
xrlp2 tapp out_p vss rppd w=1u l=1.59u b=0 m=4        $ lower part, 266 ohm in all at typical
xrun vdd tapn vss rppd w=1u l=2.27u b=0 m=4
xrln2 tapn out_n vss rppd w=1u l=1.59u b=0 m=4

* TRIM DECODE
* A low gate turns a shunt on; t5 = 0 trims the p load, t5 = 1 the n load.
xmsp t5b t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmsn t5b t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdp0a gp0 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp0b gp0 t5b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp0c gp0 t0 dp0 vss sg13_lv_nmos w=0.3u l=0.13u
xdp0d dp0 t5b vss vss sg13_lv_nmos w=0.3u l=0.13u
xdp1a gp1 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp1b gp1 t5b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp1c gp1 t1 dp1 vss sg13_lv_nmos w=0.3u l=0.13u
xdp1d dp1 t5b vss vss sg13_lv_nmos w=0.3u l=0.13u
xdp2a gp2 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp2b gp2 t5b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp2c gp2 t2 dp2 vss sg13_lv_nmos w=0.3u l=0.13u
xdp2d dp2 t5b vss vss sg13_lv_nmos w=0.3u l=0.13u
xdp3a gp3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp3b gp3 t5b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp3c gp3 t3 dp3 vss sg13_lv_nmos w=0.3u l=0.13u
xdp3d dp3 t5b vss vss sg13_lv_nmos w=0.3u l=0.13u
xdp4a gp4 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp4b gp4 t5b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp4c gp4 t4 dp4 vss sg13_lv_nmos w=0.3u l=0.13u
xdp4d dp4 t5b vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn0a gn0 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn0b gn0 t5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn0c gn0 t0 dn0 vss sg13_lv_nmos w=0.3u l=0.13u
xdn0d dn0 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn1a gn1 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn1b gn1 t5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn1c gn1 t1 dn1 vss sg13_lv_nmos w=0.3u l=0.13u
xdn1d dn1 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn2a gn2 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn2b gn2 t5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn2c gn2 t2 dn2 vss sg13_lv_nmos w=0.3u l=0.13u
xdn2d dn2 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn3a gn3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn3b gn3 t5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn3c gn3 t3 dn3 vss sg13_lv_nmos w=0.3u l=0.13u
xdn3d dn3 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn4a gn4 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn4b gn4 t5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn4c gn4 t4 dn4 vss sg13_lv_nmos w=0.3u l=0.13u
xdn4d dn4 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u

* TRIM ARRAY, P LOAD
* Bit k is 2^k rhigh units (48 kOhm, 14.5 um) across the upper part of the load. The shunt moves
* R alone, as the loads' own mismatch does, so a DC null holds at the 20 MHz beat. Units are short
* so that their own pole lies far above 20 MHz.
xsp0 sp0 gp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ switch scaled with the bit, about 4 % of its shunt
xsp1 sp1 gp1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xsp2 sp2 gp2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xsp3 sp3 gp3 vdd vdd sg13_lv_pmos w=4.8u l=0.13u
xsp4 sp4 gp4 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=2
xhp0 sp0 tapp vss rhigh w=0.5u l=14.5u b=0 m=1
xhp1 sp1 tapp vss rhigh w=0.5u l=14.5u b=0 m=2
xhp2 sp2 tapp vss rhigh w=0.5u l=14.5u b=0 m=4
xhp3 sp3 tapp vss rhigh w=0.5u l=14.5u b=0 m=8
xhp4 sp4 tapp vss rhigh w=0.5u l=14.5u b=0 m=16

* TRIM ARRAY, N LOAD
xsn0 sn0 gn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsn1 sn1 gn1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xsn2 sn2 gn2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xsn3 sn3 gn3 vdd vdd sg13_lv_pmos w=4.8u l=0.13u
xsn4 sn4 gn4 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=2
xhn0 sn0 tapn vss rhigh w=0.5u l=14.5u b=0 m=1
xhn1 sn1 tapn vss rhigh w=0.5u l=14.5u b=0 m=2
xhn2 sn2 tapn vss rhigh w=0.5u l=14.5u b=0 m=4
xhn3 sn3 tapn vss rhigh w=0.5u l=14.5u b=0 m=8
xhn4 sn4 tapn vss rhigh w=0.5u l=14.5u b=0 m=16
.ends mixer
