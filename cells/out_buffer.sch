v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=low_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=low_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=high_p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=high_n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {opin.sym} -400 240 0 0 {name=p7 lab=clk_out}
C {opin.sym} -400 280 0 0 {name=p8 lab=clk_out_b}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MBANDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=band}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=band_b}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vdd}
T {band inverter} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MBANDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l5 lab=band_b}
C {lab_pin.sym} 380 400 0 0 {name=l6 lab=band}
C {lab_pin.sym} 420 430 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l8 lab=vss}
T {band inverter} 460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MBIAS l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 780 400 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 820 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l12 lab=vss}
T {tail reference diode, 50 uA} 860 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MSWL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 1180 400 0 0 {name=l14 lab=band_b}
C {lab_pin.sym} 1220 430 0 1 {name=l15 lab=gate_low}
C {lab_pin.sym} 1220 400 0 1 {name=l16 lab=vss}
T {low tail on when band = 0} 1260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MOFFL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l17 lab=gate_low}
C {lab_pin.sym} 1580 400 0 0 {name=l18 lab=band}
C {lab_pin.sym} 1620 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l20 lab=vss}
T {low tail off} 1660 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MSWH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l21 lab=ibias}
C {lab_pin.sym} 1980 400 0 0 {name=l22 lab=band}
C {lab_pin.sym} 2020 430 0 1 {name=l23 lab=gate_high}
C {lab_pin.sym} 2020 400 0 1 {name=l24 lab=vss}
T {high tail on when band = 1} 2060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MOFFH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l25 lab=gate_high}
C {lab_pin.sym} -20 640 0 0 {name=l26 lab=band_b}
C {lab_pin.sym} 20 670 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l28 lab=vss}
T {high tail off} 60 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MTAILL l=0.5u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l29 lab=tail_low}
C {lab_pin.sym} 380 640 0 0 {name=l30 lab=gate_low}
C {lab_pin.sym} 420 670 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 640 0 1 {name=l32 lab=vss}
T {24x the diode, 1.2 mA} 460 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MTAILH l=0.5u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l33 lab=tail_high}
C {lab_pin.sym} 780 640 0 0 {name=l34 lab=gate_high}
C {lab_pin.sym} 820 670 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 640 0 1 {name=l36 lab=vss}
T {24x the diode, 1.2 mA} 860 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 640 0 0 {name=RCM1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 610 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1200 670 0 1 {name=l38 lab=vcm}
T {vcm = 5/6 vdd, 20k units} 1260 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 640 0 0 {name=RCM2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 610 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 1600 670 0 1 {name=l40 lab=cm1}
T {divider unit} 1660 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 640 0 0 {name=RCM3 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 610 0 1 {name=l41 lab=cm1}
C {lab_pin.sym} 2000 670 0 1 {name=l42 lab=cm2}
T {divider unit} 2060 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RCM4 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 1 {name=l43 lab=cm2}
C {lab_pin.sym} 0 910 0 1 {name=l44 lab=cm3}
T {divider unit} 60 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 880 0 0 {name=RCM5 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 850 0 1 {name=l45 lab=cm3}
C {lab_pin.sym} 400 910 0 1 {name=l46 lab=cm4}
T {divider unit} 460 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 880 0 0 {name=RCM6 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 850 0 1 {name=l47 lab=cm4}
C {lab_pin.sym} 800 910 0 1 {name=l48 lab=vss}
T {divider unit} 860 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 880 0 0 {name=CCM model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 850 0 1 {name=l49 lab=vcm}
C {lab_pin.sym} 1200 910 0 1 {name=l50 lab=vss}
T {vcm decoupling} 1260 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 880 0 0 {name=CINLP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 850 0 1 {name=l51 lab=low_p}
C {lab_pin.sym} 1600 910 0 1 {name=l52 lab=gate_low_p}
T {input coupling, the gate load sits in series with it} 1660 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 880 0 0 {name=RINLP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 850 0 1 {name=l53 lab=vcm}
C {lab_pin.sym} 2000 910 0 1 {name=l54 lab=gate_low_p}
T {gate bias, 20k} 2060 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=CINLN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 1 {name=l55 lab=low_n}
C {lab_pin.sym} 0 1150 0 1 {name=l56 lab=gate_low_n}
T {input coupling, the gate load sits in series with it} 60 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1120 0 0 {name=RINLN w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1090 0 1 {name=l57 lab=vcm}
C {lab_pin.sym} 400 1150 0 1 {name=l58 lab=gate_low_n}
T {gate bias, 20k} 460 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=MLP l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l59 lab=cml_n}
C {lab_pin.sym} 780 1120 0 0 {name=l60 lab=gate_low_p}
C {lab_pin.sym} 820 1150 0 1 {name=l61 lab=tail_low}
C {lab_pin.sym} 820 1120 0 1 {name=l62 lab=vss}
T {small, keeps the tank load low} 860 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=MLN l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l63 lab=cml_p}
C {lab_pin.sym} 1180 1120 0 0 {name=l64 lab=gate_low_n}
C {lab_pin.sym} 1220 1150 0 1 {name=l65 lab=tail_low}
C {lab_pin.sym} 1220 1120 0 1 {name=l66 lab=vss}
T {low section pair} 1260 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1120 0 0 {name=CINHP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1090 0 1 {name=l67 lab=high_p}
C {lab_pin.sym} 1600 1150 0 1 {name=l68 lab=gate_high_p}
T {input coupling, the gate load sits in series with it} 1660 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1120 0 0 {name=RINHP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1090 0 1 {name=l69 lab=vcm}
C {lab_pin.sym} 2000 1150 0 1 {name=l70 lab=gate_high_p}
T {gate bias, 20k} 2060 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1360 0 0 {name=CINHN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1330 0 1 {name=l71 lab=high_n}
C {lab_pin.sym} 0 1390 0 1 {name=l72 lab=gate_high_n}
T {input coupling, the gate load sits in series with it} 60 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1360 0 0 {name=RINHN w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1330 0 1 {name=l73 lab=vcm}
C {lab_pin.sym} 400 1390 0 1 {name=l74 lab=gate_high_n}
T {gate bias, 20k} 460 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1360 0 0 {name=MHP l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l75 lab=cml_n}
C {lab_pin.sym} 780 1360 0 0 {name=l76 lab=gate_high_p}
C {lab_pin.sym} 820 1390 0 1 {name=l77 lab=tail_high}
C {lab_pin.sym} 820 1360 0 1 {name=l78 lab=vss}
T {small, keeps the tank load low} 860 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1360 0 0 {name=MHN l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l79 lab=cml_p}
C {lab_pin.sym} 1180 1360 0 0 {name=l80 lab=gate_high_n}
C {lab_pin.sym} 1220 1390 0 1 {name=l81 lab=tail_high}
C {lab_pin.sym} 1220 1360 0 1 {name=l82 lab=vss}
T {high section pair} 1260 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1360 0 0 {name=RLN w=4u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1330 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1600 1390 0 1 {name=l84 lab=cml_n}
T {load, 430 ohm} 1660 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1360 0 0 {name=RLP w=4u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1330 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2000 1390 0 1 {name=l86 lab=cml_p}
T {load} 2060 1400 0 0 0.15 0.15 {}
C {capa.sym} 0 1600 0 0 {name=CWN value=5f m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l87 lab=cml_n}
C {lab_pin.sym} 0 1630 0 1 {name=l88 lab=vss}
T {wire load} 60 1640 0 0 0.15 0.15 {}
C {capa.sym} 400 1600 0 0 {name=CWP value=5f m=1}
C {lab_pin.sym} 400 1570 0 1 {name=l89 lab=cml_p}
C {lab_pin.sym} 400 1630 0 1 {name=l90 lab=vss}
T {wire load} 460 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MTAIL2 l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l91 lab=tail_second}
C {lab_pin.sym} 780 1600 0 0 {name=l92 lab=ibias}
C {lab_pin.sym} 820 1630 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l94 lab=vss}
T {32x the diode, 1.6 mA} 860 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MSP l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l95 lab=second_n}
C {lab_pin.sym} 1180 1600 0 0 {name=l96 lab=cml_p}
C {lab_pin.sym} 1220 1630 0 1 {name=l97 lab=tail_second}
C {lab_pin.sym} 1220 1600 0 1 {name=l98 lab=vss}
T {second stage, serves both bands} 1260 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MSN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l99 lab=second_p}
C {lab_pin.sym} 1580 1600 0 0 {name=l100 lab=cml_n}
C {lab_pin.sym} 1620 1630 0 1 {name=l101 lab=tail_second}
C {lab_pin.sym} 1620 1600 0 1 {name=l102 lab=vss}
T {second gain stage} 1660 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1600 0 0 {name=RL2N w=4u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1570 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2000 1630 0 1 {name=l104 lab=second_n}
T {load, 300 ohm for bandwidth into the driver gate} 2060 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1840 0 0 {name=RL2P w=4u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1810 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 0 1870 0 1 {name=l106 lab=second_p}
T {load} 60 1880 0 0 0.15 0.15 {}
C {capa.sym} 400 1840 0 0 {name=CW2N value=5f m=1}
C {lab_pin.sym} 400 1810 0 1 {name=l107 lab=second_n}
C {lab_pin.sym} 400 1870 0 1 {name=l108 lab=vss}
T {wire load} 460 1880 0 0 0.15 0.15 {}
C {capa.sym} 800 1840 0 0 {name=CW2P value=5f m=1}
C {lab_pin.sym} 800 1810 0 1 {name=l109 lab=second_p}
C {lab_pin.sym} 800 1870 0 1 {name=l110 lab=vss}
T {wire load} 860 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1840 0 0 {name=CACP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1810 0 1 {name=l111 lab=second_n}
C {lab_pin.sym} 1200 1870 0 1 {name=l112 lab=drive_p}
T {AC coupling, large against the driver gate} 1260 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1840 0 0 {name=RFBP w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1810 0 1 {name=l113 lab=clk_out}
C {lab_pin.sym} 1600 1870 0 1 {name=l114 lab=drive_p}
T {holds the driver at its own trip point, 30k} 1660 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1840 0 0 {name=MDRPP l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1810 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1980 1840 0 0 {name=l116 lab=drive_p}
C {lab_pin.sym} 2020 1870 0 1 {name=l117 lab=clk_out}
C {lab_pin.sym} 2020 1840 0 1 {name=l118 lab=vdd}
T {2:1 for a mid-rail trip} 2060 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MDRNP l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l119 lab=clk_out}
C {lab_pin.sym} -20 2080 0 0 {name=l120 lab=drive_p}
C {lab_pin.sym} 20 2110 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l122 lab=vss}
T {drives 100 fF} 60 2120 0 0 0.15 0.15 {}
C {capa.sym} 400 2080 0 0 {name=CWDP value=3f m=1}
C {lab_pin.sym} 400 2050 0 1 {name=l123 lab=drive_p}
C {lab_pin.sym} 400 2110 0 1 {name=l124 lab=vss}
T {wire load} 460 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 2080 0 0 {name=CACN model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2050 0 1 {name=l125 lab=second_p}
C {lab_pin.sym} 800 2110 0 1 {name=l126 lab=drive_n}
T {AC coupling, large against the driver gate} 860 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 2080 0 0 {name=RFBN w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2050 0 1 {name=l127 lab=clk_out_b}
C {lab_pin.sym} 1200 2110 0 1 {name=l128 lab=drive_n}
T {holds the driver at its own trip point, 30k} 1260 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2080 0 0 {name=MDRPN l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1580 2080 0 0 {name=l130 lab=drive_n}
C {lab_pin.sym} 1620 2110 0 1 {name=l131 lab=clk_out_b}
C {lab_pin.sym} 1620 2080 0 1 {name=l132 lab=vdd}
T {2:1 for a mid-rail trip} 1660 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2080 0 0 {name=MDRNN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2050 0 1 {name=l133 lab=clk_out_b}
C {lab_pin.sym} 1980 2080 0 0 {name=l134 lab=drive_n}
C {lab_pin.sym} 2020 2110 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2020 2080 0 1 {name=l136 lab=vss}
T {drives 100 fF} 2060 2120 0 0 0.15 0.15 {}
C {capa.sym} 0 2320 0 0 {name=CWDN value=3f m=1}
C {lab_pin.sym} 0 2290 0 1 {name=l137 lab=drive_n}
C {lab_pin.sym} 0 2350 0 1 {name=l138 lab=vss}
T {wire load} 60 2360 0 0 0.15 0.15 {}
