onset: sense-path decision and error with the blocker's beat stopped and started as calctrl does
.include benches/parts.sp

* beat is the differential peak of the 40 MHz tone at bb and phase its I phase at blk_en in
* degrees. With stop at 1 the run takes the blocker's stop instead of its start.
.param beat=0.1 phase=0 shift=0 selq=0 start=0 stop=0 scale=0 vcm=0.7 rout=266
.param toff=0.5u taz={toff+stop*12u} tblk={taz+50n} tlatch={taz+201*50n}
* the DC area that a stop at phase leaves at each source, -A cos(phase) / (2 pi 40 MHz)
.param area_i={-beat*scale*cos(phase*0.01745329252)/2.513274123e8}
.param area_q={-beat*scale*sin(phase*0.01745329252)/2.513274123e8}

* SUPPLY, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vbeat beat_level 0 {beat*(1-stop)}
vlatch latch_level 0 {tlatch}
xref iref vdd refsource
vcal cal_drive 0 {vdd}
rcal cal_drive cal_en 200
xbias iref cal_en vg_lna vg_mix vsw vn vdd 0 bias

* MIXER OUTPUTS
* Each output is its load's Thevenin equivalent. The blocker's DC shift steps at tblk, and its
* 40 MHz beat starts there at phase, with Q 90 degrees behind I, both within 1 ns.
* A stop run has no beat. At toff, with az high, a 1 ns pulse of the DC area that stopping the
* beat at phase leaves stands in for the stop, which the 40 MHz tone would reach only through
* that area, because the path is linear with az high. On the full sequence at ss_hot the two
* gave the same preamp output within 0.1 mV (doc/notes/sense-onset.md).
vsi_p si_p 0 pwl(0 {vcm} {tblk} {vcm} {tblk+1n} {vcm+shift/2*(selq<0.5)}) ac 0.5
vsi_n si_n 0 pwl(0 {vcm} {tblk} {vcm} {tblk+1n} {vcm-shift/2*(selq<0.5)}) ac 0.5 180
bbi_p ki_p si_p v = {beat*(1-stop)*scale/2}*min(max((time-{tblk})/1n, 0), 1)*sin(2*pi*40meg*(time-{tblk}) + {phase*pi/180})
bbi_n ki_n si_n v = {-beat*(1-stop)*scale/2}*min(max((time-{tblk})/1n, 0), 1)*sin(2*pi*40meg*(time-{tblk}) + {phase*pi/180})
vki_p ti_p ki_p pwl(0 0 {toff} 0 {toff+0.1n} {stop*area_i/2/1n} {toff+1n} {stop*area_i/2/1n} {toff+1.1n} 0)
vki_n ti_n ki_n pwl(0 0 {toff} 0 {toff+0.1n} {-stop*area_i/2/1n} {toff+1n} {-stop*area_i/2/1n} {toff+1.1n} 0)
rsi_p ti_p bb_ip {rout}
rsi_n ti_n bb_in {rout}
vsq_p sq_p 0 pwl(0 {vcm} {tblk} {vcm} {tblk+1n} {vcm+shift/2*(selq>0.5)})
vsq_n sq_n 0 pwl(0 {vcm} {tblk} {vcm} {tblk+1n} {vcm-shift/2*(selq>0.5)})
bbq_p kq_p sq_p v = {beat*(1-stop)*scale/2}*min(max((time-{tblk})/1n, 0), 1)*sin(2*pi*40meg*(time-{tblk}) + {phase*pi/180-pi/2})
bbq_n kq_n sq_n v = {-beat*(1-stop)*scale/2}*min(max((time-{tblk})/1n, 0), 1)*sin(2*pi*40meg*(time-{tblk}) + {phase*pi/180-pi/2})
vkq_p tq_p kq_p pwl(0 0 {toff} 0 {toff+0.1n} {stop*area_q/2/1n} {toff+1n} {stop*area_q/2/1n} {toff+1.1n} 0)
vkq_n tq_n kq_n pwl(0 0 {toff} 0 {toff+0.1n} {-stop*area_q/2/1n} {toff+1n} {-stop*area_q/2/1n} {toff+1.1n} 0)
rsq_p tq_p bb_qp {rout}
rsq_n tq_n bb_qn {rout}
xload_ip bb_ip 0 bbload
xload_in bb_in 0 bbload
xload_qp bb_qp 0 bbload
xload_qn bb_qn 0 bbload

* LOGIC
* az falls on a rising clock edge and the latch decides on the rising edge 201 cycles later.
vaz az_drive 0 pwl(0 {vdd} {taz} {vdd} {taz+250p} 0)
raz az_drive az 200
vsel sel_drive 0 {selq*vdd}
rsel sel_drive sel_q 200
vclk clk_drive 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_drive clk 200

* SENSE PATH, AS IN SAPIQ
xcal_i bb_ip bb_in cal_en 0 calcap
xcal_q bb_qp bb_qn cal_en 0 calcap
xlpf_i bb_ip bb_in lpf_ip lpf_in 0 senselpf
xlpf_q bb_qp bb_qn lpf_qp lpf_qn 0 senselpf
xmux lpf_ip lpf_in lpf_qp lpf_qn mux_p mux_n sel_q vdd 0 iqmux
xpreamp mux_p mux_n pre_p pre_n az vn vdd 0 preamp
xlatch pre_p pre_n clk cmp vdd 0 latch

* WIRE AND LOAD ESTIMATES
cw_bb_ip bb_ip 0 20f
cw_bb_in bb_in 0 20f
cw_bb_qp bb_qp 0 20f
cw_bb_qn bb_qn 0 20f
cw_cmp cmp 0 10f
xmld_n cmp_ld cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmld_p cmp_ld cmp vdd vdd sg13_lv_pmos w=1u l=0.13u

.option method=trap reltol=1e-4
* The SR latch starts opposite to the expected decision, so that a decision must flip it.
.ic v(cmp)={vdd*start} v(xlatch.cmp_b)={vdd*(1-start)}

.control
set num_threads=1
save v(cmp) v(pre_p) v(pre_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(mux_p) v(mux_n) v(vdd)

* BEAT AT BB
ac lin 1 40meg 40meg
let path = mag(v(bb_ip) - v(bb_in))
let scale_v = 1 / path
alterparam scale = $&scale_v
print scale_v
reset

* The beat at bb needs a short step, and a run without it takes gear, which is sturdier on long
* steps.
* Vectors of the const plot are seen from every later plot.
op
set here = $curplot
setplot const
let level = {$here}.v(beat_level)
let latch = {$here}.v(latch_level)
let stop_time = latch + 50n
let read_from = latch - 50n
let decided_at = latch + 40n
if level gt 0
  tran 0.25n $&stop_time 0 0.25n
else
  option method=gear
  tran 0.25n $&stop_time 0 20n
end
let vod = v(pre_p) - v(pre_n)
let vin = v(mux_p) - v(mux_n)
meas tran preamp_out avg vod from=$&read_from to=$&latch
meas tran lpf_out avg vin from=$&read_from to=$&latch
meas tran decision find v(cmp) at=$&decided_at
meas tran supply find v(vdd) at=$&decided_at
let diff_i = v(bb_ip) - v(bb_in)
let diff_q = v(bb_qp) - v(bb_qn)
meas tran top_i max diff_i from=$&read_from to=$&latch
meas tran bottom_i min diff_i from=$&read_from to=$&latch
meas tran top_q max diff_q from=$&read_from to=$&latch
meas tran bottom_q min diff_q from=$&read_from to=$&latch
let beat_i = (top_i - bottom_i) / 2
let beat_q = (top_q - bottom_q) / 2
let cmp = decision gt supply / 2
rusage time
print beat_i beat_q preamp_out lpf_out cmp
.endc
.end
