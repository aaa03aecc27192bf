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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=MLP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l59 lab=cml_n}
C {lab_pin.sym} 780 1120 0 0 {name=l60 lab=gate_low_p}
C {lab_pin.sym} 820 1150 0 1 {name=l61 lab=tail_low}
C {lab_pin.sym} 820 1120 0 1 {name=l62 lab=vss}
T {8 um, 0.6 mA steers on 0.2 V at the gates} 860 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=MLN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1360 0 0 {name=MHP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l75 lab=cml_n}
C {lab_pin.sym} 780 1360 0 0 {name=l76 lab=gate_high_p}
C {lab_pin.sym} 820 1390 0 1 {name=l77 lab=tail_high}
C {lab_pin.sym} 820 1360 0 1 {name=l78 lab=vss}
T {8 um, 0.6 mA steers on 0.2 V at the gates} 860 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1360 0 0 {name=MHN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l79 lab=cml_p}
C {lab_pin.sym} 1180 1360 0 0 {name=l80 lab=gate_high_n}
C {lab_pin.sym} 1220 1390 0 1 {name=l81 lab=tail_high}
C {lab_pin.sym} 1220 1360 0 1 {name=l82 lab=vss}
T {high section pair} 1260 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1360 0 0 {name=RLN w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1330 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1600 1390 0 1 {name=l84 lab=cml_n}
T {load, 790 ohm, pole near 9 GHz} 1660 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1360 0 0 {name=RLP w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MSP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l95 lab=second_n}
C {lab_pin.sym} 1180 1600 0 0 {name=l96 lab=cml_p}
C {lab_pin.sym} 1220 1630 0 1 {name=l97 lab=tail_second}
C {lab_pin.sym} 1220 1600 0 1 {name=l98 lab=vss}
T {second stage, serves both bands} 1260 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MSN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l99 lab=second_p}
C {lab_pin.sym} 1580 1600 0 0 {name=l100 lab=cml_n}
C {lab_pin.sym} 1620 1630 0 1 {name=l101 lab=tail_second}
C {lab_pin.sym} 1620 1600 0 1 {name=l102 lab=vss}
T {second gain stage} 1660 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1600 0 0 {name=RL2N w=1u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1570 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2000 1630 0 1 {name=l104 lab=second_n}
T {load, 920 ohm, 0.6 V into the chain at typ} 2060 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1840 0 0 {name=RL2P w=1u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/cap_cmim.sym} 0 2320 0 0 {name=CK1P model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2290 0 1 {name=l1001 lab=second_p}
C {lab_pin.sym} 0 2350 0 1 {name=l1002 lab=gate1_p}
T {coupling, 36 um2 floor} 60 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 2320 0 0 {name=RK1P w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2290 0 1 {name=l1003 lab=chain1_p}
C {lab_pin.sym} 400 2350 0 1 {name=l1004 lab=gate1_p}
T {trip-point bias, 31k} 460 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2320 0 0 {name=MKP1P l=0.13u w=6.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2290 0 1 {name=l1005 lab=vdd}
C {lab_pin.sym} 780 2320 0 0 {name=l1006 lab=gate1_p}
C {lab_pin.sym} 820 2350 0 1 {name=l1007 lab=chain1_p}
C {lab_pin.sym} 820 2320 0 1 {name=l1008 lab=vdd}
T {2.3:1 for a mid-rail trip} 860 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2320 0 0 {name=MKN1P l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2290 0 1 {name=l1009 lab=chain1_p}
C {lab_pin.sym} 1180 2320 0 0 {name=l1010 lab=gate1_p}
C {lab_pin.sym} 1220 2350 0 1 {name=l1011 lab=vss}
C {lab_pin.sym} 1220 2320 0 1 {name=l1012 lab=vss}
T {3 um, light load on the second stage} 1260 2360 0 0 0.15 0.15 {}
C {capa.sym} 1600 2320 0 0 {name=CWK1P value=1.6f m=1}
C {lab_pin.sym} 1600 2290 0 1 {name=l1013 lab=chain1_p}
C {lab_pin.sym} 1600 2350 0 1 {name=l1014 lab=vss}
T {wire load} 1660 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2320 0 0 {name=CK2P model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2290 0 1 {name=l1015 lab=chain1_p}
C {lab_pin.sym} 2000 2350 0 1 {name=l1016 lab=gate2_p}
T {coupling, 3 um2 a um of gate} 2060 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2560 0 0 {name=RK2P w=0.5u l=44.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2530 0 1 {name=l1017 lab=chain2_p}
C {lab_pin.sym} 0 2590 0 1 {name=l1018 lab=gate2_p}
T {trip-point bias, scaled with the stage} 60 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2560 0 0 {name=MKP2P l=0.13u w=8.97u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2530 0 1 {name=l1019 lab=vdd}
C {lab_pin.sym} 380 2560 0 0 {name=l1020 lab=gate2_p}
C {lab_pin.sym} 420 2590 0 1 {name=l1021 lab=chain2_p}
C {lab_pin.sym} 420 2560 0 1 {name=l1022 lab=vdd}
T {2.3:1} 460 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2560 0 0 {name=MKN2P l=0.13u w=3.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2530 0 1 {name=l1023 lab=chain2_p}
C {lab_pin.sym} 780 2560 0 0 {name=l1024 lab=gate2_p}
C {lab_pin.sym} 820 2590 0 1 {name=l1025 lab=vss}
C {lab_pin.sym} 820 2560 0 1 {name=l1026 lab=vss}
T {taper 1.3, holds the swing at 7.5 GHz} 860 2600 0 0 0.15 0.15 {}
C {capa.sym} 1200 2560 0 0 {name=CWK2P value=1.8f m=1}
C {lab_pin.sym} 1200 2530 0 1 {name=l1027 lab=chain2_p}
C {lab_pin.sym} 1200 2590 0 1 {name=l1028 lab=vss}
T {wire load} 1260 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2560 0 0 {name=CK3P model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2530 0 1 {name=l1029 lab=chain2_p}
C {lab_pin.sym} 1600 2590 0 1 {name=l1030 lab=gate3_p}
T {coupling, 3 um2 a um of gate} 1660 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 2560 0 0 {name=RK3P w=0.5u l=34.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2530 0 1 {name=l1031 lab=chain3_p}
C {lab_pin.sym} 2000 2590 0 1 {name=l1032 lab=gate3_p}
T {trip-point bias, scaled with the stage} 2060 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MKP3P l=0.13u w=11.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l1033 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l1034 lab=gate3_p}
C {lab_pin.sym} 20 2830 0 1 {name=l1035 lab=chain3_p}
C {lab_pin.sym} 20 2800 0 1 {name=l1036 lab=vdd}
T {2.3:1} 60 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MKN3P l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=l1037 lab=chain3_p}
C {lab_pin.sym} 380 2800 0 0 {name=l1038 lab=gate3_p}
C {lab_pin.sym} 420 2830 0 1 {name=l1039 lab=vss}
C {lab_pin.sym} 420 2800 0 1 {name=l1040 lab=vss}
T {taper 1.3, holds the swing at 7.5 GHz} 460 2840 0 0 0.15 0.15 {}
C {capa.sym} 800 2800 0 0 {name=CWK3P value=2f m=1}
C {lab_pin.sym} 800 2770 0 1 {name=l1041 lab=chain3_p}
C {lab_pin.sym} 800 2830 0 1 {name=l1042 lab=vss}
T {wire load} 860 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2800 0 0 {name=CK4P model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2770 0 1 {name=l1043 lab=chain3_p}
C {lab_pin.sym} 1200 2830 0 1 {name=l1044 lab=gate4_p}
T {coupling, 3 um2 a um of gate} 1260 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 2800 0 0 {name=RK4P w=0.5u l=26.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2770 0 1 {name=l1045 lab=chain4_p}
C {lab_pin.sym} 1600 2830 0 1 {name=l1046 lab=gate4_p}
T {trip-point bias, scaled with the stage} 1660 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2800 0 0 {name=MKP4P l=0.13u w=14.95u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 1 {name=l1047 lab=vdd}
C {lab_pin.sym} 1980 2800 0 0 {name=l1048 lab=gate4_p}
C {lab_pin.sym} 2020 2830 0 1 {name=l1049 lab=chain4_p}
C {lab_pin.sym} 2020 2800 0 1 {name=l1050 lab=vdd}
T {2.3:1} 2060 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3040 0 0 {name=MKN4P l=0.13u w=6.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3010 0 1 {name=l1051 lab=chain4_p}
C {lab_pin.sym} -20 3040 0 0 {name=l1052 lab=gate4_p}
C {lab_pin.sym} 20 3070 0 1 {name=l1053 lab=vss}
C {lab_pin.sym} 20 3040 0 1 {name=l1054 lab=vss}
T {taper 1.3, holds the swing at 7.5 GHz} 60 3080 0 0 0.15 0.15 {}
C {capa.sym} 400 3040 0 0 {name=CWK4P value=2.3f m=1}
C {lab_pin.sym} 400 3010 0 1 {name=l1055 lab=chain4_p}
C {lab_pin.sym} 400 3070 0 1 {name=l1056 lab=vss}
T {wire load} 460 3080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 3040 0 0 {name=CK5P model=cap_cmim w=9.2u l=9.2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 3010 0 1 {name=l1057 lab=chain4_p}
C {lab_pin.sym} 800 3070 0 1 {name=l1058 lab=gate5_p}
T {coupling, 3 um2 a um of gate} 860 3080 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 3040 0 0 {name=RK5P w=0.5u l=20.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3010 0 1 {name=l1059 lab=chain5_p}
C {lab_pin.sym} 1200 3070 0 1 {name=l1060 lab=gate5_p}
T {trip-point bias, scaled with the stage} 1260 3080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3040 0 0 {name=MKP5P l=0.13u w=19.55u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3010 0 1 {name=l1061 lab=vdd}
C {lab_pin.sym} 1580 3040 0 0 {name=l1062 lab=gate5_p}
C {lab_pin.sym} 1620 3070 0 1 {name=l1063 lab=chain5_p}
C {lab_pin.sym} 1620 3040 0 1 {name=l1064 lab=vdd}
T {2.3:1} 1660 3080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3040 0 0 {name=MKN5P l=0.13u w=8.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3010 0 1 {name=l1065 lab=chain5_p}
C {lab_pin.sym} 1980 3040 0 0 {name=l1066 lab=gate5_p}
C {lab_pin.sym} 2020 3070 0 1 {name=l1067 lab=vss}
C {lab_pin.sym} 2020 3040 0 1 {name=l1068 lab=vss}
T {taper 1.3, holds the swing at 7.5 GHz} 2060 3080 0 0 0.15 0.15 {}
C {capa.sym} 0 3280 0 0 {name=CWK5P value=2.7f m=1}
C {lab_pin.sym} 0 3250 0 1 {name=l1069 lab=chain5_p}
C {lab_pin.sym} 0 3310 0 1 {name=l1070 lab=vss}
T {wire load} 60 3320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 3280 0 0 {name=CK6P model=cap_cmim w=10.4u l=10.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 3250 0 1 {name=l1071 lab=chain5_p}
C {lab_pin.sym} 400 3310 0 1 {name=l1072 lab=gate6_p}
T {coupling, 3 um2 a um of gate} 460 3320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 3280 0 0 {name=RK6P w=0.5u l=15.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3250 0 1 {name=l1073 lab=chain6_p}
C {lab_pin.sym} 800 3310 0 1 {name=l1074 lab=gate6_p}
T {trip-point bias, scaled with the stage} 860 3320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3280 0 0 {name=MKP6P l=0.13u w=25.3u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3250 0 1 {name=l1075 lab=vdd}
C {lab_pin.sym} 1180 3280 0 0 {name=l1076 lab=gate6_p}
C {lab_pin.sym} 1220 3310 0 1 {name=l1077 lab=chain6_p}
C {lab_pin.sym} 1220 3280 0 1 {name=l1078 lab=vdd}
T {2.3:1} 1260 3320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3280 0 0 {name=MKN6P l=0.13u w=11u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3250 0 1 {name=l1079 lab=chain6_p}
C {lab_pin.sym} 1580 3280 0 0 {name=l1080 lab=gate6_p}
C {lab_pin.sym} 1620 3310 0 1 {name=l1081 lab=vss}
C {lab_pin.sym} 1620 3280 0 1 {name=l1082 lab=vss}
T {taper 1.3, holds the swing at 7.5 GHz} 1660 3320 0 0 0.15 0.15 {}
C {capa.sym} 2000 3280 0 0 {name=CWK6P value=3.2f m=1}
C {lab_pin.sym} 2000 3250 0 1 {name=l1083 lab=chain6_p}
C {lab_pin.sym} 2000 3310 0 1 {name=l1084 lab=vss}
T {wire load} 2060 3320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 3520 0 0 {name=CK7P model=cap_cmim w=11.8u l=11.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3490 0 1 {name=l1085 lab=chain6_p}
C {lab_pin.sym} 0 3550 0 1 {name=l1086 lab=gate7_p}
T {coupling, 3 um2 a um of gate} 60 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 3520 0 0 {name=RK7P w=0.5u l=12.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3490 0 1 {name=l1087 lab=chain7_p}
C {lab_pin.sym} 400 3550 0 1 {name=l1088 lab=gate7_p}
T {trip-point bias, scaled with the stage} 460 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3520 0 0 {name=MKP7P l=0.13u w=32.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3490 0 1 {name=l1089 lab=vdd}
C {lab_pin.sym} 780 3520 0 0 {name=l1090 lab=gate7_p}
C {lab_pin.sym} 820 3550 0 1 {name=l1091 lab=chain7_p}
C {lab_pin.sym} 820 3520 0 1 {name=l1092 lab=vdd}
T {2.3:1} 860 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3520 0 0 {name=MKN7P l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3490 0 1 {name=l1093 lab=chain7_p}
C {lab_pin.sym} 1180 3520 0 0 {name=l1094 lab=gate7_p}
C {lab_pin.sym} 1220 3550 0 1 {name=l1095 lab=vss}
C {lab_pin.sym} 1220 3520 0 1 {name=l1096 lab=vss}
T {taper 1.3, holds the swing at 7.5 GHz} 1260 3560 0 0 0.15 0.15 {}
C {capa.sym} 1600 3520 0 0 {name=CWK7P value=3.8f m=1}
C {lab_pin.sym} 1600 3490 0 1 {name=l1097 lab=chain7_p}
C {lab_pin.sym} 1600 3550 0 1 {name=l1098 lab=vss}
T {wire load} 1660 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3520 0 0 {name=CK8P model=cap_cmim w=13.3u l=13.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 3490 0 1 {name=l1099 lab=chain7_p}
C {lab_pin.sym} 2000 3550 0 1 {name=l1100 lab=gate8_p}
T {coupling, 3 um2 a um of gate} 2060 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 3760 0 0 {name=RK8P w=0.5u l=9.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3730 0 1 {name=l1101 lab=clk_out}
C {lab_pin.sym} 0 3790 0 1 {name=l1102 lab=gate8_p}
T {trip-point bias, scaled with the stage} 60 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3760 0 0 {name=MKP8P l=0.13u w=41.4u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3730 0 1 {name=l1103 lab=vdd}
C {lab_pin.sym} 380 3760 0 0 {name=l1104 lab=gate8_p}
C {lab_pin.sym} 420 3790 0 1 {name=l1105 lab=clk_out}
C {lab_pin.sym} 420 3760 0 1 {name=l1106 lab=vdd}
T {2.3:1} 460 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3760 0 0 {name=MKN8P l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3730 0 1 {name=l1107 lab=clk_out}
C {lab_pin.sym} 780 3760 0 0 {name=l1108 lab=gate8_p}
C {lab_pin.sym} 820 3790 0 1 {name=l1109 lab=vss}
C {lab_pin.sym} 820 3760 0 1 {name=l1110 lab=vss}
T {drives 100 fF} 860 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3760 0 0 {name=CK1N model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3730 0 1 {name=l1111 lab=second_n}
C {lab_pin.sym} 1200 3790 0 1 {name=l1112 lab=gate1_n}
T {coupling, 36 um2 floor} 1260 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 3760 0 0 {name=RK1N w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3730 0 1 {name=l1113 lab=chain1_n}
C {lab_pin.sym} 1600 3790 0 1 {name=l1114 lab=gate1_n}
T {trip-point bias, 31k} 1660 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3760 0 0 {name=MKP1N l=0.13u w=6.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3730 0 1 {name=l1115 lab=vdd}
C {lab_pin.sym} 1980 3760 0 0 {name=l1116 lab=gate1_n}
C {lab_pin.sym} 2020 3790 0 1 {name=l1117 lab=chain1_n}
C {lab_pin.sym} 2020 3760 0 1 {name=l1118 lab=vdd}
T {2.3:1 for a mid-rail trip} 2060 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MKN1N l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l1119 lab=chain1_n}
C {lab_pin.sym} -20 4000 0 0 {name=l1120 lab=gate1_n}
C {lab_pin.sym} 20 4030 0 1 {name=l1121 lab=vss}
C {lab_pin.sym} 20 4000 0 1 {name=l1122 lab=vss}
T {3 um, light load on the second stage} 60 4040 0 0 0.15 0.15 {}
C {capa.sym} 400 4000 0 0 {name=CWK1N value=1.6f m=1}
C {lab_pin.sym} 400 3970 0 1 {name=l1123 lab=chain1_n}
C {lab_pin.sym} 400 4030 0 1 {name=l1124 lab=vss}
T {wire load} 460 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 4000 0 0 {name=CK2N model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 3970 0 1 {name=l1125 lab=chain1_n}
C {lab_pin.sym} 800 4030 0 1 {name=l1126 lab=gate2_n}
T {coupling, 3 um2 a um of gate} 860 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 4000 0 0 {name=RK2N w=0.5u l=44.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3970 0 1 {name=l1127 lab=chain2_n}
C {lab_pin.sym} 1200 4030 0 1 {name=l1128 lab=gate2_n}
T {trip-point bias, scaled with the stage} 1260 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4000 0 0 {name=MKP2N l=0.13u w=8.97u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3970 0 1 {name=l1129 lab=vdd}
C {lab_pin.sym} 1580 4000 0 0 {name=l1130 lab=gate2_n}
C {lab_pin.sym} 1620 4030 0 1 {name=l1131 lab=chain2_n}
C {lab_pin.sym} 1620 4000 0 1 {name=l1132 lab=vdd}
T {2.3:1} 1660 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4000 0 0 {name=MKN2N l=0.13u w=3.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3970 0 1 {name=l1133 lab=chain2_n}
C {lab_pin.sym} 1980 4000 0 0 {name=l1134 lab=gate2_n}
C {lab_pin.sym} 2020 4030 0 1 {name=l1135 lab=vss}
C {lab_pin.sym} 2020 4000 0 1 {name=l1136 lab=vss}
T {taper 1.3, holds the swing at 7.5 GHz} 2060 4040 0 0 0.15 0.15 {}
C {capa.sym} 0 4240 0 0 {name=CWK2N value=1.8f m=1}
C {lab_pin.sym} 0 4210 0 1 {name=l1137 lab=chain2_n}
C {lab_pin.sym} 0 4270 0 1 {name=l1138 lab=vss}
T {wire load} 60 4280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 4240 0 0 {name=CK3N model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 4210 0 1 {name=l1139 lab=chain2_n}
C {lab_pin.sym} 400 4270 0 1 {name=l1140 lab=gate3_n}
T {coupling, 3 um2 a um of gate} 460 4280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 4240 0 0 {name=RK3N w=0.5u l=34.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 4210 0 1 {name=l1141 lab=chain3_n}
C {lab_pin.sym} 800 4270 0 1 {name=l1142 lab=gate3_n}
T {trip-point bias, scaled with the stage} 860 4280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4240 0 0 {name=MKP3N l=0.13u w=11.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4210 0 1 {name=l1143 lab=vdd}
C {lab_pin.sym} 1180 4240 0 0 {name=l1144 lab=gate3_n}
C {lab_pin.sym} 1220 4270 0 1 {name=l1145 lab=chain3_n}
C {lab_pin.sym} 1220 4240 0 1 {name=l1146 lab=vdd}
T {2.3:1} 1260 4280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4240 0 0 {name=MKN3N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4210 0 1 {name=l1147 lab=chain3_n}
C {lab_pin.sym} 1580 4240 0 0 {name=l1148 lab=gate3_n}
C {lab_pin.sym} 1620 4270 0 1 {name=l1149 lab=vss}
C {lab_pin.sym} 1620 4240 0 1 {name=l1150 lab=vss}
T {taper 1.3, holds the swing at 7.5 GHz} 1660 4280 0 0 0.15 0.15 {}
C {capa.sym} 2000 4240 0 0 {name=CWK3N value=2f m=1}
C {lab_pin.sym} 2000 4210 0 1 {name=l1151 lab=chain3_n}
C {lab_pin.sym} 2000 4270 0 1 {name=l1152 lab=vss}
T {wire load} 2060 4280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 4480 0 0 {name=CK4N model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4450 0 1 {name=l1153 lab=chain3_n}
C {lab_pin.sym} 0 4510 0 1 {name=l1154 lab=gate4_n}
T {coupling, 3 um2 a um of gate} 60 4520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 4480 0 0 {name=RK4N w=0.5u l=26.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 4450 0 1 {name=l1155 lab=chain4_n}
C {lab_pin.sym} 400 4510 0 1 {name=l1156 lab=gate4_n}
T {trip-point bias, scaled with the stage} 460 4520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4480 0 0 {name=MKP4N l=0.13u w=14.95u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4450 0 1 {name=l1157 lab=vdd}
C {lab_pin.sym} 780 4480 0 0 {name=l1158 lab=gate4_n}
C {lab_pin.sym} 820 4510 0 1 {name=l1159 lab=chain4_n}
C {lab_pin.sym} 820 4480 0 1 {name=l1160 lab=vdd}
T {2.3:1} 860 4520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4480 0 0 {name=MKN4N l=0.13u w=6.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4450 0 1 {name=l1161 lab=chain4_n}
C {lab_pin.sym} 1180 4480 0 0 {name=l1162 lab=gate4_n}
C {lab_pin.sym} 1220 4510 0 1 {name=l1163 lab=vss}
C {lab_pin.sym} 1220 4480 0 1 {name=l1164 lab=vss}
T {taper 1.3, holds the swing at 7.5 GHz} 1260 4520 0 0 0.15 0.15 {}
C {capa.sym} 1600 4480 0 0 {name=CWK4N value=2.3f m=1}
C {lab_pin.sym} 1600 4450 0 1 {name=l1165 lab=chain4_n}
C {lab_pin.sym} 1600 4510 0 1 {name=l1166 lab=vss}
T {wire load} 1660 4520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 4480 0 0 {name=CK5N model=cap_cmim w=9.2u l=9.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 4450 0 1 {name=l1167 lab=chain4_n}
C {lab_pin.sym} 2000 4510 0 1 {name=l1168 lab=gate5_n}
T {coupling, 3 um2 a um of gate} 2060 4520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 4720 0 0 {name=RK5N w=0.5u l=20.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4690 0 1 {name=l1169 lab=chain5_n}
C {lab_pin.sym} 0 4750 0 1 {name=l1170 lab=gate5_n}
T {trip-point bias, scaled with the stage} 60 4760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4720 0 0 {name=MKP5N l=0.13u w=19.55u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4690 0 1 {name=l1171 lab=vdd}
C {lab_pin.sym} 380 4720 0 0 {name=l1172 lab=gate5_n}
C {lab_pin.sym} 420 4750 0 1 {name=l1173 lab=chain5_n}
C {lab_pin.sym} 420 4720 0 1 {name=l1174 lab=vdd}
T {2.3:1} 460 4760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4720 0 0 {name=MKN5N l=0.13u w=8.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4690 0 1 {name=l1175 lab=chain5_n}
C {lab_pin.sym} 780 4720 0 0 {name=l1176 lab=gate5_n}
C {lab_pin.sym} 820 4750 0 1 {name=l1177 lab=vss}
C {lab_pin.sym} 820 4720 0 1 {name=l1178 lab=vss}
T {taper 1.3, holds the swing at 7.5 GHz} 860 4760 0 0 0.15 0.15 {}
C {capa.sym} 1200 4720 0 0 {name=CWK5N value=2.7f m=1}
C {lab_pin.sym} 1200 4690 0 1 {name=l1179 lab=chain5_n}
C {lab_pin.sym} 1200 4750 0 1 {name=l1180 lab=vss}
T {wire load} 1260 4760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 4720 0 0 {name=CK6N model=cap_cmim w=10.4u l=10.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 4690 0 1 {name=l1181 lab=chain5_n}
C {lab_pin.sym} 1600 4750 0 1 {name=l1182 lab=gate6_n}
T {coupling, 3 um2 a um of gate} 1660 4760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 4720 0 0 {name=RK6N w=0.5u l=15.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 4690 0 1 {name=l1183 lab=chain6_n}
C {lab_pin.sym} 2000 4750 0 1 {name=l1184 lab=gate6_n}
T {trip-point bias, scaled with the stage} 2060 4760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4960 0 0 {name=MKP6N l=0.13u w=25.3u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4930 0 1 {name=l1185 lab=vdd}
C {lab_pin.sym} -20 4960 0 0 {name=l1186 lab=gate6_n}
C {lab_pin.sym} 20 4990 0 1 {name=l1187 lab=chain6_n}
C {lab_pin.sym} 20 4960 0 1 {name=l1188 lab=vdd}
T {2.3:1} 60 5000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4960 0 0 {name=MKN6N l=0.13u w=11u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4930 0 1 {name=l1189 lab=chain6_n}
C {lab_pin.sym} 380 4960 0 0 {name=l1190 lab=gate6_n}
C {lab_pin.sym} 420 4990 0 1 {name=l1191 lab=vss}
C {lab_pin.sym} 420 4960 0 1 {name=l1192 lab=vss}
T {taper 1.3, holds the swing at 7.5 GHz} 460 5000 0 0 0.15 0.15 {}
C {capa.sym} 800 4960 0 0 {name=CWK6N value=3.2f m=1}
C {lab_pin.sym} 800 4930 0 1 {name=l1193 lab=chain6_n}
C {lab_pin.sym} 800 4990 0 1 {name=l1194 lab=vss}
T {wire load} 860 5000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 4960 0 0 {name=CK7N model=cap_cmim w=11.8u l=11.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 4930 0 1 {name=l1195 lab=chain6_n}
C {lab_pin.sym} 1200 4990 0 1 {name=l1196 lab=gate7_n}
T {coupling, 3 um2 a um of gate} 1260 5000 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 4960 0 0 {name=RK7N w=0.5u l=12.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 4930 0 1 {name=l1197 lab=chain7_n}
C {lab_pin.sym} 1600 4990 0 1 {name=l1198 lab=gate7_n}
T {trip-point bias, scaled with the stage} 1660 5000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4960 0 0 {name=MKP7N l=0.13u w=32.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4930 0 1 {name=l1199 lab=vdd}
C {lab_pin.sym} 1980 4960 0 0 {name=l1200 lab=gate7_n}
C {lab_pin.sym} 2020 4990 0 1 {name=l1201 lab=chain7_n}
C {lab_pin.sym} 2020 4960 0 1 {name=l1202 lab=vdd}
T {2.3:1} 2060 5000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5200 0 0 {name=MKN7N l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5170 0 1 {name=l1203 lab=chain7_n}
C {lab_pin.sym} -20 5200 0 0 {name=l1204 lab=gate7_n}
C {lab_pin.sym} 20 5230 0 1 {name=l1205 lab=vss}
C {lab_pin.sym} 20 5200 0 1 {name=l1206 lab=vss}
T {taper 1.3, holds the swing at 7.5 GHz} 60 5240 0 0 0.15 0.15 {}
C {capa.sym} 400 5200 0 0 {name=CWK7N value=3.8f m=1}
C {lab_pin.sym} 400 5170 0 1 {name=l1207 lab=chain7_n}
C {lab_pin.sym} 400 5230 0 1 {name=l1208 lab=vss}
T {wire load} 460 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 5200 0 0 {name=CK8N model=cap_cmim w=13.3u l=13.3u m=1 spiceprefix=X}
C {lab_pin.sym} 800 5170 0 1 {name=l1209 lab=chain7_n}
C {lab_pin.sym} 800 5230 0 1 {name=l1210 lab=gate8_n}
T {coupling, 3 um2 a um of gate} 860 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 5200 0 0 {name=RK8N w=0.5u l=9.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 5170 0 1 {name=l1211 lab=clk_out_b}
C {lab_pin.sym} 1200 5230 0 1 {name=l1212 lab=gate8_n}
T {trip-point bias, scaled with the stage} 1260 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 5200 0 0 {name=MKP8N l=0.13u w=41.4u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 5170 0 1 {name=l1213 lab=vdd}
C {lab_pin.sym} 1580 5200 0 0 {name=l1214 lab=gate8_n}
C {lab_pin.sym} 1620 5230 0 1 {name=l1215 lab=clk_out_b}
C {lab_pin.sym} 1620 5200 0 1 {name=l1216 lab=vdd}
T {2.3:1} 1660 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5200 0 0 {name=MKN8N l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5170 0 1 {name=l1217 lab=clk_out_b}
C {lab_pin.sym} 1980 5200 0 0 {name=l1218 lab=gate8_n}
C {lab_pin.sym} 2020 5230 0 1 {name=l1219 lab=vss}
C {lab_pin.sym} 2020 5200 0 1 {name=l1220 lab=vss}
T {drives 100 fF} 2060 5240 0 0 0.15 0.15 {}
