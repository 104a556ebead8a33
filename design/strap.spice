* Drawn strap as its estimated partial inductance in series with its resistance
.subckt strap a b ind=1p res=0.01
l1 a mid {ind}   $ value set by each instance (make straps)
r1 mid b {res}
.ends strap
