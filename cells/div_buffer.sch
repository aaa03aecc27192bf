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
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=vss}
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
T {2 units of the tails, low Vdsat} 550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MGL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=gl}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=band_b}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=ibias}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {mirror gate pass, no current} 810 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MQL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=gl}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=band}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 lab=ibias}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {pass partner, quick settling at slow_cold} 1070 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MOL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=gl}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=band}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {holds the idle tail off} 1330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MTL l=0.25u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=tl}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=gl}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {40 units, 1 mA} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MPL l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=mid_n}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=low_p}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=tl}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vss}
T {gates on the tank, no coupling loss} 290 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNL l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=mid_p}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=low_n}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=tl}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
T {gates on the tank, no coupling loss} 550 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MGH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 lab=gh}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=band}
C {lab_pin.sym} 800 230 0 1 {name=l39 lab=ibias}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vss}
T {mirror gate pass, no current} 810 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MQH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l41 lab=gh}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=band_b}
C {lab_pin.sym} 1060 170 0 1 {name=l43 lab=ibias}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vdd}
T {pass partner, quick settling at slow_cold} 1070 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MOH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=gh}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=band_b}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {holds the idle tail off} 1330 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MTH l=0.25u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=th}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=gh}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {40 units, 1 mA} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MPH l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l53 lab=mid_n}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=high_p}
C {lab_pin.sym} 280 430 0 1 {name=l55 lab=th}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=vss}
T {gates on the tank, no coupling loss} 290 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MNH l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l57 lab=mid_p}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=high_n}
C {lab_pin.sym} 540 430 0 1 {name=l59 lab=th}
C {lab_pin.sym} 540 400 0 1 {name=l60 lab=vss}
T {gates on the tank, no coupling loss} 550 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=RMP w=1u l=1.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 780 430 0 0 {name=l62 lab=mid_p}
T {about 450 ohm, 0.22 V drop keeps the pair in saturation} 810 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=RMN w=1u l=1.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1040 430 0 0 {name=l64 lab=mid_n}
T {about 450 ohm, 0.22 V drop keeps the pair in saturation} 1070 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MT2 l=0.25u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l65 lab=t2}
C {lab_pin.sym} 1280 400 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 1320 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l68 lab=vss}
T {36 units, 0.9 mA, on in both bands} 1330 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M2P l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l69 lab=out_n}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=mid_p}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=t2}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=vss}
T {second gain stage} 30 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=M2N l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l73 lab=out_p}
C {lab_pin.sym} 240 600 0 0 {name=l74 lab=mid_n}
C {lab_pin.sym} 280 630 0 1 {name=l75 lab=t2}
C {lab_pin.sym} 280 600 0 1 {name=l76 lab=vss}
T {second gain stage} 290 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=RP w=1u l=1.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 520 630 0 0 {name=l78 lab=out_p}
T {about 450 ohm, pole above 10 GHz} 550 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=RN w=1u l=1.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 780 630 0 0 {name=l80 lab=out_n}
T {about 450 ohm, pole above 10 GHz} 810 530 0 0 0.2 0.2 {}
C {capa.sym} 1040 600 0 0 {name=C1 value=3f m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l81 lab=mid_p}
C {lab_pin.sym} 1040 630 0 0 {name=l82 lab=vss}
T {wire load} 1070 530 0 0 0.2 0.2 {}
C {capa.sym} 1300 600 0 0 {name=C2 value=3f m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l83 lab=mid_n}
C {lab_pin.sym} 1300 630 0 0 {name=l84 lab=vss}
T {wire load} 1330 530 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=C3 value=3f m=1}
C {lab_pin.sym} 0 770 0 0 {name=l85 lab=out_p}
C {lab_pin.sym} 0 830 0 0 {name=l86 lab=vss}
T {wire load} 30 730 0 0 0.2 0.2 {}
C {capa.sym} 260 800 0 0 {name=C4 value=3f m=1}
C {lab_pin.sym} 260 770 0 0 {name=l87 lab=out_n}
C {lab_pin.sym} 260 830 0 0 {name=l88 lab=vss}
T {wire load} 290 730 0 0 0.2 0.2 {}
C {capa.sym} 520 800 0 0 {name=C5 value=2f m=1}
C {lab_pin.sym} 520 770 0 0 {name=l89 lab=th}
C {lab_pin.sym} 520 830 0 0 {name=l90 lab=vss}
T {wire load} 550 730 0 0 0.2 0.2 {}
C {capa.sym} 780 800 0 0 {name=C6 value=2f m=1}
C {lab_pin.sym} 780 770 0 0 {name=l91 lab=tl}
C {lab_pin.sym} 780 830 0 0 {name=l92 lab=vss}
T {wire load} 810 730 0 0 0.2 0.2 {}
C {capa.sym} 1040 800 0 0 {name=C7 value=2f m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l93 lab=t2}
C {lab_pin.sym} 1040 830 0 0 {name=l94 lab=vss}
T {wire load} 1070 730 0 0 0.2 0.2 {}
