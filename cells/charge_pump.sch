v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=up}
C {ipin.sym} -800 40 0 0 {name=p2 lab=up_b}
C {ipin.sym} -800 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -800 120 0 0 {name=p4 lab=dn_b}
C {iopin.sym} -800 160 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -800 200 0 0 {name=p6 lab=icp2}
C {ipin.sym} -800 240 0 0 {name=p7 lab=icp1}
C {ipin.sym} -800 280 0 0 {name=p8 lab=icp0}
C {ipin.sym} -800 320 0 0 {name=p9 lab=loop_open}
C {iopin.sym} -800 360 0 0 {name=p10 lab=iref}
C {iopin.sym} -800 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -800 440 0 0 {name=p12 lab=vss}
T {The pump has two codes, set by icp0: code 0 is the base group and code 1 adds the icp0 group. icp1 and icp2 stay on the symbol for the decks above and are not connected inside.} -800 500 0 0 0.15 0.15 {}
T {reference and bias} -400 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 700 0 0 {name=MNREF l=2u w=16.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 670 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -380 730 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -420 700 0 0 {name=l3 lab=iref}
C {lab_pin.sym} -380 700 0 1 {name=l4 lab=vss}
T {iref diode, 20 uA in four fingers} -440 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 700 0 0 {name=MNPF l=2u w=8.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 670 0 1 {name=l5 lab=vbpf}
C {lab_pin.sym} -80 730 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -120 700 0 0 {name=l7 lab=iref}
C {lab_pin.sym} -80 700 0 1 {name=l8 lab=vss}
T {two reference fingers, 10 uA} -140 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MPF l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 730 0 1 {name=l10 lab=vbpf}
C {lab_pin.sym} 180 700 0 0 {name=l11 lab=vbpf}
C {lab_pin.sym} 220 700 0 1 {name=l12 lab=vdd}
T {PMOS tail diode} 160 740 0 0 0.15 0.15 {}
T {replica amplifier, complementary input, Miller compensated across the replica} -400 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1100 0 0 {name=MNT l=2u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1070 0 1 {name=l13 lab=tn}
C {lab_pin.sym} -380 1130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -420 1100 0 0 {name=l15 lab=iref}
C {lab_pin.sym} -380 1100 0 1 {name=l16 lab=vss}
T {one reference finger, 5 uA, with MPT sets the loop's unity gain against CC} -440 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1100 0 0 {name=MPT l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1070 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -80 1130 0 1 {name=l18 lab=tp}
C {lab_pin.sym} -120 1100 0 0 {name=l19 lab=vbpf}
C {lab_pin.sym} -80 1100 0 1 {name=l20 lab=vdd}
T {half the tail diode, 5 uA} -140 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l21 lab=pa}
C {lab_pin.sym} 220 1130 0 1 {name=l22 lab=tn}
C {lab_pin.sym} 180 1100 0 0 {name=l23 lab=vrep}
C {lab_pin.sym} 220 1100 0 1 {name=l24 lab=vss}
T {NMOS pair, works above about 0.55 V} 160 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 520 1130 0 1 {name=l26 lab=tn}
C {lab_pin.sym} 480 1100 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 520 1100 0 1 {name=l28 lab=vss}
T {matches MN1} 460 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l29 lab=tp}
C {lab_pin.sym} 820 1130 0 1 {name=l30 lab=na}
C {lab_pin.sym} 780 1100 0 0 {name=l31 lab=vrep}
C {lab_pin.sym} 820 1100 0 1 {name=l32 lab=vdd}
T {PMOS pair, works below about 0.65 V} 760 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1100 0 0 {name=MP2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l33 lab=tp}
C {lab_pin.sym} 1120 1130 0 1 {name=l34 lab=nb}
C {lab_pin.sym} 1080 1100 0 0 {name=l35 lab=vctrl}
C {lab_pin.sym} 1120 1100 0 1 {name=l36 lab=vdd}
T {matches MP1} 1060 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 1130 0 1 {name=l38 lab=pa}
C {lab_pin.sym} 1380 1100 0 0 {name=l39 lab=pa}
C {lab_pin.sym} 1420 1100 0 1 {name=l40 lab=vdd}
T {NMOS pair loads} 1360 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1100 0 0 {name=MPB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1720 1130 0 1 {name=l42 lab=pb}
C {lab_pin.sym} 1680 1100 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 1720 1100 0 1 {name=l44 lab=vdd}
T {matches MPA} 1660 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=MNA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l45 lab=na}
C {lab_pin.sym} 2020 1130 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1980 1100 0 0 {name=l47 lab=na}
C {lab_pin.sym} 2020 1100 0 1 {name=l48 lab=vss}
T {PMOS pair loads} 1960 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1100 0 0 {name=MNB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=l49 lab=nb}
C {lab_pin.sym} 2320 1130 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2280 1100 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 2320 1100 0 1 {name=l52 lab=vss}
T {matches MNA} 2260 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1100 0 0 {name=MPX l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2620 1130 0 1 {name=l54 lab=na}
C {lab_pin.sym} 2580 1100 0 0 {name=l55 lab=pb}
C {lab_pin.sym} 2620 1100 0 1 {name=l56 lab=vdd}
T {folds the NMOS pair into na} 2560 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1100 0 0 {name=MNX l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1070 0 1 {name=l57 lab=pa}
C {lab_pin.sym} 2920 1130 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2880 1100 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 2920 1100 0 1 {name=l60 lab=vss}
T {folds the PMOS pair into pa} 2860 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1100 0 0 {name=MPO l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 3220 1130 0 1 {name=l62 lab=vbp}
C {lab_pin.sym} 3180 1100 0 0 {name=l63 lab=pa}
C {lab_pin.sym} 3220 1100 0 1 {name=l64 lab=vdd}
T {output at the load's density, 5 uA} 3160 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1100 0 0 {name=MNO l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1070 0 1 {name=l65 lab=vbp}
C {lab_pin.sym} 3520 1130 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 3480 1100 0 0 {name=l67 lab=na}
C {lab_pin.sym} 3520 1100 0 1 {name=l68 lab=vss}
T {matches the PMOS output} 3460 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3800 1100 0 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 1070 0 1 {name=l69 lab=vbp}
C {lab_pin.sym} 3800 1130 0 1 {name=l70 lab=vrep}
T {Miller capacitor, about 1 pF, sets the replica loop's unity gain near 10 MHz} 3760 1140 0 0 0.15 0.15 {}
T {replica branch, always on} -400 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1500 0 0 {name=MPHR l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1470 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -380 1530 0 1 {name=l72 lab=hpr}
C {lab_pin.sym} -420 1500 0 0 {name=l73 lab=vss}
C {lab_pin.sym} -380 1500 0 1 {name=l74 lab=vdd}
T {header at the sources' density} -440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1500 0 0 {name=MPR l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1470 0 1 {name=l75 lab=hpr}
C {lab_pin.sym} -80 1530 0 1 {name=l76 lab=spr}
C {lab_pin.sym} -120 1500 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} -80 1500 0 1 {name=l78 lab=vdd}
T {8 fingers as the icp0 group, for the second stage's gm} -140 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MPRS l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l79 lab=spr}
C {lab_pin.sym} 220 1530 0 1 {name=l80 lab=vrep}
C {lab_pin.sym} 180 1500 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 220 1500 0 1 {name=l82 lab=spr}
T {two switch fingers for eight source fingers, as in the output switches; bulk on its source as there} 160 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MNRS l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=l83 lab=vrep}
C {lab_pin.sym} 520 1530 0 1 {name=l84 lab=snr}
C {lab_pin.sym} 480 1500 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 520 1500 0 1 {name=l86 lab=vss}
T {two switch fingers for eight source fingers, as in the output switches} 460 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MNR l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l87 lab=snr}
C {lab_pin.sym} 820 1530 0 1 {name=l88 lab=fnr}
C {lab_pin.sym} 780 1500 0 0 {name=l89 lab=iref}
C {lab_pin.sym} 820 1500 0 1 {name=l90 lab=vss}
T {8 fingers as the icp0 group} 760 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1500 0 0 {name=MNFR l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1470 0 1 {name=l91 lab=fnr}
C {lab_pin.sym} 1120 1530 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1080 1500 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1120 1500 0 1 {name=l94 lab=vss}
T {footer at the sources' density} 1060 1540 0 0 0.15 0.15 {}
T {dummy node buffer, class AB} -400 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1900 0 0 {name=MNTD l=2u w=8.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1870 0 1 {name=l95 lab=tnD}
C {lab_pin.sym} -380 1930 0 1 {name=l96 lab=vss}
C {lab_pin.sym} -420 1900 0 0 {name=l97 lab=iref}
C {lab_pin.sym} -380 1900 0 1 {name=l98 lab=vss}
T {two reference fingers, 10 uA} -440 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1900 0 0 {name=MPTD l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1870 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -80 1930 0 1 {name=l100 lab=tpD}
C {lab_pin.sym} -120 1900 0 0 {name=l101 lab=vbpf}
C {lab_pin.sym} -80 1900 0 1 {name=l102 lab=vdd}
T {as the tail diode, 10 uA} -140 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MN1D l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l103 lab=paD}
C {lab_pin.sym} 220 1930 0 1 {name=l104 lab=tnD}
C {lab_pin.sym} 180 1900 0 0 {name=l105 lab=vctrl}
C {lab_pin.sym} 220 1900 0 1 {name=l106 lab=vss}
T {NMOS pair, works above about 0.55 V} 160 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1900 0 0 {name=MN2D l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1870 0 1 {name=l107 lab=pbD}
C {lab_pin.sym} 520 1930 0 1 {name=l108 lab=tnD}
C {lab_pin.sym} 480 1900 0 0 {name=l109 lab=vdum}
C {lab_pin.sym} 520 1900 0 1 {name=l110 lab=vss}
T {matches MN1D} 460 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1900 0 0 {name=MP1D l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l111 lab=tpD}
C {lab_pin.sym} 820 1930 0 1 {name=l112 lab=naD}
C {lab_pin.sym} 780 1900 0 0 {name=l113 lab=vctrl}
C {lab_pin.sym} 820 1900 0 1 {name=l114 lab=vdd}
T {PMOS pair, works below about 0.65 V} 760 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1900 0 0 {name=MP2D l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1870 0 1 {name=l115 lab=tpD}
C {lab_pin.sym} 1120 1930 0 1 {name=l116 lab=nbD}
C {lab_pin.sym} 1080 1900 0 0 {name=l117 lab=vdum}
C {lab_pin.sym} 1120 1900 0 1 {name=l118 lab=vdd}
T {matches MP1D} 1060 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1900 0 0 {name=MPAD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1420 1930 0 1 {name=l120 lab=paD}
C {lab_pin.sym} 1380 1900 0 0 {name=l121 lab=paD}
C {lab_pin.sym} 1420 1900 0 1 {name=l122 lab=vdd}
T {NMOS pair loads} 1360 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1900 0 0 {name=MPBD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1870 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1720 1930 0 1 {name=l124 lab=pbD}
C {lab_pin.sym} 1680 1900 0 0 {name=l125 lab=pbD}
C {lab_pin.sym} 1720 1900 0 1 {name=l126 lab=vdd}
T {matches MPAD} 1660 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1900 0 0 {name=MNAD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 1 {name=l127 lab=naD}
C {lab_pin.sym} 2020 1930 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1980 1900 0 0 {name=l129 lab=naD}
C {lab_pin.sym} 2020 1900 0 1 {name=l130 lab=vss}
T {PMOS pair loads} 1960 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1900 0 0 {name=MNBD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1870 0 1 {name=l131 lab=nbD}
C {lab_pin.sym} 2320 1930 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 2280 1900 0 0 {name=l133 lab=nbD}
C {lab_pin.sym} 2320 1900 0 1 {name=l134 lab=vss}
T {matches MNAD} 2260 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1900 0 0 {name=MPXD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1870 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2620 1930 0 1 {name=l136 lab=naD}
C {lab_pin.sym} 2580 1900 0 0 {name=l137 lab=pbD}
C {lab_pin.sym} 2620 1900 0 1 {name=l138 lab=vdd}
T {folds the NMOS pair into naD} 2560 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1900 0 0 {name=MNXD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1870 0 1 {name=l139 lab=paD}
C {lab_pin.sym} 2920 1930 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2880 1900 0 0 {name=l141 lab=nbD}
C {lab_pin.sym} 2920 1900 0 1 {name=l142 lab=vss}
T {folds the PMOS pair into paD} 2860 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1900 0 0 {name=MPOD l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1870 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 3220 1930 0 1 {name=l144 lab=vdum}
C {lab_pin.sym} 3180 1900 0 0 {name=l145 lab=paD}
C {lab_pin.sym} 3220 1900 0 1 {name=l146 lab=vdd}
T {four times the load, 40 uA at rest and up to 80 uA when pushed} 3160 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1900 0 0 {name=MNOD l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1870 0 1 {name=l147 lab=vdum}
C {lab_pin.sym} 3520 1930 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 3480 1900 0 0 {name=l149 lab=naD}
C {lab_pin.sym} 3520 1900 0 1 {name=l150 lab=vss}
T {matches the PMOS output} 3460 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3800 1900 0 0 {name=CDUM model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 1870 0 1 {name=l151 lab=vdum}
C {lab_pin.sym} 3800 1930 0 1 {name=l152 lab=vss}
T {about 1 pF, holds vdum through a switch edge and sets the buffer's dominant pole} 3760 1940 0 0 0.15 0.15 {}
T {pump sources, about 4.5 uA a finger at typ} -400 2160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2300 0 0 {name=MPHb l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2270 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} -380 2330 0 1 {name=l154 lab=hpb}
C {lab_pin.sym} -420 2300 0 0 {name=l155 lab=loop_open}
C {lab_pin.sym} -380 2300 0 1 {name=l156 lab=vdd}
T {header, off with the loop open} -440 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 2300 0 0 {name=MPUb l=1u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 2270 0 1 {name=l157 lab=hpb}
C {lab_pin.sym} -80 2330 0 1 {name=l158 lab=sp}
C {lab_pin.sym} -120 2300 0 0 {name=l159 lab=vbp}
C {lab_pin.sym} -80 2300 0 1 {name=l160 lab=vdd}
T {base group, 20 fingers, about 91 uA at typ} -140 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=MNDb l=2u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 1 {name=l161 lab=sn}
C {lab_pin.sym} 220 2330 0 1 {name=l162 lab=fnb}
C {lab_pin.sym} 180 2300 0 0 {name=l163 lab=iref}
C {lab_pin.sym} 220 2300 0 1 {name=l164 lab=vss}
T {base group, 20 fingers, about 91 uA at typ} 160 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2300 0 0 {name=MNFb l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l165 lab=fnb}
C {lab_pin.sym} 520 2330 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 480 2300 0 0 {name=l167 lab=lo_b}
C {lab_pin.sym} 520 2300 0 1 {name=l168 lab=vss}
T {footer, off with the loop open} 460 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2300 0 0 {name=MPH0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2270 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 820 2330 0 1 {name=l170 lab=hp0}
C {lab_pin.sym} 780 2300 0 0 {name=l171 lab=enb0}
C {lab_pin.sym} 820 2300 0 1 {name=l172 lab=vdd}
T {header at the base group's density} 760 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2300 0 0 {name=MPU0 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2270 0 1 {name=l173 lab=hp0}
C {lab_pin.sym} 1120 2330 0 1 {name=l174 lab=sp0}
C {lab_pin.sym} 1080 2300 0 0 {name=l175 lab=vbp}
C {lab_pin.sym} 1120 2300 0 1 {name=l176 lab=vdd}
T {icp0 group, 8 fingers as in the replica, about 36 uA at typ} 1060 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2300 0 0 {name=MND0 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 1 {name=l177 lab=sn0}
C {lab_pin.sym} 1420 2330 0 1 {name=l178 lab=fn0}
C {lab_pin.sym} 1380 2300 0 0 {name=l179 lab=iref}
C {lab_pin.sym} 1420 2300 0 1 {name=l180 lab=vss}
T {icp0 group, 8 fingers as in the replica, about 36 uA at typ} 1360 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2300 0 0 {name=MNF0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2270 0 1 {name=l181 lab=fn0}
C {lab_pin.sym} 1720 2330 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1680 2300 0 0 {name=l183 lab=en0}
C {lab_pin.sym} 1720 2300 0 1 {name=l184 lab=vss}
T {footer at the base group's density} 1660 2340 0 0 0.15 0.15 {}
T {steering switches, one segment a group so that each runs at the replica's density} -400 2560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2700 0 0 {name=MPSW l=0.13u w=4u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2670 0 1 {name=l185 lab=sp}
C {lab_pin.sym} -380 2730 0 1 {name=l186 lab=vctrl}
C {lab_pin.sym} -420 2700 0 0 {name=l187 lab=up_b}
C {lab_pin.sym} -380 2700 0 1 {name=l188 lab=sp}
T {output side, one finger for every four source fingers as in the replica; narrow so that it turns on nearer mid-rail, and no narrower, for the source's headroom at vctrl 0.9 V at slow; bulk on its source in its own n-well} -440 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 2700 0 0 {name=MPSD l=0.13u w=4u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 2670 0 1 {name=l189 lab=sp}
C {lab_pin.sym} -80 2730 0 1 {name=l190 lab=vdum}
C {lab_pin.sym} -120 2700 0 0 {name=l191 lab=up}
C {lab_pin.sym} -80 2700 0 1 {name=l192 lab=sp}
T {dummy side, matches the output side and shares its n-well} -140 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2700 0 0 {name=MPSW0 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 1 {name=l193 lab=sp0}
C {lab_pin.sym} 220 2730 0 1 {name=l194 lab=vctrl}
C {lab_pin.sym} 180 2700 0 0 {name=l195 lab=up_b}
C {lab_pin.sym} 220 2700 0 1 {name=l196 lab=sp0}
T {icp0 segment, as MPSW, in an n-well of its own on sp0} 160 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2700 0 0 {name=MPSD0 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2670 0 1 {name=l197 lab=sp0}
C {lab_pin.sym} 520 2730 0 1 {name=l198 lab=vdum}
C {lab_pin.sym} 480 2700 0 0 {name=l199 lab=up}
C {lab_pin.sym} 520 2700 0 1 {name=l200 lab=sp0}
T {icp0 segment, as MPSD} 460 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=MPCW l=0.13u w=2.8u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=l201 lab=vctrl}
C {lab_pin.sym} 820 2730 0 1 {name=l202 lab=vctrl}
C {lab_pin.sym} 780 2700 0 0 {name=l203 lab=up}
C {lab_pin.sym} 820 2700 0 1 {name=l204 lab=vctrl}
T {half the width of both output segments, on their complement, takes back their channel charge; bulk on vctrl in its own n-well} 760 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2700 0 0 {name=MPCD l=0.13u w=2.8u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2670 0 1 {name=l205 lab=vdum}
C {lab_pin.sym} 1120 2730 0 1 {name=l206 lab=vdum}
C {lab_pin.sym} 1080 2700 0 0 {name=l207 lab=up_b}
C {lab_pin.sym} 1120 2700 0 1 {name=l208 lab=vdum}
T {as MPCW on the dummy side, so up and up_b carry equal gates; bulk on vdum in its own n-well} 1060 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2700 0 0 {name=MNSW l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 1 {name=l209 lab=vctrl}
C {lab_pin.sym} 1420 2730 0 1 {name=l210 lab=sn}
C {lab_pin.sym} 1380 2700 0 0 {name=l211 lab=dn}
C {lab_pin.sym} 1420 2700 0 1 {name=l212 lab=vss}
T {output side, one finger for every four source fingers as in the replica; narrow so that it turns on nearer mid-rail} 1360 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2700 0 0 {name=MNSD l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2670 0 1 {name=l213 lab=vdum}
C {lab_pin.sym} 1720 2730 0 1 {name=l214 lab=sn}
C {lab_pin.sym} 1680 2700 0 0 {name=l215 lab=dn_b}
C {lab_pin.sym} 1720 2700 0 1 {name=l216 lab=vss}
T {dummy side, matches the output side} 1660 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=MNSW0 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=l217 lab=vctrl}
C {lab_pin.sym} 2020 2730 0 1 {name=l218 lab=sn0}
C {lab_pin.sym} 1980 2700 0 0 {name=l219 lab=dn}
C {lab_pin.sym} 2020 2700 0 1 {name=l220 lab=vss}
T {icp0 segment, as MNSW} 1960 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2700 0 0 {name=MNSD0 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2670 0 1 {name=l221 lab=vdum}
C {lab_pin.sym} 2320 2730 0 1 {name=l222 lab=sn0}
C {lab_pin.sym} 2280 2700 0 0 {name=l223 lab=dn_b}
C {lab_pin.sym} 2320 2700 0 1 {name=l224 lab=vss}
T {icp0 segment, as MNSD} 2260 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2700 0 0 {name=MNCW l=0.13u w=1.05u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2670 0 1 {name=l225 lab=vctrl}
C {lab_pin.sym} 2620 2730 0 1 {name=l226 lab=vctrl}
C {lab_pin.sym} 2580 2700 0 0 {name=l227 lab=dn_b}
C {lab_pin.sym} 2620 2700 0 1 {name=l228 lab=vss}
T {half the width of both output segments, on their complement, takes back their channel charge} 2560 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 2700 0 0 {name=MNCD l=0.13u w=1.05u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2670 0 1 {name=l229 lab=vdum}
C {lab_pin.sym} 2920 2730 0 1 {name=l230 lab=vdum}
C {lab_pin.sym} 2880 2700 0 0 {name=l231 lab=dn}
C {lab_pin.sym} 2920 2700 0 1 {name=l232 lab=vss}
T {as MNCW on the dummy side, so dn and dn_b carry equal gates} 2860 2740 0 0 0.15 0.15 {}
T {current code, gated by loop_open} -400 2960 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 3100 0 0 {name=xlo VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 3100 0 0 {name=l233 lab=loop_open}
C {lab_pin.sym} -360 3100 0 1 {name=l234 lab=lo_b}
T {static logic, smallest cells} -440 3140 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -100 3100 0 0 {name=xen0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -160 3080 0 0 {name=l235 lab=icp0}
C {lab_pin.sym} -160 3120 0 0 {name=l236 lab=lo_b}
C {lab_pin.sym} -40 3100 0 1 {name=l237 lab=enb0}
T {bit enable} -140 3140 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 3100 0 0 {name=xenp0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 3100 0 0 {name=l238 lab=enb0}
C {lab_pin.sym} 240 3100 0 1 {name=l239 lab=en0}
T {bit enable} 160 3140 0 0 0.15 0.15 {}
T {vctrl preset with the loop open} -400 3360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 3500 0 0 {name=MPPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 3470 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} -380 3530 0 1 {name=l241 lab=pt}
C {lab_pin.sym} -420 3500 0 0 {name=l242 lab=lo_b}
C {lab_pin.sym} -380 3500 0 1 {name=l243 lab=vdd}
T {divider top switch} -440 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -100 3500 0 0 {name=RPT w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 3470 0 1 {name=l244 lab=pt}
C {lab_pin.sym} -100 3530 0 1 {name=l245 lab=vpre}
T {about 10 kOhm} -140 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 3500 0 0 {name=RPB w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3470 0 1 {name=l246 lab=vpre}
C {lab_pin.sym} 200 3530 0 1 {name=l247 lab=pbot}
T {about 10 kOhm, preset at half the supply} 160 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3500 0 0 {name=MNPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3470 0 1 {name=l248 lab=pbot}
C {lab_pin.sym} 520 3530 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 480 3500 0 0 {name=l250 lab=loop_open}
C {lab_pin.sym} 520 3500 0 1 {name=l251 lab=vss}
T {divider bottom switch} 460 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3500 0 0 {name=MNPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3470 0 1 {name=l252 lab=vctrl}
C {lab_pin.sym} 820 3530 0 1 {name=l253 lab=vpre}
C {lab_pin.sym} 780 3500 0 0 {name=l254 lab=loop_open}
C {lab_pin.sym} 820 3500 0 1 {name=l255 lab=vss}
T {preset switch, NMOS half} 760 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3500 0 0 {name=MPPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 3470 0 1 {name=l256 lab=vpre}
C {lab_pin.sym} 1120 3530 0 1 {name=l257 lab=vctrl}
C {lab_pin.sym} 1080 3500 0 0 {name=l258 lab=lo_b}
C {lab_pin.sym} 1120 3500 0 1 {name=l259 lab=vdd}
T {preset switch, PMOS half} 1060 3540 0 0 0.15 0.15 {}
