calnoise: LNA output noise at 2.44 GHz in calibration mode, in the front-end
.include benches/parts.sp
.include benches/package.sp
.include cells/sapiq.sp

* SUPPLY, REFERENCE AND CONTROLS
vdd vdd 0 {vdd}
xref iref vdd refsource
xcontrols trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk blk_en 0 controls cal=1 vlogic={vdd}

* LO PORTS AT REST
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50

* SOURCE
* The source halves are silent and their 290 K noise is added from the noise gain, as in the
* noise bench (doc/notes/lna-noise-source.md).
vs_p src_p 0 dc 0 ac 0.5
vs_n src_n 0 dc 0 ac 0.5 180
rs_p src_p in_p 50 noisy=0
rs_n src_n in_n 50 noisy=0

* FRONT-END
xpackage in_p in_n rf_p rf_n package
xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn iref
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk cmp vdd 0 sapiq
xload_ip bb_ip 0 bbload
xload_in bb_in 0 bbload
xload_qp bb_qp 0 bbload
xload_qn bb_qn 0 bbload

.control
set num_threads=1
let gain_p = 0
let circuit_noise = 0

noise v(xdut.lna_p, xdut.lna_n) vs_p lin 1 2.44g 2.44g
set here = $curplot
setplot const
let circuit_noise = {$here}.onoise_spectrum^2
let gain_p = ({$here}.onoise_spectrum / {$here}.inoise_spectrum)^2

noise v(xdut.lna_p, xdut.lna_n) vs_n lin 1 2.44g 2.44g
set here = $curplot
setplot const
let gain_n = ({$here}.onoise_spectrum / {$here}.inoise_spectrum)^2

* source halves at 290 K
let source_noise = 4 * boltz * 290 * 50 * (gain_p + gain_n)
let lna_noise_v_rthz = sqrt(circuit_noise + source_noise)
let lna_gain_db = 10 * log10((gain_p + gain_n) / 2)
let nf_cal_db = 10 * log10((circuit_noise + source_noise) / source_noise)
print lna_noise_v_rthz lna_gain_db nf_cal_db
.endc
.end
