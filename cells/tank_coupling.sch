v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=a_p}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=a_n}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=b_p}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=b_n}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=7.00e-6 l=7.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b_p}
T {coupling, 75 fF, light so that each mode stays in its own section} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CCN model=cap_cmim w=7.00e-6 l=7.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=a_n}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=b_n}
T {coupling, as CCP} 340 -70 0 0 0.2 0.2 {}
