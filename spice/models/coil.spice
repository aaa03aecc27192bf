* coil test
.subckt coil_probe a b
R1 a b 1
.ends
