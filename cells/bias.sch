v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib_gm_low}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_gm_high}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_divbuf}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_outbuf}
C {opin.sym} -400 200 0 0 {name=p6 lab=iref_cp}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vdd}
T {enable inverter} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 380 400 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 430 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l8 lab=vss}
T {enable inverter} 460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 780 400 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 820 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l12 lab=vss}
T {unit diode, long for matching} 860 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 1180 400 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1220 430 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 1220 400 0 1 {name=l16 lab=vss}
T {4x unit, sets gm = 1/Rs scale} 1260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RS w=1u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 1600 430 0 1 {name=l18 lab=vss}
T {sets the core gm, 25 uA} 1660 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MP1 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 2020 430 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 2020 400 0 1 {name=l22 lab=vdd}
T {core mirror, 25 uA, L=2u for ro} 2060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP2 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 20 670 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 20 640 0 1 {name=l26 lab=vdd}
T {core diode, 25 uA} 60 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MOFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 380 640 0 0 {name=l28 lab=en}
C {lab_pin.sym} 420 670 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 420 640 0 1 {name=l30 lab=vdd}
T {holds pb at vdd when off} 460 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l31 lab=nb}
C {lab_pin.sym} 780 640 0 0 {name=l32 lab=en_b}
C {lab_pin.sym} 820 670 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 820 640 0 1 {name=l34 lab=vss}
T {holds nb at vss when off} 860 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MSUP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1180 640 0 0 {name=l36 lab=en_b}
C {lab_pin.sym} 1220 670 0 1 {name=l37 lab=su}
C {lab_pin.sym} 1220 640 0 1 {name=l38 lab=vdd}
T {weak pull-up, about 0.2 uA} 1260 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=MSUK l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l39 lab=su}
C {lab_pin.sym} 1580 640 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 1620 670 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1620 640 0 1 {name=l42 lab=vss}
T {kills the kick once nb is up} 1660 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=MSUS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 1 {name=l43 lab=pb}
C {lab_pin.sym} 1980 640 0 0 {name=l44 lab=su}
C {lab_pin.sym} 2020 670 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2020 640 0 1 {name=l46 lab=vss}
T {start-up kick into the core diode} 2060 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MSUO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l47 lab=su}
C {lab_pin.sym} -20 880 0 0 {name=l48 lab=en_b}
C {lab_pin.sym} 20 910 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l50 lab=vss}
T {no kick when off} 60 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=MOGL l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 380 880 0 0 {name=l52 lab=pb}
C {lab_pin.sym} 420 910 0 1 {name=l53 lab=ib_gm_low}
C {lab_pin.sym} 420 880 0 1 {name=l54 lab=vdd}
T {2x core, 50 uA} 460 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 880 0 0 {name=MOGH l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 780 880 0 0 {name=l56 lab=pb}
C {lab_pin.sym} 820 910 0 1 {name=l57 lab=ib_gm_high}
C {lab_pin.sym} 820 880 0 1 {name=l58 lab=vdd}
T {2x core, 50 uA} 860 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MODB l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1180 880 0 0 {name=l60 lab=pb}
C {lab_pin.sym} 1220 910 0 1 {name=l61 lab=ib_divbuf}
C {lab_pin.sym} 1220 880 0 1 {name=l62 lab=vdd}
T {2x core, 50 uA} 1260 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 880 0 0 {name=MOOB l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 880 0 0 {name=l64 lab=pb}
C {lab_pin.sym} 1620 910 0 1 {name=l65 lab=ib_outbuf}
C {lab_pin.sym} 1620 880 0 1 {name=l66 lab=vdd}
T {2x core, 50 uA} 1660 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 880 0 0 {name=RD1 w=0.5u l=116u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 850 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2000 910 0 1 {name=l68 lab=d1}
T {divider unit, 60k} 2060 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=RD2 w=0.5u l=116u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 1 {name=l69 lab=d1}
C {lab_pin.sym} 0 1150 0 1 {name=l70 lab=d2}
T {divider unit, 60k} 60 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1120 0 0 {name=RD3 w=0.5u l=116u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1090 0 1 {name=l71 lab=d2}
C {lab_pin.sym} 400 1150 0 1 {name=l72 lab=vref}
T {divider unit, 60k} 460 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 1120 0 0 {name=RD4 w=0.5u l=116u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1090 0 1 {name=l73 lab=vref}
C {lab_pin.sym} 800 1150 0 1 {name=l74 lab=dsw}
T {divider unit, vref = vdd/4} 860 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=MDSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l75 lab=dsw}
C {lab_pin.sym} 1180 1120 0 0 {name=l76 lab=en}
C {lab_pin.sym} 1220 1150 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1220 1120 0 1 {name=l78 lab=vss}
T {divider off switch, Ron << 60k} 1260 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1120 0 0 {name=MTAIL l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1090 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 1120 0 0 {name=l80 lab=pb}
C {lab_pin.sym} 1620 1150 0 1 {name=l81 lab=ot}
C {lab_pin.sym} 1620 1120 0 1 {name=l82 lab=vdd}
T {OTA tail, 5 uA} 1660 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1120 0 0 {name=MPA l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1090 0 1 {name=l83 lab=ot}
C {lab_pin.sym} 1980 1120 0 0 {name=l84 lab=x}
C {lab_pin.sym} 2020 1150 0 1 {name=l85 lab=oa}
C {lab_pin.sym} 2020 1120 0 1 {name=l86 lab=vdd}
T {OTA pair, PMOS for 0.3 V inputs; well at vdd, so no drain junction conducts when off} 2060 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MPB l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l87 lab=ot}
C {lab_pin.sym} -20 1360 0 0 {name=l88 lab=vref}
C {lab_pin.sym} 20 1390 0 1 {name=l89 lab=og}
C {lab_pin.sym} 20 1360 0 1 {name=l90 lab=vdd}
T {OTA pair} 60 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1360 0 0 {name=MNA l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l91 lab=oa}
C {lab_pin.sym} 380 1360 0 0 {name=l92 lab=oa}
C {lab_pin.sym} 420 1390 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 420 1360 0 1 {name=l94 lab=vss}
T {OTA load diode, weak so oa sits near og} 460 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1360 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l95 lab=og}
C {lab_pin.sym} 780 1360 0 0 {name=l96 lab=oa}
C {lab_pin.sym} 820 1390 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 820 1360 0 1 {name=l98 lab=vss}
T {OTA load} 860 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1360 0 0 {name=MPX l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1180 1360 0 0 {name=l100 lab=og}
C {lab_pin.sym} 1220 1390 0 1 {name=l101 lab=x}
C {lab_pin.sym} 1220 1360 0 1 {name=l102 lab=vdd}
T {sets x = vref, 20 uA, L=4u for ro} 1260 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1360 0 0 {name=RX w=1u l=59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1330 0 1 {name=l103 lab=x}
C {lab_pin.sym} 1600 1390 0 1 {name=l104 lab=vss}
T {15k, iref = vdd/(4 RX)} 1660 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1360 0 0 {name=MOREF l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1980 1360 0 0 {name=l106 lab=og}
C {lab_pin.sym} 2020 1390 0 1 {name=l107 lab=iref_cp}
C {lab_pin.sym} 2020 1360 0 1 {name=l108 lab=vdd}
T {copy of MPX, 20 uA} 2060 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 0 1630 0 1 {name=l110 lab=og}
T {loop compensation, about 150 fF} 60 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MOGOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l112 lab=en}
C {lab_pin.sym} 420 1630 0 1 {name=l113 lab=og}
C {lab_pin.sym} 420 1600 0 1 {name=l114 lab=vdd}
T {holds og at vdd when off} 460 1640 0 0 0.15 0.15 {}
