* Lumped coil, Q 15 at 2.44 GHz

.subckt coil a b l=1n
* series loss sets Q = 15 at 2.44 GHz; the resistor carries the coil's thermal noise
L1 a mid {l}
R1 mid b {2*3.14159265*2.44e9*l/15}
.ends coil
