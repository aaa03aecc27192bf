v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=ibias}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=bank4}
C {ipin.sym} -600 -80 0 0 {name=p8 lab=bank3}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tank_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {cross-coupled pair, narrow to leave the 1.2 nH section its tuning capacitance} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=tank_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=tank_p}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {cross-coupled pair, as M1} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.5u w=26.6u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {tail at code 0, 13 times the reference, with legs for bank4 and bank3} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {mirror diode for the 50 uA reference} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {passes the mirror gate when enabled} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=gate}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {cuts the tail when disabled} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=en_b}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {enable inverter} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l29 lab=en_b}
C {lab_pin.sym} 280 220 0 0 {name=l30 lab=en}
C {lab_pin.sym} 320 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 220 0 1 {name=l32 lab=vss}
T {enable inverter} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 220 0 0 {name=CG model=cap_cmim w=11.49e-6 l=11.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 190 0 0 {name=l33 lab=gate}
C {lab_pin.sym} 600 250 0 0 {name=l34 lab=vss}
T {filters tail noise and the tank kick through M3} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=M9 l=0.5u w=5.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=lM9d lab=leg4}
C {lab_pin.sym} 880 220 0 0 {name=lM9g lab=gate}
C {lab_pin.sym} 920 250 0 1 {name=lM9s lab=vss}
C {lab_pin.sym} 920 220 0 1 {name=lM9b lab=vss}
T {tail leg for bank4, lifts the tail where the bank's codes lower the tank resistance} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=M10 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=lM10d lab=tail}
C {lab_pin.sym} 1180 220 0 0 {name=lM10g lab=bank4}
C {lab_pin.sym} 1220 250 0 1 {name=lM10s lab=leg4}
C {lab_pin.sym} 1220 220 0 1 {name=lM10b lab=vss}
T {leg switch, drops under 30 mV} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=M11 l=0.5u w=2.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=lM11d lab=leg3}
C {lab_pin.sym} 1480 220 0 0 {name=lM11g lab=gate}
C {lab_pin.sym} 1520 250 0 1 {name=lM11s lab=vss}
C {lab_pin.sym} 1520 220 0 1 {name=lM11b lab=vss}
T {tail leg for bank3, as M9} 1540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M12 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=lM12d lab=tail}
C {lab_pin.sym} -20 440 0 0 {name=lM12g lab=bank3}
C {lab_pin.sym} 20 470 0 1 {name=lM12s lab=leg3}
C {lab_pin.sym} 20 440 0 1 {name=lM12b lab=vss}
T {leg switch, as M10} 40 370 0 0 0.2 0.2 {}
