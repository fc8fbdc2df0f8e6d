.subckt coil a b l=1n q=8
* series loss sets Q at 2.44 GHz
lcoil a mid {l}
rloss mid b {2*3.14159265*2.44e9*l/q}
.ends coil
