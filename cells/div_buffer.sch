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
C {opin.sym} 1200 -160 0 0 {name=p7 lab=out_p}
C {opin.sym} 1200 -120 0 0 {name=p8 lab=out_n}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=band_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {band inverter, static} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=band_b}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=band}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {band inverter, static} 290 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MB l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {2 units of the tail, low Vdsat} 550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RG1 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 780 30 0 0 {name=l14 lab=vg}
T {pair gates near 0.9 V} 810 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RG2 w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 lab=vg}
C {lab_pin.sym} 1040 30 0 0 {name=l16 lab=vss}
T {40 uA divider, slow enough to ignore} 1070 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CILP w=6u l=6u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=low_p}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=low_pg}
T {54 fF, under 10 fF seen by the tank} 1330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CILN w=6u l=6u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l19 lab=low_n}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=low_ng}
T {54 fF, under 10 fF seen by the tank} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RILP w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l21 lab=vg}
C {lab_pin.sym} 260 230 0 0 {name=l22 lab=low_pg}
T {10 kohm, corner near 300 MHz} 290 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RILN w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l23 lab=vg}
C {lab_pin.sym} 520 230 0 0 {name=l24 lab=low_ng}
T {10 kohm, corner near 300 MHz} 550 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MGL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l25 lab=gl}
C {lab_pin.sym} 760 200 0 0 {name=l26 lab=band_b}
C {lab_pin.sym} 800 230 0 1 {name=l27 lab=ibias}
C {lab_pin.sym} 800 200 0 1 {name=l28 lab=vss}
T {mirror gate pass, no current} 810 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MQL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l29 lab=gl}
C {lab_pin.sym} 1020 200 0 0 {name=l30 lab=band}
C {lab_pin.sym} 1060 170 0 1 {name=l31 lab=ibias}
C {lab_pin.sym} 1060 200 0 1 {name=l32 lab=vdd}
T {pass partner, quick settling at slow_cold} 1070 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MOL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l33 lab=gl}
C {lab_pin.sym} 1280 200 0 0 {name=l34 lab=band}
C {lab_pin.sym} 1320 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l36 lab=vss}
T {holds the idle tail off} 1330 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MTL l=0.25u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=tl}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=gl}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=vss}
T {24 units, 1.2 mA, 0.1 V Vdsat} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MPL l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l41 lab=out_n}
C {lab_pin.sym} 240 400 0 0 {name=l42 lab=low_pg}
C {lab_pin.sym} 280 430 0 1 {name=l43 lab=tl}
C {lab_pin.sym} 280 400 0 1 {name=l44 lab=vss}
T {steers 1.2 mA on 0.3 V peak} 290 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MNL l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l45 lab=out_p}
C {lab_pin.sym} 500 400 0 0 {name=l46 lab=low_ng}
C {lab_pin.sym} 540 430 0 1 {name=l47 lab=tl}
C {lab_pin.sym} 540 400 0 1 {name=l48 lab=vss}
T {steers 1.2 mA on 0.3 V peak} 550 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 400 0 0 {name=CIHP w=6u l=6u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l49 lab=high_p}
C {lab_pin.sym} 780 430 0 0 {name=l50 lab=high_pg}
T {54 fF, under 10 fF seen by the tank} 810 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=CIHN w=6u l=6u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l51 lab=high_n}
C {lab_pin.sym} 1040 430 0 0 {name=l52 lab=high_ng}
T {54 fF, under 10 fF seen by the tank} 1070 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RIHP w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l53 lab=vg}
C {lab_pin.sym} 1300 430 0 0 {name=l54 lab=high_pg}
T {10 kohm, corner near 300 MHz} 1330 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RIHN w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l55 lab=vg}
C {lab_pin.sym} 0 630 0 0 {name=l56 lab=high_ng}
T {10 kohm, corner near 300 MHz} 30 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MGH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l57 lab=gh}
C {lab_pin.sym} 240 600 0 0 {name=l58 lab=band}
C {lab_pin.sym} 280 630 0 1 {name=l59 lab=ibias}
C {lab_pin.sym} 280 600 0 1 {name=l60 lab=vss}
T {mirror gate pass, no current} 290 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MQH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l61 lab=gh}
C {lab_pin.sym} 500 600 0 0 {name=l62 lab=band_b}
C {lab_pin.sym} 540 570 0 1 {name=l63 lab=ibias}
C {lab_pin.sym} 540 600 0 1 {name=l64 lab=vdd}
T {pass partner, quick settling at slow_cold} 550 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MOH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l65 lab=gh}
C {lab_pin.sym} 760 600 0 0 {name=l66 lab=band_b}
C {lab_pin.sym} 800 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l68 lab=vss}
T {holds the idle tail off} 810 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MTH l=0.25u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l69 lab=th}
C {lab_pin.sym} 1020 600 0 0 {name=l70 lab=gh}
C {lab_pin.sym} 1060 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l72 lab=vss}
T {24 units, 1.2 mA, 0.1 V Vdsat} 1070 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MPH l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l73 lab=out_n}
C {lab_pin.sym} 1280 600 0 0 {name=l74 lab=high_pg}
C {lab_pin.sym} 1320 630 0 1 {name=l75 lab=th}
C {lab_pin.sym} 1320 600 0 1 {name=l76 lab=vss}
T {steers 1.2 mA on 0.3 V peak} 1330 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNH l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l77 lab=out_p}
C {lab_pin.sym} -20 800 0 0 {name=l78 lab=high_ng}
C {lab_pin.sym} 20 830 0 1 {name=l79 lab=th}
C {lab_pin.sym} 20 800 0 1 {name=l80 lab=vss}
T {steers 1.2 mA on 0.3 V peak} 30 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=RP w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 260 830 0 0 {name=l82 lab=out_p}
T {about 420 ohm, pole above 10 GHz} 290 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=RN w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 520 830 0 0 {name=l84 lab=out_n}
T {about 420 ohm, pole above 10 GHz} 550 730 0 0 0.2 0.2 {}
C {capa.sym} 780 800 0 0 {name=C1 value=3f m=1}
C {lab_pin.sym} 780 770 0 0 {name=l85 lab=out_p}
C {lab_pin.sym} 780 830 0 0 {name=l86 lab=vss}
T {wire load} 810 730 0 0 0.2 0.2 {}
C {capa.sym} 1040 800 0 0 {name=C2 value=3f m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l87 lab=out_n}
C {lab_pin.sym} 1040 830 0 0 {name=l88 lab=vss}
T {wire load} 1070 730 0 0 0.2 0.2 {}
C {capa.sym} 1300 800 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l89 lab=th}
C {lab_pin.sym} 1300 830 0 0 {name=l90 lab=vss}
T {wire load} 1330 730 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=C4 value=2f m=1}
C {lab_pin.sym} 0 970 0 0 {name=l91 lab=tl}
C {lab_pin.sym} 0 1030 0 0 {name=l92 lab=vss}
T {wire load} 30 930 0 0 0.2 0.2 {}
