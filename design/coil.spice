* Lumped coil with Q = 15 at 28 GHz
.subckt coil a b ind=100p
.param q=15 f0=28e9
l1 a mid {ind}   $ value set by each instance
* series loss fixed at the 28 GHz value
r1 mid b {6.283185307*f0*ind/q}
.ends coil
