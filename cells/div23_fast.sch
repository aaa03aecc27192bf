v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=p}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=mod_in}
C {opin.sym} 1200 -280 0 0 {name=p4 lab=mod_out}
C {opin.sym} 1200 -240 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static program input} 30 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static program input} 290 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=p}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MA1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up, 1.6x for 3.85 GHz} 550 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=ua}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ab}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MA2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MA1} 810 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=ub}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=mb}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MA3 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MA1} 1070 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=ua}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 lab=ub}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MA0 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MA1} 1330 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=n1a}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=ua}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MA11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two-high pull-down} 30 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=n1a}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=ab}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=xa}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MA12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MA11} 290 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=xa}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=mb}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MA13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MA11} 550 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=xa}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MA4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges n2a in the low half} 810 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=n2a}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 800 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MA5 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Evaluates n2a early in the high half. Wider than the other stages, so a clock edge of 100 ps at slow still gives a clean evaluation.} 1070 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=n2a}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=n1a}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=n2as}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MA6 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MA5} 1330 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=n2as}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MA7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives ab into the output inverter} 30 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=ab}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=n2a}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MA8 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down, full swing on ab} 290 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 370 0 1 {name=l53 lab=ab}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 280 430 0 1 {name=l55 lab=abs}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MA9 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MA8} 550 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 370 0 1 {name=l57 lab=abs}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=n2a}
C {lab_pin.sym} 540 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MAOP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the next cell clock and flop M} 810 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 430 0 1 {name=l61 lab=out}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=ab}
C {lab_pin.sym} 800 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 800 400 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MAON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MAOP} 1070 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 370 0 1 {name=l65 lab=out}
C {lab_pin.sym} 1020 400 0 0 {name=l66 lab=ab}
C {lab_pin.sym} 1060 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MM1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MA1} 1330 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 430 0 1 {name=l69 lab=um}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=out}
C {lab_pin.sym} 1320 370 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 400 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MM2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MA1} 30 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=um}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=mod_in}
C {lab_pin.sym} 20 570 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MM0 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MA1} 290 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 630 0 1 {name=l77 lab=n1m}
C {lab_pin.sym} 240 600 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 280 570 0 1 {name=l79 lab=um}
C {lab_pin.sym} 280 600 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MM11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MA11} 550 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 570 0 1 {name=l81 lab=n1m}
C {lab_pin.sym} 500 600 0 0 {name=l82 lab=out}
C {lab_pin.sym} 540 630 0 1 {name=l83 lab=xm}
C {lab_pin.sym} 540 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MM12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MA11} 810 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 570 0 1 {name=l85 lab=xm}
C {lab_pin.sym} 760 600 0 0 {name=l86 lab=mod_in}
C {lab_pin.sym} 800 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MM4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MA4} 1070 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 630 0 1 {name=l89 lab=n2m}
C {lab_pin.sym} 1020 600 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1060 570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 600 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MM5 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MA5} 1330 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 570 0 1 {name=l93 lab=n2m}
C {lab_pin.sym} 1280 600 0 0 {name=l94 lab=n1m}
C {lab_pin.sym} 1320 630 0 1 {name=l95 lab=n2ms}
C {lab_pin.sym} 1320 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MM6 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MA5} 30 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=n2ms}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MM7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MA7} 290 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 830 0 1 {name=l101 lab=mb}
C {lab_pin.sym} 240 800 0 0 {name=l102 lab=n2m}
C {lab_pin.sym} 280 770 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 280 800 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MM8 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MA8} 550 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 770 0 1 {name=l105 lab=mb}
C {lab_pin.sym} 500 800 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 540 830 0 1 {name=l107 lab=mbs}
C {lab_pin.sym} 540 800 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MM9 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MA8} 810 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 770 0 1 {name=l109 lab=mbs}
C {lab_pin.sym} 760 800 0 0 {name=l110 lab=n2m}
C {lab_pin.sym} 800 830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 800 800 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MMOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds the retiming latch} 1070 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 830 0 1 {name=l113 lab=mr}
C {lab_pin.sym} 1020 800 0 0 {name=l114 lab=mb}
C {lab_pin.sym} 1060 770 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MMON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MMOP} 1330 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 770 0 1 {name=l117 lab=mr}
C {lab_pin.sym} 1280 800 0 0 {name=l118 lab=mb}
C {lab_pin.sym} 1320 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l120 lab=vss}
C {capa.sym} 0 1000 0 0 {name=C1 value=0.5f m=1}
C {lab_pin.sym} 0 970 0 0 {name=l121 lab=ab}
C {lab_pin.sym} 0 1030 0 0 {name=l122 lab=vss}
T {wire load} 30 930 0 0 0.2 0.2 {}
C {capa.sym} 260 1000 0 0 {name=C2 value=0.5f m=1}
C {lab_pin.sym} 260 970 0 0 {name=l123 lab=mb}
C {lab_pin.sym} 260 1030 0 0 {name=l124 lab=vss}
T {wire load} 290 930 0 0 0.2 0.2 {}
C {capa.sym} 520 1000 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} 520 970 0 0 {name=l125 lab=out}
C {lab_pin.sym} 520 1030 0 0 {name=l126 lab=vss}
T {wire load} 550 930 0 0 0.2 0.2 {}
C {capa.sym} 780 1000 0 0 {name=C4 value=2f m=1}
C {lab_pin.sym} 780 970 0 0 {name=l127 lab=mod_out}
C {lab_pin.sym} 780 1030 0 0 {name=l128 lab=vss}
T {wire load} 810 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MLA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch input, open while clk is low} 30 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l400 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l401 lab=mr}
C {lab_pin.sym} 20 1230 0 1 {name=l402 lab=la}
C {lab_pin.sym} 20 1200 0 1 {name=l403 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MLB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MLA} 290 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1170 0 1 {name=l404 lab=la}
C {lab_pin.sym} 240 1200 0 0 {name=l405 lab=clk}
C {lab_pin.sym} 280 1230 0 1 {name=l406 lab=lx}
C {lab_pin.sym} 280 1200 0 1 {name=l407 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MLC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges lx while clk is high} 550 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1170 0 1 {name=l408 lab=lx}
C {lab_pin.sym} 500 1200 0 0 {name=l409 lab=mr}
C {lab_pin.sym} 540 1230 0 1 {name=l410 lab=vss}
C {lab_pin.sym} 540 1200 0 1 {name=l411 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MLD l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives mod_out and its wire} 810 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1170 0 1 {name=l412 lab=vdd}
C {lab_pin.sym} 760 1200 0 0 {name=l413 lab=lx}
C {lab_pin.sym} 800 1230 0 1 {name=l414 lab=lb}
C {lab_pin.sym} 800 1200 0 1 {name=l415 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MLE l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MLD} 1070 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1170 0 1 {name=l416 lab=lb}
C {lab_pin.sym} 1020 1200 0 0 {name=l417 lab=clk}
C {lab_pin.sym} 1060 1230 0 1 {name=l418 lab=mod_out}
C {lab_pin.sym} 1060 1200 0 1 {name=l419 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MLF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls mod_out low} 1330 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1170 0 1 {name=l420 lab=mod_out}
C {lab_pin.sym} 1280 1200 0 0 {name=l421 lab=lx}
C {lab_pin.sym} 1320 1230 0 1 {name=l422 lab=vss}
C {lab_pin.sym} 1320 1200 0 1 {name=l423 lab=vss}
T {Retime mod_out to the falling clock edge. The faster cell then samples it one output period late, which gives the swallow loop a full output period instead of one clock.} 0 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MKA l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l500 lab=vdd}
C {lab_pin.sym} 1540 1200 0 0 {name=l501 lab=vss}
C {lab_pin.sym} 1580 1230 0 1 {name=l502 lab=ab}
C {lab_pin.sym} 1580 1200 0 1 {name=l503 lab=vdd}
T {holds ab high at DC, 0.3 uA} 1590 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1200 0 0 {name=MKM l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 1 {name=l504 lab=vdd}
C {lab_pin.sym} 1800 1200 0 0 {name=l505 lab=vss}
C {lab_pin.sym} 1840 1230 0 1 {name=l506 lab=mb}
C {lab_pin.sym} 1840 1200 0 1 {name=l507 lab=vdd}
T {same as MKA} 1850 1130 0 0 0.2 0.2 {}
T {Weak pull-ups give the stage-3 nodes a DC level while clk is low, so the chain has an operating point with every clock low.} 1560 1080 0 0 0.2 0.2 {}
