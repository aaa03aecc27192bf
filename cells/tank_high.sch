v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=bank4}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=bank3}
C {ipin.sym} -600 -160 0 0 {name=p6 lab=bank2}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=bank1}
C {ipin.sym} -600 -80 0 0 {name=p8 lab=bank0}
C {iopin.sym} -600 -40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=MVP l=0.13u w=1u ng=1 m=24 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vctrl}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {upper varactor group, gate at the tank bias, sets Kvco above the preset; single fingers put the fixed gate resistance in parallel} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 0 0 0 {name=MVN l=0.13u w=1u ng=1 m=24 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=tank_n}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vctrl}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {upper varactor group, as MVP} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CAP model=cap_cmim w=9.38e-6 l=9.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=tank_p}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=gate_p}
T {couples the lower group, about five times its capacitance} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CAN model=cap_cmim w=9.38e-6 l=9.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=tank_n}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=gate_n}
T {as CAP} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 0 0 0 {name=MV2P l=0.13u w=1u ng=1 m=7 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vctrl}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=gate_p}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vctrl}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {lower varactor group, gate biased 0.35 V under the tank so its slope fills the bottom of the vctrl window} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 0 0 0 {name=MV2N l=0.13u w=1u ng=1 m=7 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 lab=vctrl}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=gate_n}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=vctrl}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=vss}
T {lower varactor group, as MV2P} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RGP w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l21 lab=gate_p}
C {lab_pin.sym} 0 250 0 0 {name=l22 lab=vlow}
T {gate bias, high against the coupling capacitor at the carrier} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 220 0 0 {name=RGN w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 190 0 0 {name=l23 lab=gate_n}
C {lab_pin.sym} 300 250 0 0 {name=l24 lab=vlow}
T {as RGP} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 220 0 0 {name=RTOP w=0.5e-6 l=67.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 600 250 0 0 {name=l26 lab=vlow}
T {divider to 0.71 vdd, 10 uA} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 220 0 0 {name=RBOT w=0.5e-6 l=165.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 190 0 0 {name=l27 lab=vlow}
C {lab_pin.sym} 900 250 0 0 {name=l28 lab=vss}
T {divider, lower leg} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 220 0 0 {name=CLOW model=cap_cmim w=18.20e-6 l=18.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 190 0 0 {name=l29 lab=vlow}
C {lab_pin.sym} 1200 250 0 0 {name=l30 lab=vss}
T {decouples the lower-group bias} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 220 0 0 {name=CP0 model=cap_cmim w=1.42e-6 l=1.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 190 0 0 {name=l31 lab=tank_p}
C {lab_pin.sym} 1500 250 0 0 {name=l32 lab=x0}
T {bit 0, 3.2 fF a side} 1540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CN0 model=cap_cmim w=1.42e-6 l=1.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l33 lab=tank_n}
C {lab_pin.sym} 0 470 0 0 {name=l34 lab=y0}
T {bit 0, as CP0} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MS0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l35 lab=x0}
C {lab_pin.sym} 280 440 0 0 {name=l36 lab=gs0}
C {lab_pin.sym} 320 470 0 1 {name=l37 lab=y0}
C {lab_pin.sym} 320 440 0 1 {name=l38 lab=vss}
T {bit 0 switch, on-resistance for Q near 27 at 7.5 GHz} 340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=MPX0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l39 lab=x0}
C {lab_pin.sym} 580 440 0 0 {name=l40 lab=bank0}
C {lab_pin.sym} 620 410 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 620 440 0 1 {name=l42 lab=vdd}
T {holds x0 at vdd when off, weak to keep the tank Q} 640 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MNX0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l43 lab=x0}
C {lab_pin.sym} 880 440 0 0 {name=l44 lab=bank0}
C {lab_pin.sym} 920 470 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 440 0 1 {name=l46 lab=vss}
T {pulls x0 to ground when on, sized to settle the bit within 0.3 ns} 940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MPY0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l47 lab=y0}
C {lab_pin.sym} 1180 440 0 0 {name=l48 lab=bank0}
C {lab_pin.sym} 1220 410 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 440 0 1 {name=l50 lab=vdd}
T {holds y0 at vdd when off, weak to keep the tank Q} 1240 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MNY0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l51 lab=y0}
C {lab_pin.sym} 1480 440 0 0 {name=l52 lab=bank0}
C {lab_pin.sym} 1520 470 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1520 440 0 1 {name=l54 lab=vss}
T {pulls y0 to ground when on, sized to settle the bit within 0.3 ns} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CP1 model=cap_cmim w=2.02e-6 l=2.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l55 lab=tank_p}
C {lab_pin.sym} 0 690 0 0 {name=l56 lab=x1}
T {bit 1, 6.4 fF a side} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 660 0 0 {name=CN1 model=cap_cmim w=2.02e-6 l=2.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 630 0 0 {name=l57 lab=tank_n}
C {lab_pin.sym} 300 690 0 0 {name=l58 lab=y1}
T {bit 1, as CP1} 340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MS1 l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l59 lab=x1}
C {lab_pin.sym} 580 660 0 0 {name=l60 lab=gs1}
C {lab_pin.sym} 620 690 0 1 {name=l61 lab=y1}
C {lab_pin.sym} 620 660 0 1 {name=l62 lab=vss}
T {bit 1 switch, on-resistance for Q near 27 at 7.5 GHz} 640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=MPX1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l63 lab=x1}
C {lab_pin.sym} 880 660 0 0 {name=l64 lab=bank1}
C {lab_pin.sym} 920 630 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 920 660 0 1 {name=l66 lab=vdd}
T {holds x1 at vdd when off, weak to keep the tank Q} 940 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MNX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=x1}
C {lab_pin.sym} 1180 660 0 0 {name=l68 lab=bank1}
C {lab_pin.sym} 1220 690 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1220 660 0 1 {name=l70 lab=vss}
T {pulls x1 to ground when on, sized to settle the bit within 0.3 ns} 1240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 660 0 0 {name=MPY1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=l71 lab=y1}
C {lab_pin.sym} 1480 660 0 0 {name=l72 lab=bank1}
C {lab_pin.sym} 1520 630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1520 660 0 1 {name=l74 lab=vdd}
T {holds y1 at vdd when off, weak to keep the tank Q} 1540 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MNY1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l75 lab=y1}
C {lab_pin.sym} -20 880 0 0 {name=l76 lab=bank1}
C {lab_pin.sym} 20 910 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l78 lab=vss}
T {pulls y1 to ground when on, sized to settle the bit within 0.3 ns} 40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 880 0 0 {name=CP2 model=cap_cmim w=2.87e-6 l=2.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 850 0 0 {name=l79 lab=tank_p}
C {lab_pin.sym} 300 910 0 0 {name=l80 lab=x2}
T {bit 2, 12.8 fF a side} 340 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 880 0 0 {name=CN2 model=cap_cmim w=2.87e-6 l=2.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 850 0 0 {name=l81 lab=tank_n}
C {lab_pin.sym} 600 910 0 0 {name=l82 lab=y2}
T {bit 2, as CP2} 640 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MS2 l=0.13u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=l83 lab=x2}
C {lab_pin.sym} 880 880 0 0 {name=l84 lab=gs2}
C {lab_pin.sym} 920 910 0 1 {name=l85 lab=y2}
C {lab_pin.sym} 920 880 0 1 {name=l86 lab=vss}
T {bit 2 switch, on-resistance for Q near 27 at 7.5 GHz} 940 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MPX2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 910 0 1 {name=l87 lab=x2}
C {lab_pin.sym} 1180 880 0 0 {name=l88 lab=bank2}
C {lab_pin.sym} 1220 850 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 880 0 1 {name=l90 lab=vdd}
T {holds x2 at vdd when off, weak to keep the tank Q} 1240 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MNX2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 1 {name=l91 lab=x2}
C {lab_pin.sym} 1480 880 0 0 {name=l92 lab=bank2}
C {lab_pin.sym} 1520 910 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1520 880 0 1 {name=l94 lab=vss}
T {pulls x2 to ground when on, sized to settle the bit within 0.3 ns} 1540 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPY2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l95 lab=y2}
C {lab_pin.sym} -20 1100 0 0 {name=l96 lab=bank2}
C {lab_pin.sym} 20 1070 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l98 lab=vdd}
T {holds y2 at vdd when off, weak to keep the tank Q} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MNY2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l99 lab=y2}
C {lab_pin.sym} 280 1100 0 0 {name=l100 lab=bank2}
C {lab_pin.sym} 320 1130 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 320 1100 0 1 {name=l102 lab=vss}
T {pulls y2 to ground when on, sized to settle the bit within 0.3 ns} 340 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=CP3 model=cap_cmim w=4.09e-6 l=4.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l103 lab=tank_p}
C {lab_pin.sym} 600 1130 0 0 {name=l104 lab=x3}
T {bit 3, 25.6 fF a side} 640 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1100 0 0 {name=CN3 model=cap_cmim w=4.09e-6 l=4.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l105 lab=tank_n}
C {lab_pin.sym} 900 1130 0 0 {name=l106 lab=y3}
T {bit 3, as CP3} 940 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MS3 l=0.13u w=11.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l107 lab=x3}
C {lab_pin.sym} 1180 1100 0 0 {name=l108 lab=gs3}
C {lab_pin.sym} 1220 1130 0 1 {name=l109 lab=y3}
C {lab_pin.sym} 1220 1100 0 1 {name=l110 lab=vss}
T {bit 3 switch, on-resistance for Q near 27 at 7.5 GHz} 1240 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=MPX3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 1 {name=l111 lab=x3}
C {lab_pin.sym} 1480 1100 0 0 {name=l112 lab=bank3}
C {lab_pin.sym} 1520 1070 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1520 1100 0 1 {name=l114 lab=vdd}
T {holds x3 at vdd when off, weak to keep the tank Q} 1540 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNX3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l115 lab=x3}
C {lab_pin.sym} -20 1320 0 0 {name=l116 lab=bank3}
C {lab_pin.sym} 20 1350 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l118 lab=vss}
T {pulls x3 to ground when on, sized to settle the bit within 0.3 ns} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1320 0 0 {name=MPY3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1350 0 1 {name=l119 lab=y3}
C {lab_pin.sym} 280 1320 0 0 {name=l120 lab=bank3}
C {lab_pin.sym} 320 1290 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 320 1320 0 1 {name=l122 lab=vdd}
T {holds y3 at vdd when off, weak to keep the tank Q} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=MNY3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l123 lab=y3}
C {lab_pin.sym} 580 1320 0 0 {name=l124 lab=bank3}
C {lab_pin.sym} 620 1350 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 620 1320 0 1 {name=l126 lab=vss}
T {pulls y3 to ground when on, sized to settle the bit within 0.3 ns} 640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1320 0 0 {name=CP4 model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1290 0 0 {name=l127 lab=tank_p}
C {lab_pin.sym} 900 1350 0 0 {name=l128 lab=x4}
T {bit 4, 51.2 fF a side} 940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1320 0 0 {name=CN4 model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1290 0 0 {name=l129 lab=tank_n}
C {lab_pin.sym} 1200 1350 0 0 {name=l130 lab=y4}
T {bit 4, as CP4} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1320 0 0 {name=MS4 l=0.13u w=23.1u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 1 {name=l131 lab=x4}
C {lab_pin.sym} 1480 1320 0 0 {name=l132 lab=gs4}
C {lab_pin.sym} 1520 1350 0 1 {name=l133 lab=y4}
C {lab_pin.sym} 1520 1320 0 1 {name=l134 lab=vss}
T {bit 4 switch, on-resistance for Q near 27 at 7.5 GHz} 1540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MPX4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l135 lab=x4}
C {lab_pin.sym} -20 1540 0 0 {name=l136 lab=bank4}
C {lab_pin.sym} 20 1510 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=l138 lab=vdd}
T {holds x4 at vdd when off, weak to keep the tank Q} 40 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1540 0 0 {name=MNX4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l139 lab=x4}
C {lab_pin.sym} 280 1540 0 0 {name=l140 lab=bank4}
C {lab_pin.sym} 320 1570 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 320 1540 0 1 {name=l142 lab=vss}
T {pulls x4 to ground when on, sized to settle the bit within 0.3 ns} 340 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1540 0 0 {name=MPY4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l143 lab=y4}
C {lab_pin.sym} 580 1540 0 0 {name=l144 lab=bank4}
C {lab_pin.sym} 620 1510 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 620 1540 0 1 {name=l146 lab=vdd}
T {holds y4 at vdd when off, weak to keep the tank Q} 640 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1540 0 0 {name=MNY4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1510 0 1 {name=l147 lab=y4}
C {lab_pin.sym} 880 1540 0 0 {name=l148 lab=bank4}
C {lab_pin.sym} 920 1570 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 920 1540 0 1 {name=l150 lab=vss}
T {pulls y4 to ground when on, sized to settle the bit within 0.3 ns} 940 1470 0 0 0.2 0.2 {}
C {capa.sym} 1200 1540 0 0 {name=CWP m=1 value=10f}
C {lab_pin.sym} 1200 1510 0 0 {name=l151 lab=tank_p}
C {lab_pin.sym} 1200 1570 0 0 {name=l152 lab=vss}
T {wire load} 1240 1470 0 0 0.2 0.2 {}
C {capa.sym} 1500 1540 0 0 {name=CWN m=1 value=10f}
C {lab_pin.sym} 1500 1510 0 0 {name=l153 lab=tank_n}
C {lab_pin.sym} 1500 1570 0 0 {name=l154 lab=vss}
T {wire load} 1540 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=RS0 w=0.5e-6 l=205.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1950 0 0 {name=lrs0a lab=bank0}
C {lab_pin.sym} 0 2010 0 0 {name=lrs0b lab=gs0}
T {slows the switch gate to about 0.25 ns, so the pull-downs hold x0 and y0 down before the switch couples its gate edge in} 40 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1980 0 0 {name=RS1 w=0.5e-6 l=106.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1950 0 0 {name=lrs1a lab=bank1}
C {lab_pin.sym} 300 2010 0 0 {name=lrs1b lab=gs1}
T {as RS0} 340 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1980 0 0 {name=RS2 w=0.5e-6 l=54.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1950 0 0 {name=lrs2a lab=bank2}
C {lab_pin.sym} 600 2010 0 0 {name=lrs2b lab=gs2}
T {as RS0} 640 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1980 0 0 {name=RS3 w=0.5e-6 l=26.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1950 0 0 {name=lrs3a lab=bank3}
C {lab_pin.sym} 900 2010 0 0 {name=lrs3b lab=gs3}
T {as RS0} 940 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1980 0 0 {name=RS4 w=0.5e-6 l=13.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1950 0 0 {name=lrs4a lab=bank4}
C {lab_pin.sym} 1200 2010 0 0 {name=lrs4b lab=gs4}
T {as RS0} 1240 1910 0 0 0.2 0.2 {}
