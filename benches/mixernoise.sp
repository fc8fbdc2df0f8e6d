mixernoise: baseband noise of the I mixer in calibration mode, switches held static
.include benches/parts.sp

* SUPPLY, REFERENCE AND CONTROLS
vdd vdd 0 {vdd}
xref iref vdd refsource
xcontrols trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk blk_en 0 controls cal=1 vlogic={vdd}

* PORTS AT REST
rrf_p rf_p 0 50 noisy=0
rrf_n rf_n 0 50 noisy=0
rlo_p lo_p 0 50 noisy=0
rlo_n lo_n 0 50 noisy=0

* MIXER, BIAS AND CALIBRATION-MODE LOADS
xbias iref cal_en vg_lna vg_mix vsw vn vdd 0 bias
xmixer rf_p rf_n lo_p lo_n bb_p bb_n trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 vg_mix vsw vdd 0 mixer
xcal bb_p bb_n cal_en 0 calcap
xload_p bb_p 0 bbload
xload_n bb_n 0 bbload
xlpf bb_p bb_n lpf_p lpf_n 0 senselpf

* SWITCH GATES HELD
* The LO reaches the switch gates through coupling capacitors, so a static level at the LO ports
* never moves them off vsw. Each gate is held instead at the top or the bottom of its LO swing
* (0.31 V either side of vsw), so that lgp's switches are on and lgn's off. The source spans the
* gate's own bias resistor, so vsw supplies no current. Raising the series resistors to 1 TOhm
* releases the gates to vsw, where every switch is half on.
.param hold=0.31
vhold_p hold_p vsw {hold}
vhold_n hold_n vsw {-hold}
rhold_p hold_p xmixer.lgp 1m noisy=0
rhold_n hold_n xmixer.lgn 1m noisy=0

* PROBE
* A differential test current gives the output impedance, and .noise needs an input source.
iprobe bb_n bb_p dc 0 ac 1

* POLY RESISTOR CHECK
* One rppd and one rhigh, each alone on a test current, whose noise must be 4 k T R.
xtest_ppd tp 0 0 rppd w=2u l=57u b=0
itest_ppd 0 tp dc 1u ac 1
xtest_high th 0 0 rhigh w=0.5u l=14.5u b=0
itest_high 0 th dc 1u ac 1
btemp tk 0 v=temper+273.15
rtemp tk 0 1meg noisy=0

.control
set num_threads=1
let mixer_noise_v_rthz = 0
let mixer_noise_10k_v_rthz = 0
let mixer_output_ohm = 0
let ppd_ohm = 0
let high_ohm = 0
let kelvin = 0

* switches held
op
set here = $curplot
setplot const
let bb_level_v = {$here}.v(bb_p)
let ppd_ohm = {$here}.v(tp) / 1e-6
let high_ohm = {$here}.v(th) / 1e-6
let kelvin = {$here}.v(tk)
noise v(bb_p, bb_n) iprobe lin 10 10k 100k
setplot previous
set here = $curplot
setplot const
let mixer_noise_v_rthz = {$here}.onoise_spectrum[9]
let mixer_noise_10k_v_rthz = {$here}.onoise_spectrum[0]
let mixer_output_ohm = {$here}.onoise_spectrum[9] / {$here}.inoise_spectrum[9]
let mixer_noise_band_v_rthz = sqrt(mean({$here}.onoise_spectrum^2))

* poly resistors
noise v(tp) itest_ppd lin 1 100k 100k
set here = $curplot
setplot const
let poly_noise_rppd_ratio = {$here}.onoise_spectrum^2 / (4 * boltz * kelvin * ppd_ohm)
noise v(th) itest_high lin 1 100k 100k
set here = $curplot
setplot const
let poly_noise_rhigh_ratio = {$here}.onoise_spectrum^2 / (4 * boltz * kelvin * high_ohm)

* switches at vsw
alter rhold_p resistance = 1e12
alter rhold_n resistance = 1e12
noise v(bb_p, bb_n) iprobe lin 10 10k 100k
setplot previous
set here = $curplot
setplot const
let mixer_noise_rest_v_rthz = {$here}.onoise_spectrum[9]

print mixer_noise_v_rthz mixer_noise_10k_v_rthz mixer_noise_band_v_rthz mixer_noise_rest_v_rthz
print mixer_output_ohm bb_level_v poly_noise_rppd_ratio poly_noise_rhigh_ratio
.endc
.end
