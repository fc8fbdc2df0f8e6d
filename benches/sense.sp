sense: mixers, sense path and latch deciding small shifts of both signs, I and Q
.include benches/parts.sp
.include cells/sapiq.sp

* An RF blocker would need microseconds of settling at picosecond steps, so the LO ports rest
* and a 1 % step of the reference stands in for the IM2 current. Like the blocker's IM2, it
* raises the transconductors' common-mode current, which the load imbalance turns into a shift
* of (bb_p - bb_n) = -dI (Rp - Rn). It also raises every other bias by 1 %, after az.

.param sign_i=0 mag_i=0 sign_q=0 mag_q=0 selq=0 start=0
.param taz=2u tstep=2.5u tclk=12.5u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref vdd refsource step=0.01 tstep={tstep}

* LO AND RF PORTS AT REST
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* CONTROLS, CALIBRATION MODE
xcontrols trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_unused az_unused clk_unused blk_en 0 controls sign_i={sign_i} mag_i={mag_i} sign_q={sign_q}
+ mag_q={mag_q} cal=1 vlogic={vdd}
vsel sel_drive 0 {selq*vdd}
rsel sel_drive sel_q 200
vaz az_drive 0 pwl(0 {vdd} {taz} {vdd} {taz+100p} 0)
raz az_drive az 200
vclk clk_drive 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd} {tclk+25n} {vdd} {tclk+25.1n} 0)
rclk clk_drive clk 200

* FRONT-END AND LOADS
xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn iref
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk cmp vdd 0 sapiq
xload_ip bb_ip 0 bbload
xload_in bb_in 0 bbload
xload_qp bb_qp 0 bbload
xload_qn bb_qn 0 bbload
cw_cmp cmp 0 10f

* LOAD SKEWS
* A kit resistor beside a load lowers it by about 1.8 % (6.3 ohm at tt) when its multiplier is
* raised to one. It reaches the load at the port, so the drawn mixer needs no instance names.
xskew_ip vdd bb_ip 0 rppd w=0.5u l=38u b=0 m=1e-9
xskew_in vdd bb_in 0 rppd w=0.5u l=38u b=0 m=1e-9
xskew_qp vdd bb_qp 0 rppd w=0.5u l=38u b=0 m=1e-9
xskew_qn vdd bb_qn 0 rppd w=0.5u l=38u b=0 m=1e-9

.option method=gear reltol=1e-4
* The SR latch starts opposite to the expected decision, so that every decision must flip it.
.ic v(cmp)={vdd*start} v(xdut.xlatch.cmp_b)={vdd*(1-start)}
.save v(cmp) v(vdd) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

.control
* CASES
* Four per channel (0 I, 1 Q): code +24 (p load shunted), code -24 (n load), and code zero
* with the n load and then the p load skewed down. With the current rising, a lower p load
* lifts bb_p, so the expected decisions are 1, 0, 0 and 1.
let errors = 0
let k = 0
while k lt 8
  let channel = floor(k / 4)
  let j = k - 4 * channel
  let sign = j eq 1
  let mag = 24 * (j lt 2)
  let skew = (j eq 3) - (j eq 2)
  let expected = (j eq 0) + (j eq 3)
  let zero = 0
  let startc = 1 - expected
  alterparam start = $&startc
  alterparam selq = $&channel
  if channel eq 0
    alterparam sign_i = $&sign
    alterparam mag_i = $&mag
    alterparam sign_q = $&zero
    alterparam mag_q = $&zero
  else
    alterparam sign_i = $&zero
    alterparam mag_i = $&zero
    alterparam sign_q = $&sign
    alterparam mag_q = $&mag
  end
  reset
  if channel eq 0
    if skew gt 0
      alter @n.xskew_ip.nr1[m] = 1
    end
    if skew lt 0
      alter @n.xskew_in.nr1[m] = 1
    end
  else
    if skew gt 0
      alter @n.xskew_qp.nr1[m] = 1
    end
    if skew lt 0
      alter @n.xskew_qn.nr1[m] = 1
    end
  end
  tran 2n 12.6u 0 20n

  if channel eq 0
    let diff = v(bb_ip) - v(bb_in)
  else
    let diff = v(bb_qp) - v(bb_qn)
  end
  meas tran before find diff at=2.4u
  meas tran after find diff at=12.4u
  meas tran level find v(cmp) at=12.58u
  meas tran supply find v(vdd) at=12.58u
  let shift_uv = (after - before) * 1e6
  let decided = level gt supply / 2
  let bad = decided ne expected
  let errors = errors + bad
  echo "case $&k channel $&channel sign $&sign magnitude $&mag skew $&skew shift_uv $&shift_uv decided $&decided expected $&expected"
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
