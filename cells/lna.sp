* The coil model is included here because signoff builds a cell's netlist from its own files
* and does not look at [spice] include. ngspice then ignores the second, identical copy.
.include models/coil.sp

.subckt lna rf_p rf_n out_p out_n cal_en vg vdd vss

* INPUT PAIR
xm1_p d1_p rf_p s_p vss sg13_lv_nmos w=200u l=0.13u ng=40 $ gm 16 mS at 1 mA with 5 um fingers as in the replica
xm1_n d1_n rf_n s_n vss sg13_lv_nmos w=200u l=0.13u ng=40 $ gm 16 mS at 1 mA with 5 um fingers as in the replica
xcext_p rf_p s_p cap_cmim w=3u l=3u $ 14 fF trims the input resonance onto 2.44 GHz
xcext_n rf_n s_n cap_cmim w=3u l=3u $ 14 fF trims the input resonance onto 2.44 GHz
xls_p s_p vss coil l=1n q=8 $ gm Ls / Cgs sets the input real part
xls_n s_n vss coil l=1n q=8 $ gm Ls / Cgs sets the input real part

* GATE BIAS
xrg_p vg rf_p vss rppd w=0.5u l=9.5u b=0 $ 5 kOhm, whose loading also lifts the input real part
xrg_n vg rf_n vss rppd w=0.5u l=9.5u b=0 $ 5 kOhm, whose loading also lifts the input real part

* CASCODE
xm2_p out_p vdd d1_p vss sg13_lv_nmos w=300u l=0.13u ng=30 $ wider than the input device to cut its Miller capacitance
xm2_n out_n vdd d1_n vss sg13_lv_nmos w=300u l=0.13u ng=30 $ wider than the input device to cut its Miller capacitance

* TANK
xld_p vdd out_p coil l=3.6n q=8 $ 440 ohm parallel loss sets the calibration gain near 26 dB
xld_n vdd out_n coil l=3.6n q=8 $ 440 ohm parallel loss sets the calibration gain near 26 dB
xctank out_p out_n cap_cmim w=12.9u l=12.9u $ 250 fF, with the tuning pair 370 fF in receive mode as before

* GAIN SHUNT
xrsh_p out_p sh_p vss rppd w=4u l=1.92u b=0 $ 141 ohm per side, the tuning switch's loss included, holds receive gain near 16 dB
xrsh_n out_n sh_n vss rppd w=4u l=1.92u b=0 $ 141 ohm per side, the tuning switch's loss included, holds receive gain near 16 dB
xmsh sh_p cal_en sh_n vdd sg13_lv_pmos w=100u l=0.13u ng=10 $ 14 to 30 ohm on, under a tenth of the shunt

* CALIBRATION-MODE TUNING
* The switch takes 117 fF out of the tank while cal_en is high, so the unshunted peak moves from
* about 2.28 GHz to the 2.48 GHz blocker at the slow corners and above it at the fast ones.
xmi_p calb cal_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmi_n calb cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u
xctune_p out_p tune_p cap_cmim w=12.5u l=12.5u $ 234 fF per side, 117 fF across the pair
xctune_n out_n tune_n cap_cmim w=12.5u l=12.5u $ 234 fF per side, 117 fF across the pair
xmtune tune_p calb tune_n vss sg13_lv_nmos w=80u l=0.13u ng=16 $ its on loss costs 0.06 dB of receive gain, made up in the shunt
xrtune_p tune_p vss vss rppd w=0.5u l=19u b=0 $ 10 kOhm holds the switch at vss, far above the capacitor's reactance
xrtune_n tune_n vss vss rppd w=0.5u l=19u b=0 $ 10 kOhm holds the switch at vss, far above the capacitor's reactance

.ends lna
