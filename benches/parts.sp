* QUADRATURE LO
* Four 50 ohm sources with trapezoidal edges; Q is a quarter period late, so Q lags I by 90 degrees.
.subckt quadlo lo_ip lo_in lo_qp lo_qn vss flo=2.44g swing=0.65 edge=40p
.param period={1/flo}
vip sip vss pulse(0 {swing} 0 {edge} {edge} {period/2-edge} {period})
vin sin vss pulse({swing} 0 0 {edge} {edge} {period/2-edge} {period})
vqp sqp vss pulse(0 {swing} {period/4} {edge} {edge} {period/2-edge} {period})
vqn sqn vss pulse({swing} 0 {period/4} {edge} {edge} {period/2-edge} {period})
rip sip lo_ip 50
rin sin lo_in 50
rqp sqp lo_qp 50
rqn sqn lo_qn 50
.ends quadlo

* RF SOURCE
* 100 ohm differential. Each tone's emf is sqrt(8 R P) peak across the pair, so P is the
* available power of one tone. The blocker sits at LO+40 MHz, starts at phase bphase (degrees)
* and follows blk_en.
.subckt rfsource src_p src_n blk_en vss ptone=-40 f1=2.465g a1=1 f2=2.485g a2=0 pblocker=-35 fblocker=2.48g bphase=0 vlogic=1.2
.param e1={a1*sqrt(8*100*1e-3*pow(10, ptone/10))/2}
.param e2={a2*sqrt(8*100*1e-3*pow(10, ptone/10))/2}
.param eb={sqrt(8*100*1e-3*pow(10, pblocker/10))/2}
bemf_p ep vss v = {e1}*sin(2*pi*{f1}*time) + {e2}*sin(2*pi*{f2}*time) + {eb}*v(blk_en, vss)/{vlogic}*sin(2*pi*{fblocker}*time + {bphase*pi/180})
bemf_n en vss v = -v(ep, vss)
rs_p ep src_p 50
rs_n en src_n 50
.ends rfsource

* BASEBAND LOAD
.subckt bbload a vss
xc a vss cap_cmim w=44.5u l=44.5u   $ 3.0 pF
.ends bbload

* REFERENCE CURRENT
* step raises the current by that fraction at tstep, over 10 ns.
.subckt refsource out vdd step=0 tstep=1
iref vdd out pwl(0 20u {tstep} 20u {tstep+10n} {20u*(1+step)})
rpar vdd out 1meg
.ends refsource

* LOGIC DRIVER
* A static or stepped logic level behind 200 ohm of driver resistance.
.subckt logic out vss level=0
vlevel drive vss {level}
rdrive drive out 200
.ends logic

* STATIC CONTROLS
* Every control input of sapiq behind a logic driver. A trim code is a sign (0 shunts the
* p load, 1 the n load) and a magnitude of 0 to 31. az is held high while the sense path is
* idle, so the preamp's storage nodes sit at a defined level. With az low they float, and the
* operating point at ss_cold needed ngspice's transient fallback.
.subckt controls trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3
+ trim_q4 trim_q5 cal_en sel_q az clk blk_en vss
+ sign_i=0 mag_i=0 sign_q=0 mag_q=0 cal=0 sel=0 autozero=1 blocker=0 vlogic=1.2
.param b0i={floor(mag_i/1)-2*floor(mag_i/2)} b1i={floor(mag_i/2)-2*floor(mag_i/4)}
.param b2i={floor(mag_i/4)-2*floor(mag_i/8)} b3i={floor(mag_i/8)-2*floor(mag_i/16)}
.param b4i={floor(mag_i/16)-2*floor(mag_i/32)}
.param b0q={floor(mag_q/1)-2*floor(mag_q/2)} b1q={floor(mag_q/2)-2*floor(mag_q/4)}
.param b2q={floor(mag_q/4)-2*floor(mag_q/8)} b3q={floor(mag_q/8)-2*floor(mag_q/16)}
.param b4q={floor(mag_q/16)-2*floor(mag_q/32)}
xti0 trim_i0 vss logic level={b0i*vlogic}
xti1 trim_i1 vss logic level={b1i*vlogic}
xti2 trim_i2 vss logic level={b2i*vlogic}
xti3 trim_i3 vss logic level={b3i*vlogic}
xti4 trim_i4 vss logic level={b4i*vlogic}
xti5 trim_i5 vss logic level={sign_i*vlogic}
xtq0 trim_q0 vss logic level={b0q*vlogic}
xtq1 trim_q1 vss logic level={b1q*vlogic}
xtq2 trim_q2 vss logic level={b2q*vlogic}
xtq3 trim_q3 vss logic level={b3q*vlogic}
xtq4 trim_q4 vss logic level={b4q*vlogic}
xtq5 trim_q5 vss logic level={sign_q*vlogic}
xcal cal_en vss logic level={cal*vlogic}
xsel sel_q vss logic level={sel*vlogic}
xaz az vss logic level={autozero*vlogic}
xclk clk vss logic level=0
xblk blk_en vss logic level={blocker*vlogic}
.ends controls
