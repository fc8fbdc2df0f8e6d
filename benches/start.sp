* START AT THE SWITCHING AVERAGE
* Included by the transient decks of the whole front-end (instance xdut) ahead of their own
* .control. Once the LO switches, each switch pair's common-source node sits about 0.15 V above
* its operating point, and the LO coupling capacitors still hold the charge of an LO stopped at a
* rail. Both kick the transconductor and switch gates, which would then settle through their
* 10 kOhm bias resistors and the bias cell for 150 ns or more (doc/notes/startup.md). Each gate is
* started instead at the level at which its mean over LO periods 2 to 5 equals its DC level, found
* by four 2 ns runs. vg_mix and vsw are held at their own DC levels meanwhile, so that the held
* gates draw no current from them.
.param start_g1_i=0 start_g2_i=0 start_lgp_i=0 start_lgn_i=0
.param start_g1_q=0 start_g2_q=0 start_lgp_q=0 start_lgn_q=0
.param start_vg_mix=0 start_vsw=0
.ic v(xdut.xmixer_i.g1)={start_g1_i} v(xdut.xmixer_i.g2)={start_g2_i} v(xdut.xmixer_i.lgp)={start_lgp_i} v(xdut.xmixer_i.lgn)={start_lgn_i}
.ic v(xdut.xmixer_q.g1)={start_g1_q} v(xdut.xmixer_q.g2)={start_g2_q} v(xdut.xmixer_q.lgp)={start_lgp_q} v(xdut.xmixer_q.lgn)={start_lgn_q}
.ic v(xdut.vg_mix)={start_vg_mix} v(xdut.vsw)={start_vsw}
.save v(xdut.xmixer_i.g1) v(xdut.xmixer_i.g2) v(xdut.xmixer_i.lgp) v(xdut.xmixer_i.lgn)
.save v(xdut.xmixer_q.g1) v(xdut.xmixer_q.g2) v(xdut.xmixer_q.lgp) v(xdut.xmixer_q.lgn)
.save v(xdut.vg_mix) v(xdut.vsw)

.control
* DC LEVELS
* A gate carries no DC current, so its DC level is its operating point. op does not apply .ic.
op
let level = v(xdut.xmixer_i.g1)
set dc_g1_i = $&level
alterparam start_g1_i = $dc_g1_i
let level = v(xdut.xmixer_i.g2)
set dc_g2_i = $&level
alterparam start_g2_i = $dc_g2_i
let level = v(xdut.xmixer_i.lgp)
set dc_lgp_i = $&level
alterparam start_lgp_i = $dc_lgp_i
let level = v(xdut.xmixer_i.lgn)
set dc_lgn_i = $&level
alterparam start_lgn_i = $dc_lgn_i
let level = v(xdut.xmixer_q.g1)
set dc_g1_q = $&level
alterparam start_g1_q = $dc_g1_q
let level = v(xdut.xmixer_q.g2)
set dc_g2_q = $&level
alterparam start_g2_q = $dc_g2_q
let level = v(xdut.xmixer_q.lgp)
set dc_lgp_q = $&level
alterparam start_lgp_q = $dc_lgp_q
let level = v(xdut.xmixer_q.lgn)
set dc_lgn_q = $&level
alterparam start_lgn_q = $dc_lgn_q
let level = v(xdut.vg_mix)
set dc_vg_mix = $&level
alterparam start_vg_mix = $dc_vg_mix
let level = v(xdut.vsw)
set dc_vsw = $&level
alterparam start_vsw = $dc_vsw
reset

* GATE LEVELS AFTER THE KICK
repeat 4
  tran 10p 2.05n 0
  meas tran window_mean avg v(xdut.xmixer_i.g1) from=0.41n to=2.05n > /dev/null
  let level = v(xdut.xmixer_i.g1)[0] - (window_mean - $dc_g1_i)
  alterparam start_g1_i = $&level
  meas tran window_mean avg v(xdut.xmixer_i.g2) from=0.41n to=2.05n > /dev/null
  let level = v(xdut.xmixer_i.g2)[0] - (window_mean - $dc_g2_i)
  alterparam start_g2_i = $&level
  meas tran window_mean avg v(xdut.xmixer_i.lgp) from=0.41n to=2.05n > /dev/null
  let level = v(xdut.xmixer_i.lgp)[0] - (window_mean - $dc_lgp_i)
  alterparam start_lgp_i = $&level
  meas tran window_mean avg v(xdut.xmixer_i.lgn) from=0.41n to=2.05n > /dev/null
  let level = v(xdut.xmixer_i.lgn)[0] - (window_mean - $dc_lgn_i)
  alterparam start_lgn_i = $&level
  meas tran window_mean avg v(xdut.xmixer_q.g1) from=0.41n to=2.05n > /dev/null
  let level = v(xdut.xmixer_q.g1)[0] - (window_mean - $dc_g1_q)
  alterparam start_g1_q = $&level
  meas tran window_mean avg v(xdut.xmixer_q.g2) from=0.41n to=2.05n > /dev/null
  let level = v(xdut.xmixer_q.g2)[0] - (window_mean - $dc_g2_q)
  alterparam start_g2_q = $&level
  meas tran window_mean avg v(xdut.xmixer_q.lgp) from=0.41n to=2.05n > /dev/null
  let level = v(xdut.xmixer_q.lgp)[0] - (window_mean - $dc_lgp_q)
  alterparam start_lgp_q = $&level
  meas tran window_mean avg v(xdut.xmixer_q.lgn) from=0.41n to=2.05n > /dev/null
  let level = v(xdut.xmixer_q.lgn)[0] - (window_mean - $dc_lgn_q)
  alterparam start_lgn_q = $&level
  reset
end
.endc
