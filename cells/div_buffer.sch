v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=low_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=low_n}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=high_p}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=high_n}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=band}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ibias}
C {opin.sym} 1200 -160 0 0 {name=p7 lab=out}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=band_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {low band enable} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=band_b}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=band}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {50 uA reference diode} 550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RG1 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 780 30 0 0 {name=l14 lab=vg}
T {divider to 0.85 V} 810 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RG2 w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 lab=vg}
C {lab_pin.sym} 1040 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CILP w=6u l=6u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=low_p}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=low_pg}
T {about 55 fF, 5 fF in series seen by the tank} 1330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RILP w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l19 lab=vg}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=low_pg}
T {10 kohm gate feed} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=CILN w=6u l=6u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l21 lab=low_n}
C {lab_pin.sym} 260 230 0 0 {name=l22 lab=low_ng}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RILN w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l23 lab=vg}
C {lab_pin.sym} 520 230 0 0 {name=l24 lab=low_ng}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MGL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l25 lab=gl}
C {lab_pin.sym} 760 200 0 0 {name=l26 lab=band}
C {lab_pin.sym} 800 170 0 1 {name=l27 lab=ibias}
C {lab_pin.sym} 800 200 0 1 {name=l28 lab=vdd}
T {passes the mirror gate} 810 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MOL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l29 lab=gl}
C {lab_pin.sym} 1020 200 0 0 {name=l30 lab=band}
C {lab_pin.sym} 1060 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l32 lab=vss}
T {grounds the idle tail} 1070 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MTL l=0.5u w=12u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l33 lab=tl}
C {lab_pin.sym} 1280 200 0 0 {name=l34 lab=gl}
C {lab_pin.sym} 1320 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l36 lab=vss}
T {0.6 mA tail} 1330 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MPL l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=outn}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=low_pg}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=tl}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=vss}
T {switches fully on 0.4 V} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MNL l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 240 400 0 0 {name=l42 lab=low_ng}
C {lab_pin.sym} 280 430 0 1 {name=l43 lab=tl}
C {lab_pin.sym} 280 400 0 1 {name=l44 lab=vss}
T {same as its partner} 290 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=CIHP w=6u l=6u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l45 lab=high_p}
C {lab_pin.sym} 520 430 0 0 {name=l46 lab=high_pg}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=RIHP w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 0 {name=l47 lab=vg}
C {lab_pin.sym} 780 430 0 0 {name=l48 lab=high_pg}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=CIHN w=6u l=6u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l49 lab=high_n}
C {lab_pin.sym} 1040 430 0 0 {name=l50 lab=high_ng}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RIHN w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l51 lab=vg}
C {lab_pin.sym} 1300 430 0 0 {name=l52 lab=high_ng}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MGH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l53 lab=gh}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=band_b}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=ibias}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MOH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l57 lab=gh}
C {lab_pin.sym} 240 600 0 0 {name=l58 lab=band_b}
C {lab_pin.sym} 280 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MTH l=0.5u w=12u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l61 lab=th}
C {lab_pin.sym} 500 600 0 0 {name=l62 lab=gh}
C {lab_pin.sym} 540 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MPH l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 760 600 0 0 {name=l66 lab=high_pg}
C {lab_pin.sym} 800 630 0 1 {name=l67 lab=th}
C {lab_pin.sym} 800 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MNH l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 1020 600 0 0 {name=l70 lab=high_ng}
C {lab_pin.sym} 1060 630 0 1 {name=l71 lab=th}
C {lab_pin.sym} 1060 600 0 1 {name=l72 lab=vss}
T {same as its partner} 1070 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=RP w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1300 630 0 0 {name=l74 lab=outp}
T {1.4 kohm, 0.6 V swing at 0.45 mA} 1330 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RN w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l76 lab=outn}
T {same as its partner} 30 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 800 0 0 {name=CP w=5u l=5u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 260 830 0 0 {name=l78 lab=ip}
T {about 40 fF} 290 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=CN w=2u l=2u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 520 830 0 0 {name=l80 lab=vss}
T {balances the load on outp} 550 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 800 0 0 {name=RF w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 770 0 0 {name=l81 lab=ap}
C {lab_pin.sym} 780 830 0 0 {name=l82 lab=ip}
T {self-bias at the trip point} 810 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=M1P l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l83 lab=ap}
C {lab_pin.sym} 1020 800 0 0 {name=l84 lab=ip}
C {lab_pin.sym} 1060 770 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l86 lab=vdd}
T {large-signal first stage} 1070 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=M1N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l87 lab=ap}
C {lab_pin.sym} 1280 800 0 0 {name=l88 lab=ip}
C {lab_pin.sym} 1320 830 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M2P l=0.13u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l91 lab=out}
C {lab_pin.sym} -20 1000 0 0 {name=l92 lab=ap}
C {lab_pin.sym} 20 970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l94 lab=vdd}
T {drives the prescaler clock} 30 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=M2N l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l95 lab=out}
C {lab_pin.sym} 240 1000 0 0 {name=l96 lab=ap}
C {lab_pin.sym} 280 1030 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 280 1000 0 1 {name=l98 lab=vss}
C {capa.sym} 520 1000 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 520 970 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 520 1030 0 0 {name=l100 lab=vss}
T {wire load} 550 930 0 0 0.2 0.2 {}
C {capa.sym} 780 1000 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 780 970 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 780 1030 0 0 {name=l102 lab=vss}
T {wire load} 810 930 0 0 0.2 0.2 {}
C {capa.sym} 1040 1000 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} 1040 970 0 0 {name=l103 lab=ap}
C {lab_pin.sym} 1040 1030 0 0 {name=l104 lab=vss}
T {wire load} 1070 930 0 0 0.2 0.2 {}
C {capa.sym} 1300 1000 0 0 {name=C4 value=5f m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l105 lab=out}
C {lab_pin.sym} 1300 1030 0 0 {name=l106 lab=vss}
T {wire load} 1330 930 0 0 0.2 0.2 {}
