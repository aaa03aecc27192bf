* Centre-tapped coil, pi model

* Each half runs from its end to the centre tap. The series loss and the
* shunt loss are both set to the element quality qe, which gives the half a
* one-port quality of exactly coil_q at f0 with the centre tap grounded.
.subckt coil p n ct params: l=0.8n f0=4e9 cp=20f
.param w0 = {6.283185307179586*f0}
.param qe = {coil_q*(1 + w0*w0*l*cp)/(1 - w0*w0*l*cp)}
.param rs = {w0*l/qe}
.param rsub = {1/(w0*cp*qe)}

* p half
lp p p_mid {l}
rp p_mid ct {rs}
cpp p p_sub {cp}
rpp p_sub 0 {rsub}

* n half
ln n n_mid {l}
rn n_mid ct {rs}
cpn n n_sub {cp}
rpn n_sub 0 {rsub}
.ends coil
