sensechain: sense path noise, low-pass bandwidth and common-mode residual, I selected

.param vcm=0.7 shi=0 cmi=0 azhigh=1 rsource=270
.param taz=2u tsh=2.5u
.option method=gear reltol=1e-4

* SUPPLIES
vdd vdd 0 {vdd}
vsense vdd_s 0 {vdd}

* BIAS REPLICA
iref vdd vn 10u
rref vdd vn 1meg
xmref vn vn 0 0 sg13_lv_nmos w=2u l=1u
xmoff vn rx 0 0 sg13_lv_nmos w=2u l=0.13u
vrx rx 0 0

* MIXER OUTPUTS
* The source resistors stand for the mixers' output resistance. They are silent, because the
* mixer's own noise is counted from its own .noise run.
vi_p si_p 0 pwl(0 {vcm} {tsh} {vcm} {tsh+20n} {vcm+shi/2+cmi}) ac 0.5
vi_n si_n 0 pwl(0 {vcm} {tsh} {vcm} {tsh+20n} {vcm-shi/2+cmi}) ac 0.5 180
rsi_p si_p bbi_p {rsource} noisy=0
rsi_n si_n bbi_n {rsource} noisy=0
vq bq 0 {vcm}
rsq_p bq bbq_p {rsource} noisy=0
rsq_n bq bbq_n {rsource} noisy=0

* LOGIC
* az starts at azhigh for the operating point and falls at taz. clk stays low, so the latch
* rests in reset and only loads the preamp.
vaz az_s 0 pwl(0 {vdd*azhigh} {taz} {vdd*azhigh} {taz+100p} 0)
raz az_s az 100
vsel sel_s 0 0
rsel sel_s sel_q 100
vclk clk_s 0 0
rclk clk_s clk 100

* SENSE PATH
xlpf_i bbi_p bbi_n fi_p fi_n 0 senselpf
xlpf_q bbq_p bbq_n fq_p fq_n 0 senselpf
xmux fi_p fi_n fq_p fq_n m_p m_n sel_q vdd_s 0 iqmux
xpre m_p m_n po_p po_n az vn vdd_s 0 preamp
xlatch po_p po_n clk cmp vdd_s 0 latch

* WIRE AND LOAD ESTIMATES
cw_mp m_p 0 20f
cw_mn m_n 0 20f
cw_pp po_p 0 10f
cw_pn po_n 0 10f
cw_cmp cmp 0 10f
xmld_n cmp_ld cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmld_p cmp_ld cmp vdd vdd sg13_lv_pmos w=1u l=0.13u

* GATE HOLD
* With az low every preamp gate rests on capacitors and off switches, so the operating point
* fails and ngspice's transient fallback leaves the gates far from their stored levels. For the
* az-low .ac and .noise each gate is tied instead to its az-high operating point through 1 GH and
* 1 ohm, a short for the gates' own leakage and an open circuit above 1 Hz. The default of
* 1 POhm leaves every other run free.
vhold_g1_p hold_g1_p 0 0.6
lhold_g1_p hold_g1_p coil_g1_p 1e9
rhold_g1_p coil_g1_p xpre.g1_p 1e15 noisy=0
vhold_g1_n hold_g1_n 0 0.6
lhold_g1_n hold_g1_n coil_g1_n 1e9
rhold_g1_n coil_g1_n xpre.g1_n 1e15 noisy=0
vhold_g2_p hold_g2_p 0 0.6
lhold_g2_p hold_g2_p coil_g2_p 1e9
rhold_g2_p coil_g2_p xpre.g2_p 1e15 noisy=0
vhold_g2_n hold_g2_n 0 0.6
lhold_g2_n hold_g2_n coil_g2_n 1e9
rhold_g2_n coil_g2_n xpre.g2_n 1e15 noisy=0
vhold_g3_p hold_g3_p 0 0.6
lhold_g3_p hold_g3_p coil_g3_p 1e9
rhold_g3_p coil_g3_p xpre.g3_p 1e15 noisy=0
vhold_g3_n hold_g3_n 0 0.6
lhold_g3_n hold_g3_n coil_g3_n 1e9
rhold_g3_n coil_g3_n xpre.g3_n 1e15 noisy=0
vhold_g4_p hold_g4_p 0 0.6
lhold_g4_p hold_g4_p coil_g4_p 1e9
rhold_g4_p coil_g4_p xpre.g4_p 1e15 noisy=0
vhold_g4_n hold_g4_n 0 0.6
lhold_g4_n hold_g4_n coil_g4_n 1e9
rhold_g4_n coil_g4_n xpre.g4_n 1e15 noisy=0
vhold_g5_p hold_g5_p 0 0.6
lhold_g5_p hold_g5_p coil_g5_p 1e9
rhold_g5_p coil_g5_p xpre.g5_p 1e15 noisy=0
vhold_g5_n hold_g5_n 0 0.6
lhold_g5_n hold_g5_n coil_g5_n 1e9
rhold_g5_n coil_g5_n xpre.g5_n 1e15 noisy=0

* STORED-LEVEL PROBES
* Each output is the differential voltage across one pair of series capacitors (gate side less
* drive side), formed by noiseless controlled sources that draw no current.
ecin_a cin_a 0 xpre.g1_p xpre.g1_n 1
ecin_b cin_a cin m_p m_n 1
ecc2_a cc2_a 0 xpre.g2_p xpre.g2_n 1
ecc2_b cc2_a cc2 xpre.o1_p xpre.o1_n 1
ecc3_a cc3_a 0 xpre.g3_p xpre.g3_n 1
ecc3_b cc3_a cc3 xpre.o2_p xpre.o2_n 1
rcin cin 0 1g noisy=0
rcc2 cc2 0 1g noisy=0
rcc3 cc3 0 1g noisy=0

.control
set num_threads=1

* RESULTS KEPT ACROSS RUNS
* Vectors made before the first analysis belong to the const plot, which every later plot sees.
* Each figure is copied there from the plot that made it.
let interval = 10.5e-6
let step_shift = 2e-6
let step_cm = -26e-3
let enbw_hz = 0
let enbw_az_hz = 0
let lpf_tau_s = 0
let path_gain = 0
let pre_gain_10k = 0
let pre_gain_100k = 0
let stage1_gain = 0
let stage12_gain = 0
let preamp_noise_v_rthz = 0
let preamp_noise_10k_v_rthz = 0
let preamp_integrated_v = 0
let var_cin = 0
let var_cc2 = 0
let var_cc3 = 0
compose out_level values 0 0 0
compose in_step values 0 0 0
let k = 0

* GATE LEVELS WITH AZ HIGH
op
set here = $curplot
setplot const
let level_g1_p = {$here}.v(xpre.g1_p)
let level_g1_n = {$here}.v(xpre.g1_n)
let level_g2_p = {$here}.v(xpre.g2_p)
let level_g2_n = {$here}.v(xpre.g2_n)
let level_g3_p = {$here}.v(xpre.g3_p)
let level_g3_n = {$here}.v(xpre.g3_n)
let level_g4_p = {$here}.v(xpre.g4_p)
let level_g4_n = {$here}.v(xpre.g4_n)
let level_g5_p = {$here}.v(xpre.g5_p)
let level_g5_n = {$here}.v(xpre.g5_n)

* AZ LOW: GAINS AND LOW-PASS
alterparam azhigh = 0
reset
alter vhold_g1_p dc = level_g1_p
alter rhold_g1_p resistance = 1
alter vhold_g1_n dc = level_g1_n
alter rhold_g1_n resistance = 1
alter vhold_g2_p dc = level_g2_p
alter rhold_g2_p resistance = 1
alter vhold_g2_n dc = level_g2_n
alter rhold_g2_n resistance = 1
alter vhold_g3_p dc = level_g3_p
alter rhold_g3_p resistance = 1
alter vhold_g3_n dc = level_g3_n
alter rhold_g3_n resistance = 1
alter vhold_g4_p dc = level_g4_p
alter rhold_g4_p resistance = 1
alter vhold_g4_n dc = level_g4_n
alter rhold_g4_n resistance = 1
alter vhold_g5_p dc = level_g5_p
alter rhold_g5_p resistance = 1
alter vhold_g5_n dc = level_g5_n
alter rhold_g5_n resistance = 1
ac dec 200 10 1g
let f = real(frequency)
let n = length(f)
let h_lpf = mag(v(fi_p, fi_n))
let s2 = (h_lpf / h_lpf[0])^2
let enbw = mean((f[1, n-1] - f[0, n-2]) * (s2[0, n-2] + s2[1, n-1]) / 2) * (n - 1)
let h_rel = h_lpf / h_lpf[0]
meas ac f3db when h_rel=0.70710678 fall=1
let h_pre = mag(v(po_p, po_n) / v(m_p, m_n))
let h_path = mag(v(po_p, po_n))
let h1 = mag(v(xpre.o1_p, xpre.o1_n) / v(m_p, m_n))
let h2 = mag(v(xpre.o2_p, xpre.o2_n) / v(m_p, m_n))

* dec 200 from 10 Hz puts 1, 10 and 100 kHz at points 400, 600 and 800
set here = $curplot
setplot const
let enbw_hz = {$here}.enbw
let lpf_tau_s = 1 / (2 * pi * {$here}.f3db)
let path_gain = {$here}.h_path[400]
let pre_gain_10k = {$here}.h_pre[600]
let pre_gain_100k = {$here}.h_pre[800]
let stage1_gain = {$here}.h1[400]
let stage12_gain = {$here}.h2[400]

* AZ LOW: OPEN-LOOP NOISE
* The comparison differences the levels at az falling and at the latch, interval apart, so a
* stationary noise enters it weighted by 2 (1 - cos(2 pi f interval)), and a single level by
* half of that. Above 1 MHz the weight is its mean, 1, because the sweep no longer resolves
* the cosine there.
noise v(po_p, po_n) vi_p dec 200 10 1g
setplot previous
let f = real(frequency)
let n = length(f)
let s = onoise_spectrum^2 * (1 - cos(2 * pi * f * interval) * (f lt 1e6))
let variance = mean((f[1, n-1] - f[0, n-2]) * (s[0, n-2] + s[1, n-1]) / 2) * (n - 1)
set here = $curplot
setplot const
let preamp_integrated_v = sqrt({$here}.variance) / path_gain
let preamp_noise_v_rthz = {$here}.onoise_spectrum[800] / pre_gain_100k
let preamp_noise_10k_v_rthz = {$here}.onoise_spectrum[600] / pre_gain_10k

* AZ HIGH: LOW-PASS AND SAMPLED NOISE
alterparam azhigh = 1
reset
ac dec 200 10 1g
let f = real(frequency)
let n = length(f)
let h_lpf = mag(v(fi_p, fi_n))
let s2 = (h_lpf / h_lpf[0])^2
let enbw = mean((f[1, n-1] - f[0, n-2]) * (s2[0, n-2] + s2[1, n-1]) / 2) * (n - 1)
set here = $curplot
setplot const
let enbw_az_hz = {$here}.enbw

noise v(cin) vi_p dec 200 10 1g
setplot previous
let f = real(frequency)
let n = length(f)
let s = onoise_spectrum^2 * (1 - cos(2 * pi * f * interval) * (f lt 1e6))
let variance = mean((f[1, n-1] - f[0, n-2]) * (s[0, n-2] + s[1, n-1]) / 2) * (n - 1)
set here = $curplot
setplot const
let var_cin = {$here}.variance

noise v(cc2) vi_p dec 200 10 1g
setplot previous
let f = real(frequency)
let n = length(f)
let s = onoise_spectrum^2 * (1 - cos(2 * pi * f * interval) * (f lt 1e6))
let variance = mean((f[1, n-1] - f[0, n-2]) * (s[0, n-2] + s[1, n-1]) / 2) * (n - 1)
set here = $curplot
setplot const
let var_cc2 = {$here}.variance

noise v(cc3) vi_p dec 200 10 1g
setplot previous
let f = real(frequency)
let n = length(f)
let s = onoise_spectrum^2 * (1 - cos(2 * pi * f * interval) * (f lt 1e6))
let variance = mean((f[1, n-1] - f[0, n-2]) * (s[0, n-2] + s[1, n-1]) / 2) * (n - 1)
set here = $curplot
setplot const
let var_cc3 = {$here}.variance

* COMMON-MODE RESIDUAL
* Two small differential steps of opposite sign give the gain and the level without a step,
* then the blocker's common-mode step runs alone. Each is read 10 us after the step.
while k lt 3
  let shc = step_shift * ((k eq 0) - (k eq 1))
  let cmc = step_cm * (k eq 2)
  alterparam shi = $&shc
  alterparam cmi = $&cmc
  reset
  tran 1n 12.6u 0 20n
  let vod = v(po_p) - v(po_n)
  let vid = v(m_p) - v(m_n)
  meas tran vin0 find vid at=2.49u
  meas tran vin1 find vid at=12.49u
  meas tran vout find vod at=12.49u
  set here = $curplot
  setplot const
  let out_level[k] = {$here}.vout
  let in_step[k] = {$here}.vin1 - {$here}.vin0
  destroy $here
  let k = k + 1
end

* FIGURES
let sampled_cin_v = sqrt(var_cin)
let sampled_cc2_v = sqrt(var_cc2) / stage1_gain
let sampled_cc3_v = sqrt(var_cc3) / stage12_gain
let preamp_sampled_v = sqrt(sampled_cin_v^2 + sampled_cc2_v^2 + sampled_cc3_v^2)
let preamp_gain = (out_level[0] - out_level[1]) / (in_step[0] - in_step[1])
let cm_residual = (out_level[2] - (out_level[0] + out_level[1]) / 2) / preamp_gain / step_cm
let cm_input_diff_v = in_step[2]
print enbw_hz enbw_az_hz lpf_tau_s stage1_gain stage12_gain
print preamp_noise_v_rthz preamp_noise_10k_v_rthz preamp_integrated_v
print sampled_cin_v sampled_cc2_v sampled_cc3_v preamp_sampled_v
print preamp_gain cm_input_diff_v cm_residual
.endc
.end
