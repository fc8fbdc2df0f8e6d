noise: spot noise figure of the LNA at 2.44 GHz, in the front-end
.include benches/parts.sp
.include benches/package.sp
.include cells/sapiq.sp

* SUPPLY, REFERENCE AND CONTROLS
vdd vdd 0 {vdd}
xref iref vdd refsource
xcontrols trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk blk_en 0 controls vlogic={vdd}

* LO PORTS AT REST
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50

* SOURCE
* ngspice 45 gives a resistor with temp= a noise temperature of temp plus tnom, so the
* source halves are noiseless here and their 290 K noise is added from the noise gain.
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
noise v(xdut.lna_p, xdut.lna_n) vs_p lin 1 2.44g 2.44g
let circuit_noise = onoise_spectrum^2
let gain_p = (onoise_spectrum / inoise_spectrum)^2
noise v(xdut.lna_p, xdut.lna_n) vs_n lin 1 2.44g 2.44g
let gain_n = (onoise_spectrum / inoise_spectrum)^2

* source halves at 290 K
let source_noise = 4 * boltz * 290 * 50 * (noise1.gain_p + gain_n)
let nf_db = 10 * log10((noise1.circuit_noise + source_noise) / source_noise)
print nf_db
.endc
.end
