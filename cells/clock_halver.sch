v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} 1200 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=a}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=n2s}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=n2s}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=qb}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=qb}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=qbs}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=qbs}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=q}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 800 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=q}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MDP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1320 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=q}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
C {capa.sym} 260 400 0 0 {name=C1 value=0.3f m=1}
C {lab_pin.sym} 260 370 0 0 {name=l53 lab=n1}
C {lab_pin.sym} 260 430 0 0 {name=l54 lab=vss}
T {wire load} 290 330 0 0 0.2 0.2 {}
C {capa.sym} 520 400 0 0 {name=C2 value=0.3f m=1}
C {lab_pin.sym} 520 370 0 0 {name=l55 lab=n2}
C {lab_pin.sym} 520 430 0 0 {name=l56 lab=vss}
T {wire load} 550 330 0 0 0.2 0.2 {}
C {capa.sym} 780 400 0 0 {name=C3 value=0.5f m=1}
C {lab_pin.sym} 780 370 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 780 430 0 0 {name=l58 lab=vss}
T {wire load} 810 330 0 0 0.2 0.2 {}
C {capa.sym} 1040 400 0 0 {name=C4 value=5f m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l59 lab=out}
C {lab_pin.sym} 1040 430 0 0 {name=l60 lab=vss}
T {wire load} 1070 330 0 0 0.2 0.2 {}
T {stage-1 pull-up on qb, 1 um, 600 MHz is easy} 30 -70 0 0 0.2 0.2 {}
T {clocked stage-1 pull-up, as M1} 290 -70 0 0 0.2 0.2 {}
T {stage-1 pull-down, half of M1} 550 -70 0 0 0.2 0.2 {}
T {stage-2 precharge, holds n2 for 5 ns at 100 MHz} 810 -70 0 0 0.2 0.2 {}
T {stage-2 evaluate, 0.6 um} 1070 -70 0 0 0.2 0.2 {}
T {stage-2 clocked foot, as M5} 1330 -70 0 0 0.2 0.2 {}
T {stage-3 pull-up of qb, 1 um} 30 130 0 0 0.2 0.2 {}
T {stage-3 clocked device, 0.6 um} 290 130 0 0 0.2 0.2 {}
T {stage-3 foot, as M8} 550 130 0 0 0.2 0.2 {}
T {inverts qb, 1 um} 810 130 0 0 0.2 0.2 {}
T {pull-down, half of MOP} 1070 130 0 0 0.2 0.2 {}
T {drives the logic clock pin} 1330 130 0 0 0.2 0.2 {}
T {output pull-down, half of MDP} 30 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1300 400 0 0 {name=xiso VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1260 400 0 0 {name=l60 lab=in}
C {lab_pin.sym} 1340 400 0 1 {name=l61 lab=ck}
T {Isolates in from the TSPC, whose gate load changes with its state. Without it the fb edge at the phase detector moved with the halver's state.} 1240 330 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=C5 value=1f m=1}
C {lab_pin.sym} 0 570 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 0 630 0 0 {name=l63 lab=vss}
T {wire load} 30 530 0 0 0.2 0.2 {}
