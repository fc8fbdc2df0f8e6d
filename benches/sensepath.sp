sense path comparisons from the mixer outputs to cmp

.param vcm=0.7 dci=0 dcq=0 shi=0 shq=0 cmi=0 cmq=0 tone=0 selq=0 vrx=0 start=0
.param taz=2u tsh=2.5u tclk=12.5u tsel=50n
.option method=gear reltol=1e-4

* The SR latch starts opposite to the expected decision, so that every decision must flip it.
.ic v(cmp)={vdd*start} v(xlatch.cmp_b)={vdd*(1-start)}

* SUPPLIES
vdd vdd 0 {vdd}
vsense vdd_s 0 {vdd}

* BIAS REPLICA
iref vdd vn 10u
rref vdd vn 1meg
xmref vn vn 0 0 sg13_lv_nmos w=2u l=1u
xmoff vn rx 0 0 sg13_lv_nmos w=2u l=0.13u
vrx rx 0 {vrx}

* MIXER OUTPUTS
vi_p si_p 0 pwl(0 {vcm+dci/2} {tsh} {vcm+dci/2} {tsh+20n} {vcm+dci/2+shi/2+cmi})
vi_n si_n 0 pwl(0 {vcm-dci/2} {tsh} {vcm-dci/2} {tsh+20n} {vcm-dci/2-shi/2+cmi})
vti_p si_p ti_p sin(0 {tone*(selq<0.5)} 40meg {tsh})
vti_n si_n ti_n sin(0 {-tone*(selq<0.5)} 40meg {tsh})
rsi_p ti_p bbi_p 370
rsi_n ti_n bbi_n 370
vq_p sq_p 0 pwl(0 {vcm+dcq/2} {tsh} {vcm+dcq/2} {tsh+20n} {vcm+dcq/2+shq/2+cmq})
vq_n sq_n 0 pwl(0 {vcm-dcq/2} {tsh} {vcm-dcq/2} {tsh+20n} {vcm-dcq/2-shq/2+cmq})
vtq_p sq_p tq_p sin(0 {tone*(selq>0.5)} 40meg {tsh})
vtq_n sq_n tq_n sin(0 {-tone*(selq>0.5)} 40meg {tsh})
rsq_p tq_p bbq_p 370
rsq_n tq_n bbq_n 370

* LOGIC
vaz az_s 0 pwl(0 {vdd} {taz} {vdd} {taz+100p} 0)
raz az_s az 100
vsel sel_s 0 pwl(0 0 {tsel} 0 {tsel+100p} {vdd*selq})
rsel sel_s sel_q 100
vclk clk_s 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd} {tclk+25n} {vdd} {tclk+25.1n} 0
+ {tclk+50n} 0 {tclk+50.1n} {vdd} {tclk+75n} {vdd} {tclk+75.1n} 0
+ {tclk+100n} 0 {tclk+100.1n} {vdd} {tclk+125n} {vdd} {tclk+125.1n} 0)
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

.control
set noaskquit
save v(cmp) v(po_p) v(po_n) v(m_p) v(m_n) v(vdd) i(vsense)

* RESULTS KEPT ACROSS RUNS
let errors = 0
let offset = 0
let gain = 1
let vout_plus = 0
let dvin_plus = 0
let sense_current = 0
let residual = 0
let supply = 1.2

* CASES
* Cases 0 to 23 run channel, differential DC and shift over every combination. The 150 uV
* shifts carry the blocker's 26 mV common-mode step, and on Q at +-25 mV also its 40 MHz tone,
* which needs 1 ns steps. Cases 24 to 28 are small shifts for the gain and the residual offset,
* and case 29 switches from I to Q with az held through the settle.
compose c_mag values 60e-6 60e-6 150e-6 150e-6
compose c_pos values 1 0 1 0
compose c_blk values 0 0 1 1
let k = 0
while k lt 30
  let ch = floor(k / 12)
  let idc = floor((k - 12 * ch) / 4)
  let j = k - 12 * ch - 4 * idc
  let dc = 25e-3 * (1 - idc)
  let sh = (2 * c_pos[j] - 1) * c_mag[j]
  let cm = c_blk[j] * 26e-3 * (1 - 2 * (idc gt 1.5))
  let tn = c_blk[j] * 60e-3 * ch * (dc ne 0)
  let dcother = dc
  let tazc = 2e-6
  let decided = 1

  if k gt 23
    let ch = 0
    let dc = 25e-3
    let cm = 0
    let tn = 0
    let dcother = dc
    let decided = 0
  end
  if k eq 24
    let sh = 2e-6
  end
  if k eq 25
    let sh = -2e-6
  end
  if k eq 26
    let sh = 0
    let cm = 26e-3
  end
  if k eq 27
    let ch = 1
    let dc = -25e-3
    let dcother = dc
    let sh = 0
    let cm = -26e-3
  end
  if k eq 28
    let dc = 0
    let dcother = dc
    let sh = 0
  end
  if k eq 29
    let ch = 1
    let dcother = -25e-3
    let sh = -60e-6
    let cm = 26e-3
    let tazc = 26e-6
    let decided = 1
  end

* run
  let tshc = tazc + 0.5e-6
  let tclkc = tshc + 10e-6
  let tend = tclkc + 0.15e-6
  let startc = sh le 0
  alterparam taz = $&tazc
  alterparam tsh = $&tshc
  alterparam tclk = $&tclkc
  alterparam selq = $&ch
  alterparam start = $&startc
  if ch gt 0.5
    alterparam dci = $&dcother
    alterparam dcq = $&dc
    alterparam shi = 0
    alterparam cmi = 0
    alterparam shq = $&sh
    alterparam cmq = $&cm
  else
    alterparam dci = $&dc
    alterparam dcq = $&dcother
    alterparam shi = $&sh
    alterparam cmi = $&cm
    alterparam shq = 0
    alterparam cmq = 0
  end
  alterparam tone = $&tn
  reset
  if tn gt 0
    tran 1n $&tend 0 1n
  else
    tran 1n $&tend 0 20n
  end

* measure
  let vod = v(po_p) - v(po_n)
  let vid = v(m_p) - v(m_n)
  let tin = tazc - 10e-9
  let tout = tclkc - 10e-9
  let t1 = tclkc + 40e-9
  let t2 = tclkc + 90e-9
  let t3 = tclkc + 140e-9
  let tcur = tclkc - 1e-6
  meas tran vin0 find vid at=$&tin > /dev/null
  meas tran vin1 find vid at=$&tout > /dev/null
  meas tran vout find vod at=$&tout > /dev/null
  meas tran icur avg i(vsense) from=$&tcur to=$&tout > /dev/null
  meas tran c0 find v(cmp) at=$&tout > /dev/null
  meas tran c1 find v(cmp) at=$&t1 > /dev/null
  meas tran c2 find v(cmp) at=$&t2 > /dev/null
  meas tran c3 find v(cmp) at=$&t3 > /dev/null
  let supply = v(vdd)[0]
  let dvin = vin1 - vin0

* judge
* A decision is wrong if any of the three clocks gives the wrong level, or if the latch had
* not held its start level up to the first clock.
  let got = (c1 gt supply / 2) + (c2 gt supply / 2) + (c3 gt supply / 2)
  let held = abs(c0 - supply * startc) lt 0.1 * supply
  let bad = decided * ((((sh gt 0) * 3 - got) ne 0) + (held eq 0) gt 0)
  let errors = errors + bad
  echo "case $&k ch $&ch dc $&dc shift $&sh cm $&cm tone $&tn dvin $&dvin vout $&vout cmp $&got/3 held $&held bad $&bad"

* gain and residual offset
  if k eq 24
    let vout_plus = vout
    let dvin_plus = dvin
    let sense_current = -icur
  end
  if k eq 25
    let gain = (vout_plus - vout) / (dvin_plus - dvin)
    let offset = abs((vout_plus + vout) / 2 / gain - (dvin_plus + dvin) / 2)
  end
  if k gt 25
    if k lt 29
      let residual = abs(vout / gain - dvin)
      echo "case $&k residual $&residual"
      if residual gt offset
        let offset = residual
      end
    end
  end
  destroy all
  let k = k + 1
end

* RECEIVE MODE
* The bias cell pulls vn to vss, and az, clk and sel_q rest low.
alterparam vrx = $&supply
alterparam taz = 0.2u
alterparam tsh = 0.3u
alterparam tclk = 10u
alterparam selq = 0
alterparam start = 0
alterparam dci = 25e-3
alterparam dcq = 25e-3
alterparam shi = 0
alterparam shq = 0
alterparam cmi = 0
alterparam cmq = 0
alterparam tone = 0
reset
tran 1n 3u 0 20n
meas tran ioff avg i(vsense) from=2u to=3u > /dev/null

* FIGURES
let preamp_gain_db = 20 * log10(gain)
let offset_uv = offset * 1e6
let sense_current_ua = sense_current * 1e6
let off_current_ua = -ioff * 1e6
echo "errors = $&errors"
echo "offset_uv = $&offset_uv"
echo "preamp_gain_db = $&preamp_gain_db"
echo "sense_current_ua = $&sense_current_ua"
echo "off_current_ua = $&off_current_ua"
.endc

.end
