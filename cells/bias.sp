.subckt bias iref cal_en vg_lna vg_mix vsw vn vdd vss

* REFERENCE, LOW-VOLTAGE CASCODE
* The resistor lifts the cascode gates one I R above the mirror gate, so the outputs
* comply down to about 0.3 V without a second reference branch.
xrc iref ngate vss rppd w=1u l=38u b=0                 $ 10 kOhm, 0.2 V of cascode lift at 20 uA
xmc0 ngate iref nsrc0 vss sg13_lv_nmos w=4u l=0.5u
xm0 nsrc0 ngate vss vss sg13_lv_nmos w=4u l=1u        $ 20 uA at moderate inversion, long for matching

* PMOS MIRROR MASTER
xmc1 pgate iref nsrc1 vss sg13_lv_nmos w=4u l=0.5u
xm1 nsrc1 ngate vss vss sg13_lv_nmos w=4u l=1u        $ 20 uA into the PMOS diode
xmp0 pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u       $ Vsg about 0.5 V at 20 uA

* MIXER TRANSCONDUCTOR REPLICA
xmp1 vg_mix pgate vdd vdd sg13_lv_pmos w=14u l=1u     $ 35 uA, 1/35 of a transconductor at its lower drain voltage
xmr1 vg_mix vg_mix vss vss sg13_lv_nmos w=2u l=0.13u  $ 64 um / 32
xcf1 vg_mix vss cap_cmim w=20u l=20u                  $ holds the gate bias against LO and RF kickback

* SWITCH GATE LEVEL
* One replica switch at its full on current density, lifted by the drain-source voltage that
* the transconductor needs less the LO swing at the gates.
xmp2 vsw pgate vdd vdd sg13_lv_pmos w=15u l=1u        $ 37.5 uA
xmr2 vsw vsw swsrc vss sg13_lv_nmos w=1u l=0.13u      $ 32 um / 32
xrsw swsrc vss vss rppd w=1u l=6u b=0                 $ 1.6 kOhm, 60 mV
xcf2 vsw vss cap_cmim w=20u l=20u

* LNA INPUT REPLICA
xmp3 vg_lna pgate vdd vdd sg13_lv_pmos w=17u l=1u     $ 42 uA, 1/25 of an input device at its own drain voltage
xmr3 vg_lna vg_lna vss vss sg13_lv_nmos w=10u l=0.13u ng=2  $ 200 um / 20
xcf3 vg_lna vss cap_cmim w=20u l=20u

* LNA CURRENT BOOST, CALIBRATION ONLY
* It lifts the blocker by about 0.5 dB on top of the tank's retuning, which leaves the fast corner
* at 1.08 V within 2 % of its former calibration-mode gain.
xmp5 nboost pgate vdd vdd sg13_lv_pmos w=2u l=1u      $ 5 uA, about 11 % more LNA current
xms5 vg_lna calb nboost vdd sg13_lv_pmos w=2u l=0.13u $ opens the boost in receive mode

* SENSE PATH BIAS, CALIBRATION ONLY
xmi1 calb cal_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmi2 calb cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp4 nsw pgate vdd vdd sg13_lv_pmos w=4u l=1u         $ 10 uA
xms4 vn calb nsw vdd sg13_lv_pmos w=2u l=0.13u        $ opens the branch in receive mode
xmr4 vn vn vss vss sg13_lv_nmos w=2u l=1u             $ reference diode for the preamp tails
xmk4 vn calb vss vss sg13_lv_nmos w=1u l=0.13u        $ holds vn at vss in receive mode
.ends bias
