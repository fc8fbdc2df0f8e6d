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
* available power of one tone. The blocker sits at LO+40 MHz and follows blk_en.
.subckt rfsource src_p src_n blk_en vss ptone=-40 f1=2.465g a1=1 f2=2.485g a2=0 pblocker=-35 fblocker=2.48g vlogic=1.2
.param e1={a1*sqrt(8*100*1e-3*pow(10, ptone/10))/2}
.param e2={a2*sqrt(8*100*1e-3*pow(10, ptone/10))/2}
.param eb={sqrt(8*100*1e-3*pow(10, pblocker/10))/2}
bemf_p ep vss v = {e1}*sin(2*pi*{f1}*time) + {e2}*sin(2*pi*{f2}*time) + {eb}*v(blk_en, vss)/{vlogic}*sin(2*pi*{fblocker}*time)
bemf_n en vss v = -v(ep, vss)
rs_p ep src_p 50
rs_n en src_n 50
.ends rfsource

* BASEBAND LOAD
.subckt bbload a vss
xc a vss cap_cmim w=44.5u l=44.5u   $ 3.0 pF
.ends bbload

* REFERENCE CURRENT
.subckt refsource out vdd
iref vdd out 20u
rpar vdd out 1meg
.ends refsource

* LOGIC DRIVER
* A static or stepped logic level behind 200 ohm of driver resistance.
.subckt logic out vss level=0
vlevel drive vss {level}
rdrive drive out 200
.ends logic
