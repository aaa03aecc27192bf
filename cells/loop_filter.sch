v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
T {second-order loop filter} -100 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=45.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vzero}
T {5.9 kOhm, wide for low noise and matching} 40 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 100 0 1 {name=l3 lab=vzero}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C1a model=cap_cmim w=68.2u l=68.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l4 lab=vzero}
C {lab_pin.sym} 300 130 0 1 {name=l5 lab=vss}
T {C1 unit, 7 pF of seven} 340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 450 100 0 0 {name=C1b model=cap_cmim w=68.2u l=68.2u m=1 spiceprefix=X}
C {lab_pin.sym} 450 70 0 1 {name=l6 lab=vzero}
C {lab_pin.sym} 450 130 0 1 {name=l7 lab=vss}
T {C1 unit, 7 pF of seven} 490 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C1c model=cap_cmim w=68.2u l=68.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l8 lab=vzero}
C {lab_pin.sym} 600 130 0 1 {name=l9 lab=vss}
T {C1 unit, 7 pF of seven} 640 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 750 100 0 0 {name=C1d model=cap_cmim w=68.2u l=68.2u m=1 spiceprefix=X}
C {lab_pin.sym} 750 70 0 1 {name=l10 lab=vzero}
C {lab_pin.sym} 750 130 0 1 {name=l11 lab=vss}
T {C1 unit, 7 pF of seven} 790 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=C1e model=cap_cmim w=68.2u l=68.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l12 lab=vzero}
C {lab_pin.sym} 900 130 0 1 {name=l13 lab=vss}
T {C1 unit, 7 pF of seven} 940 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1050 100 0 0 {name=C1f model=cap_cmim w=68.2u l=68.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 70 0 1 {name=l14 lab=vzero}
C {lab_pin.sym} 1050 130 0 1 {name=l15 lab=vss}
T {C1 unit, 7 pF of seven} 1090 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=C1g model=cap_cmim w=68.2u l=68.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l16 lab=vzero}
C {lab_pin.sym} 1200 130 0 1 {name=l17 lab=vss}
T {C1 unit, 7 pF of seven} 1240 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=C2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} -200 70 0 1 {name=l18 lab=vctrl}
C {lab_pin.sym} -200 130 0 1 {name=l19 lab=vss}
T {C2, 1.0 pF, about 2 pF with the varactor load on vctrl} -160 140 0 0 0.15 0.15 {}
