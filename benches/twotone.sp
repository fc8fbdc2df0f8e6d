twotone: whole front-end, tones at LO+25 and LO+45 MHz, then one tone 10 dB higher
.include benches/parts.sp
.include benches/package.sp
.include cells/sapiq.sp

* SUPPLY, REFERENCE AND LO
vdd vdd 0 {vdd}
xref iref vdd refsource
xlo lo_ip lo_in lo_qp lo_qn 0 quadlo

* RF INPUT
* a2 = 1 gives the second tone; the compression run takes it out and lifts the first by 10 dB.
* The tones stay at -40 dBm. At -37 dBm the Q floor next to DC rose by 9 dB at ss_cold, and the
* IIP2 ceiling there moved only from +52.3 to +53.5 dBm.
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

* The two-tone record starts at 100 ns, where the floor next to DC has settled to about 145 dB
* under the tones (doc/notes/startup.md). Its 2 ps maximum step keeps the simulator's own error
* there about 120 dB under the tones, against 97 dB with the default 10 ps and 102 dB with 4 ps.
* The compression run reads only the tone and takes 50 ns of settling as rx does. Its 3 ps step
* reads the gain within 0.01 dB of 2 ps, while the default step read it 0.05 dB low
* (doc/notes/record-step.md). reltol 1e-5 had not finished a record after 20 minutes.
.option method=gear reltol=1e-4
.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

.control
echo "pin_dbm = -40" > twotone.set
echo "pin_high_dbm = -30" >> twotone.set
echo "source_ohm = 100" >> twotone.set
echo "record_ns = 200" >> twotone.set
set wr_singlescale
set wr_vecnames

* two tones
tran 10p 300n 100n 2p
rusage trantime tranpoints
linearize v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
wrdata twotone.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

* one tone, 10 dB up
alterparam tone_dbm=-30
alterparam second=0
reset
tran 10p 250n 50n 3p
rusage trantime tranpoints
linearize v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
wrdata compress.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
