* lumped coil, q = 15 at 30 ghz
.subckt coil a b l=100p
l1 a mid {l}
r1 mid b {6.283185307*30e9*l/15}
.ends coil
