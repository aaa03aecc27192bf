v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {opin.sym} 1200 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RR w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rep}
T {about 50 uA into the replica} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l3 lab=rep}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=rep}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=vss}
T {one sixth of a clock device} 290 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CCP w=9u l=9u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=in_p}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=ck}
T {120 fF, about 6 times the clock gates, so the latches keep their clock to 8.2 GHz at slow} 550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CCN w=9u l=9u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=in_n}
C {lab_pin.sym} 780 30 0 0 {name=l10 lab=ckb}
T {120 fF, about 6 times the clock gates} 810 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RCP w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 lab=rep}
C {lab_pin.sym} 1040 30 0 0 {name=l12 lab=ck}
T {5 kohm bias feed} 1070 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RCN w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=rep}
C {lab_pin.sym} 1300 30 0 0 {name=l14 lab=ckb}
T {5 kohm bias feed} 1330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=sm}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=ck}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=vss}
T {0.35 mA at the replica density} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l19 lab=hm}
C {lab_pin.sym} 240 200 0 0 {name=l20 lab=ckb}
C {lab_pin.sym} 280 230 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l22 lab=vss}
T {0.35 mA at the replica density} 290 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l23 lab=mp}
C {lab_pin.sym} 500 200 0 0 {name=l24 lab=sp}
C {lab_pin.sym} 540 230 0 1 {name=l25 lab=sm}
C {lab_pin.sym} 540 200 0 1 {name=l26 lab=vss}
T {sense pair, settles in a quarter period} 550 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l27 lab=mn}
C {lab_pin.sym} 760 200 0 0 {name=l28 lab=sn}
C {lab_pin.sym} 800 230 0 1 {name=l29 lab=sm}
C {lab_pin.sym} 800 200 0 1 {name=l30 lab=vss}
T {sense pair, settles in a quarter period} 810 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l31 lab=mn}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=mp}
C {lab_pin.sym} 1060 230 0 1 {name=l33 lab=hm}
C {lab_pin.sym} 1060 200 0 1 {name=l34 lab=vss}
T {hold gain above 2 at slow} 1070 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l35 lab=mp}
C {lab_pin.sym} 1280 200 0 0 {name=l36 lab=mn}
C {lab_pin.sym} 1320 230 0 1 {name=l37 lab=hm}
C {lab_pin.sym} 1320 200 0 1 {name=l38 lab=vss}
T {hold gain above 2 at slow} 1330 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M7 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l39 lab=ss}
C {lab_pin.sym} -20 400 0 0 {name=l40 lab=ckb}
C {lab_pin.sym} 20 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l42 lab=vss}
T {0.35 mA at the replica density} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=M8 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l43 lab=hs}
C {lab_pin.sym} 240 400 0 0 {name=l44 lab=ck}
C {lab_pin.sym} 280 430 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l46 lab=vss}
T {0.35 mA at the replica density} 290 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l47 lab=sn}
C {lab_pin.sym} 500 400 0 0 {name=l48 lab=mp}
C {lab_pin.sym} 540 430 0 1 {name=l49 lab=ss}
C {lab_pin.sym} 540 400 0 1 {name=l50 lab=vss}
T {sense pair, settles in a quarter period} 550 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l51 lab=sp}
C {lab_pin.sym} 760 400 0 0 {name=l52 lab=mn}
C {lab_pin.sym} 800 430 0 1 {name=l53 lab=ss}
C {lab_pin.sym} 800 400 0 1 {name=l54 lab=vss}
T {sense pair, settles in a quarter period} 810 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=M11 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l55 lab=sp}
C {lab_pin.sym} 1020 400 0 0 {name=l56 lab=sn}
C {lab_pin.sym} 1060 430 0 1 {name=l57 lab=hs}
C {lab_pin.sym} 1060 400 0 1 {name=l58 lab=vss}
T {hold gain above 2 at slow} 1070 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l59 lab=sn}
C {lab_pin.sym} 1280 400 0 0 {name=l60 lab=sp}
C {lab_pin.sym} 1320 430 0 1 {name=l61 lab=hs}
C {lab_pin.sym} 1320 400 0 1 {name=l62 lab=vss}
T {hold gain above 2 at slow} 1330 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l64 lab=mp}
T {1.6 kohm, 0.45 V swing} 30 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 600 0 0 {name=R2 w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 260 630 0 0 {name=l66 lab=mn}
T {1.6 kohm, 0.45 V swing} 290 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=R3 w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 520 630 0 0 {name=l68 lab=sp}
T {1.6 kohm, 0.45 V swing} 550 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=R4 w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 780 630 0 0 {name=l70 lab=sn}
T {1.6 kohm, 0.45 V swing} 810 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=CA w=5u l=5u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l71 lab=sp}
C {lab_pin.sym} 1040 630 0 0 {name=l72 lab=g1}
T {40 fF, little loss into the gate} 1070 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=RA w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l73 lab=rep}
C {lab_pin.sym} 1300 630 0 0 {name=l74 lab=g1}
T {10 kohm bias feed} 1330 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MCA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l75 lab=c1}
C {lab_pin.sym} -20 800 0 0 {name=l76 lab=g1}
C {lab_pin.sym} 20 830 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l78 lab=vss}
T {Common source at the replica density, 0.2 mA at rest. An inverter at its trip point has a gain near one at 4 GHz at slow.} 30 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=RLA w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 260 830 0 0 {name=l80 lab=c1}
T {2.6 kohm, 0.44 V at c1 at slow} 290 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=CB w=5u l=5u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l81 lab=sn}
C {lab_pin.sym} 520 830 0 0 {name=l82 lab=gb}
T {balances the load on sp} 550 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 800 0 0 {name=RB w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 770 0 0 {name=l83 lab=rep}
C {lab_pin.sym} 780 830 0 0 {name=l84 lab=gb}
T {10 kohm bias feed} 810 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MCB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l86 lab=gb}
C {lab_pin.sym} 1060 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l88 lab=vss}
T {gate load as MCA, no current} 1070 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=CC w=5u l=5u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l89 lab=c1}
C {lab_pin.sym} 1300 830 0 0 {name=l90 lab=g2}
T {40 fF, little loss into the gate} 1330 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RC w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l91 lab=rep}
C {lab_pin.sym} 0 1030 0 0 {name=l92 lab=g2}
T {10 kohm bias feed} 30 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MCC l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l93 lab=c2}
C {lab_pin.sym} 240 1000 0 0 {name=l94 lab=g2}
C {lab_pin.sym} 280 1030 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 280 1000 0 1 {name=l96 lab=vss}
T {second common source, gain near 1.4 at 4 GHz at slow} 290 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=RLC w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 520 1030 0 0 {name=l98 lab=c2}
T {2.6 kohm} 550 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1000 0 0 {name=CD w=5u l=5u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 780 970 0 0 {name=l99 lab=c2}
C {lab_pin.sym} 780 1030 0 0 {name=l100 lab=g3}
T {40 fF, little loss into the gate} 810 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1000 0 0 {name=RD w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 970 0 0 {name=l101 lab=rep}
C {lab_pin.sym} 1040 1030 0 0 {name=l102 lab=g3}
T {10 kohm bias feed} 1070 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MCD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l103 lab=c3}
C {lab_pin.sym} 1280 1000 0 0 {name=l104 lab=g3}
C {lab_pin.sym} 1320 1030 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1320 1000 0 1 {name=l106 lab=vss}
T {third common source} 1330 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RLD w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 0 1230 0 0 {name=l108 lab=c3}
T {2.6 kohm} 30 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1200 0 0 {name=CF w=5u l=5u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l109 lab=c3}
C {lab_pin.sym} 260 1230 0 0 {name=l110 lab=g4}
T {40 fF, little loss into the gate} 290 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=RG4 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l111 lab=rep}
C {lab_pin.sym} 520 1230 0 0 {name=l112 lab=g4}
T {10 kohm bias feed} 550 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MCF l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l113 lab=c4}
C {lab_pin.sym} 760 1200 0 0 {name=l114 lab=g4}
C {lab_pin.sym} 800 1230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 800 1200 0 1 {name=l116 lab=vss}
T {fourth common source} 810 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=RLF w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1040 1230 0 0 {name=l118 lab=c4}
T {2.6 kohm} 1070 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MIP1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 1 {name=l119 lab=e}
C {lab_pin.sym} 1280 1200 0 0 {name=l120 lab=c4}
C {lab_pin.sym} 1320 1170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1320 1200 0 1 {name=l122 lab=vdd}
T {squares c4} 1330 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l123 lab=e}
C {lab_pin.sym} -20 1400 0 0 {name=l124 lab=c4}
C {lab_pin.sym} 20 1430 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l126 lab=vss}
T {squares c4} 30 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=MFP l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1430 0 1 {name=l127 lab=f}
C {lab_pin.sym} 240 1400 0 0 {name=l128 lab=e}
C {lab_pin.sym} 280 1370 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 280 1400 0 1 {name=l130 lab=vdd}
T {taper to the clock driver, fan-out near 2 for sharp edges at slow} 290 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MFN l=0.13u w=1.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l131 lab=f}
C {lab_pin.sym} 500 1400 0 0 {name=l132 lab=e}
C {lab_pin.sym} 540 1430 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 540 1400 0 1 {name=l134 lab=vss}
T {Weaker than half of MFP, with MDN, to centre the out duty between slow (0.56) and slow-cold (0.45). With 2 um it fell to 0.31 at slow-cold and the first 2/3 cell miscounted.} 550 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MED l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l135 lab=f}
C {lab_pin.sym} 760 1400 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 800 1430 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 800 1400 0 1 {name=l138 lab=vss}
T {Pulls f weakly low, so out rests low at DC and the 2/3 cells have an operating point. About 1 uA, small beside the stage.} 810 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=MGP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l139 lab=g}
C {lab_pin.sym} 1020 1400 0 0 {name=l140 lab=f}
C {lab_pin.sym} 1060 1370 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1060 1400 0 1 {name=l142 lab=vdd}
T {taper to the clock driver} 1070 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MGN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l143 lab=g}
C {lab_pin.sym} 1280 1400 0 0 {name=l144 lab=f}
C {lab_pin.sym} 1320 1430 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1320 1400 0 1 {name=l146 lab=vss}
T {taper to the clock driver} 1330 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MDP l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l147 lab=out}
C {lab_pin.sym} -20 1600 0 0 {name=l148 lab=g}
C {lab_pin.sym} 20 1570 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l150 lab=vdd}
T {drives the first 2/3 clock, whose TSPC stages need edges under 60 ps} 30 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MDN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l151 lab=out}
C {lab_pin.sym} 240 1600 0 0 {name=l152 lab=g}
C {lab_pin.sym} 280 1630 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 280 1600 0 1 {name=l154 lab=vss}
T {0.4 of MDP, with MFN, for the out duty near one half at slow and slow-cold} 290 1530 0 0 0.2 0.2 {}
C {capa.sym} 520 1600 0 0 {name=C1 value=1f m=1}
C {lab_pin.sym} 520 1570 0 0 {name=l155 lab=mp}
C {lab_pin.sym} 520 1630 0 0 {name=l156 lab=vss}
T {wire load} 550 1530 0 0 0.2 0.2 {}
C {capa.sym} 780 1600 0 0 {name=C2 value=1f m=1}
C {lab_pin.sym} 780 1570 0 0 {name=l157 lab=mn}
C {lab_pin.sym} 780 1630 0 0 {name=l158 lab=vss}
T {wire load} 810 1530 0 0 0.2 0.2 {}
C {capa.sym} 1040 1600 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} 1040 1570 0 0 {name=l159 lab=sp}
C {lab_pin.sym} 1040 1630 0 0 {name=l160 lab=vss}
T {wire load} 1070 1530 0 0 0.2 0.2 {}
C {capa.sym} 1300 1600 0 0 {name=C4 value=1f m=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l161 lab=sn}
C {lab_pin.sym} 1300 1630 0 0 {name=l162 lab=vss}
T {wire load} 1330 1530 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=C5 value=1f m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l163 lab=c1}
C {lab_pin.sym} 0 1830 0 0 {name=l164 lab=vss}
T {wire load} 30 1730 0 0 0.2 0.2 {}
C {capa.sym} 260 1800 0 0 {name=C6 value=1f m=1}
C {lab_pin.sym} 260 1770 0 0 {name=l165 lab=c2}
C {lab_pin.sym} 260 1830 0 0 {name=l166 lab=vss}
T {wire load} 290 1730 0 0 0.2 0.2 {}
C {capa.sym} 520 1800 0 0 {name=C7 value=3f m=1}
C {lab_pin.sym} 520 1770 0 0 {name=l167 lab=out}
C {lab_pin.sym} 520 1830 0 0 {name=l168 lab=vss}
T {wire load} 550 1730 0 0 0.2 0.2 {}
C {capa.sym} 780 1800 0 0 {name=C8 value=2f m=1}
C {lab_pin.sym} 780 1770 0 0 {name=l169 lab=ck}
C {lab_pin.sym} 780 1830 0 0 {name=l170 lab=vss}
T {wire load} 810 1730 0 0 0.2 0.2 {}
C {capa.sym} 1040 1800 0 0 {name=C9 value=2f m=1}
C {lab_pin.sym} 1040 1770 0 0 {name=l171 lab=ckb}
C {lab_pin.sym} 1040 1830 0 0 {name=l172 lab=vss}
T {wire load} 1070 1730 0 0 0.2 0.2 {}
C {capa.sym} 1300 1800 0 0 {name=C10 value=1f m=1}
C {lab_pin.sym} 1300 1770 0 0 {name=l173 lab=e}
C {lab_pin.sym} 1300 1830 0 0 {name=l174 lab=vss}
T {wire load} 1330 1730 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=C11 value=1f m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l175 lab=c3}
C {lab_pin.sym} 0 2030 0 0 {name=l176 lab=vss}
T {wire load} 30 1930 0 0 0.2 0.2 {}
C {capa.sym} 260 2000 0 0 {name=C12 value=1f m=1}
C {lab_pin.sym} 260 1970 0 0 {name=l177 lab=f}
C {lab_pin.sym} 260 2030 0 0 {name=l178 lab=vss}
T {wire load} 290 1930 0 0 0.2 0.2 {}
C {capa.sym} 520 2000 0 0 {name=C13 value=1f m=1}
C {lab_pin.sym} 520 1970 0 0 {name=l179 lab=c4}
C {lab_pin.sym} 520 2030 0 0 {name=l180 lab=vss}
T {wire load} 550 1930 0 0 0.2 0.2 {}
C {capa.sym} 780 2000 0 0 {name=C14 value=1f m=1}
C {lab_pin.sym} 780 1970 0 0 {name=l181 lab=g}
C {lab_pin.sym} 780 2030 0 0 {name=l182 lab=vss}
T {wire load} 810 1930 0 0 0.2 0.2 {}
