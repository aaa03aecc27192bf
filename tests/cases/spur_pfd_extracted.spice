* pfd, extracted by Magic (shortened to one flop's input stage, in the form that signoff writes)
.subckt pfd ref fb up up_b dn dn_b vdd vss
X0 xup_clkneg ref vss vss sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 xup_clkneg ref vdd vdd sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
+ pre_layout=0
X2 xup_net5 xup_clkneg xup_net12 vss sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
Cw0 ref vss 1.2e-16
Cw1 xup_net5 xup_clkneg 3.5e-17
.ends pfd
