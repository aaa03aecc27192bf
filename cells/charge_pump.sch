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
T {reference and bias} -400 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 700 0 0 {name=MNREF l=2u w=16.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 670 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -380 730 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -420 700 0 0 {name=l3 lab=iref}
C {lab_pin.sym} -380 700 0 1 {name=l4 lab=vss}
T {iref diode, fingers 5% wider than the sources to offset their higher drain voltage} -340 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 700 0 0 {name=MNPF l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 670 0 1 {name=l5 lab=vbpf}
C {lab_pin.sym} -80 730 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -120 700 0 0 {name=l7 lab=iref}
C {lab_pin.sym} -80 700 0 1 {name=l8 lab=vss}
T {5 uA for the OTA PMOS tail bias} -40 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 900 0 0 {name=MPF l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 870 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -80 930 0 1 {name=l10 lab=vbpf}
C {lab_pin.sym} -120 900 0 0 {name=l11 lab=vbpf}
C {lab_pin.sym} -80 900 0 1 {name=l12 lab=vdd}
T {PMOS tail diode} -40 940 0 0 0.15 0.15 {}
T {replica amplifier, complementary input} 200 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MNT l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l13 lab=tn}
C {lab_pin.sym} 220 930 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 180 900 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 220 900 0 1 {name=l16 lab=vss}
T {NMOS tail, about a quarter of a finger} 260 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=MPT l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 520 730 0 1 {name=l18 lab=tp}
C {lab_pin.sym} 480 700 0 0 {name=l19 lab=vbpf}
C {lab_pin.sym} 520 700 0 1 {name=l20 lab=vdd}
T {PMOS tail, about a quarter of a finger} 560 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l21 lab=pa}
C {lab_pin.sym} 220 1130 0 1 {name=l22 lab=tn}
C {lab_pin.sym} 180 1100 0 0 {name=l23 lab=vrep}
C {lab_pin.sym} 220 1100 0 1 {name=l24 lab=vss}
T {NMOS pair, works above about 0.55 V} 260 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 520 1130 0 1 {name=l26 lab=tn}
C {lab_pin.sym} 480 1100 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 520 1100 0 1 {name=l28 lab=vss}
T {matches MN1} 560 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l29 lab=tp}
C {lab_pin.sym} 820 730 0 1 {name=l30 lab=na}
C {lab_pin.sym} 780 700 0 0 {name=l31 lab=vrep}
C {lab_pin.sym} 820 700 0 1 {name=l32 lab=vdd}
T {PMOS pair, works below about 0.65 V} 860 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MP2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l33 lab=tp}
C {lab_pin.sym} 1120 730 0 1 {name=l34 lab=nb}
C {lab_pin.sym} 1080 700 0 0 {name=l35 lab=vctrl}
C {lab_pin.sym} 1120 700 0 1 {name=l36 lab=vdd}
T {matches MP1} 1160 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MPA l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 220 1330 0 1 {name=l38 lab=pa}
C {lab_pin.sym} 180 1300 0 0 {name=l39 lab=pa}
C {lab_pin.sym} 220 1300 0 1 {name=l40 lab=vdd}
T {NMOS pair loads} 260 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1300 0 0 {name=MPB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 520 1330 0 1 {name=l42 lab=pb}
C {lab_pin.sym} 480 1300 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 520 1300 0 1 {name=l44 lab=vdd}
T {matches MPA} 560 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNA l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l45 lab=na}
C {lab_pin.sym} 820 930 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=l47 lab=na}
C {lab_pin.sym} 820 900 0 1 {name=l48 lab=vss}
T {PMOS pair loads} 860 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MNB l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l49 lab=nb}
C {lab_pin.sym} 1120 930 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1080 900 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 1120 900 0 1 {name=l52 lab=vss}
T {matches MNA} 1160 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MPX l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 820 1130 0 1 {name=l54 lab=na}
C {lab_pin.sym} 780 1100 0 0 {name=l55 lab=pb}
C {lab_pin.sym} 820 1100 0 1 {name=l56 lab=vdd}
T {folds the NMOS pair into na} 860 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MNX l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l57 lab=pa}
C {lab_pin.sym} 1120 1130 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1080 1100 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 1120 1100 0 1 {name=l60 lab=vss}
T {folds the PMOS pair into pa} 1160 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MPO l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 820 1330 0 1 {name=l62 lab=vbp}
C {lab_pin.sym} 780 1300 0 0 {name=l63 lab=pa}
C {lab_pin.sym} 820 1300 0 1 {name=l64 lab=vdd}
T {output, long for gain} 860 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1300 0 0 {name=MNO l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 1 {name=l65 lab=vbp}
C {lab_pin.sym} 1120 1330 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1080 1300 0 0 {name=l67 lab=na}
C {lab_pin.sym} 1120 1300 0 1 {name=l68 lab=vss}
T {matches the PMOS output} 1160 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1300 0 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 1 {name=l69 lab=vbp}
C {lab_pin.sym} 1400 1330 0 1 {name=l70 lab=vrep}
T {Miller compensation, about 1 pF} 1440 1340 0 0 0.15 0.15 {}
T {dummy node buffer} 200 2760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3100 0 0 {name=MNTD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3070 0 1 {name=l71 lab=tnD}
C {lab_pin.sym} 220 3130 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 180 3100 0 0 {name=l73 lab=iref}
C {lab_pin.sym} 220 3100 0 1 {name=l74 lab=vss}
T {NMOS tail, about half a finger} 260 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2900 0 0 {name=MPTD l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2870 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 520 2930 0 1 {name=l76 lab=tpD}
C {lab_pin.sym} 480 2900 0 0 {name=l77 lab=vbpf}
C {lab_pin.sym} 520 2900 0 1 {name=l78 lab=vdd}
T {PMOS tail, about half a finger} 560 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3300 0 0 {name=MN1D l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3270 0 1 {name=l79 lab=paD}
C {lab_pin.sym} 220 3330 0 1 {name=l80 lab=tnD}
C {lab_pin.sym} 180 3300 0 0 {name=l81 lab=vctrl}
C {lab_pin.sym} 220 3300 0 1 {name=l82 lab=vss}
T {NMOS pair, works above about 0.55 V} 260 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3300 0 0 {name=MN2D l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3270 0 1 {name=l83 lab=pbD}
C {lab_pin.sym} 520 3330 0 1 {name=l84 lab=tnD}
C {lab_pin.sym} 480 3300 0 0 {name=l85 lab=vdum}
C {lab_pin.sym} 520 3300 0 1 {name=l86 lab=vss}
T {matches MN1D} 560 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2900 0 0 {name=MP1D l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2870 0 1 {name=l87 lab=tpD}
C {lab_pin.sym} 820 2930 0 1 {name=l88 lab=naD}
C {lab_pin.sym} 780 2900 0 0 {name=l89 lab=vctrl}
C {lab_pin.sym} 820 2900 0 1 {name=l90 lab=vdd}
T {PMOS pair, works below about 0.65 V} 860 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2900 0 0 {name=MP2D l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2870 0 1 {name=l91 lab=tpD}
C {lab_pin.sym} 1120 2930 0 1 {name=l92 lab=nbD}
C {lab_pin.sym} 1080 2900 0 0 {name=l93 lab=vdum}
C {lab_pin.sym} 1120 2900 0 1 {name=l94 lab=vdd}
T {matches MP1D} 1160 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3500 0 0 {name=MPAD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3470 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 220 3530 0 1 {name=l96 lab=paD}
C {lab_pin.sym} 180 3500 0 0 {name=l97 lab=paD}
C {lab_pin.sym} 220 3500 0 1 {name=l98 lab=vdd}
T {NMOS pair loads} 260 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3500 0 0 {name=MPBD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3470 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 520 3530 0 1 {name=l100 lab=pbD}
C {lab_pin.sym} 480 3500 0 0 {name=l101 lab=pbD}
C {lab_pin.sym} 520 3500 0 1 {name=l102 lab=vdd}
T {matches MPAD} 560 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3100 0 0 {name=MNAD l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3070 0 1 {name=l103 lab=naD}
C {lab_pin.sym} 820 3130 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 780 3100 0 0 {name=l105 lab=naD}
C {lab_pin.sym} 820 3100 0 1 {name=l106 lab=vss}
T {PMOS pair loads} 860 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3100 0 0 {name=MNBD l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3070 0 1 {name=l107 lab=nbD}
C {lab_pin.sym} 1120 3130 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1080 3100 0 0 {name=l109 lab=nbD}
C {lab_pin.sym} 1120 3100 0 1 {name=l110 lab=vss}
T {matches MNAD} 1160 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3300 0 0 {name=MPXD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3270 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 820 3330 0 1 {name=l112 lab=naD}
C {lab_pin.sym} 780 3300 0 0 {name=l113 lab=pbD}
C {lab_pin.sym} 820 3300 0 1 {name=l114 lab=vdd}
T {folds the NMOS pair into na} 860 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3300 0 0 {name=MNXD l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3270 0 1 {name=l115 lab=paD}
C {lab_pin.sym} 1120 3330 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1080 3300 0 0 {name=l117 lab=nbD}
C {lab_pin.sym} 1120 3300 0 1 {name=l118 lab=vss}
T {folds the PMOS pair into pa} 1160 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3500 0 0 {name=MPOD l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3470 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 820 3530 0 1 {name=l120 lab=vdum}
C {lab_pin.sym} 780 3500 0 0 {name=l121 lab=paD}
C {lab_pin.sym} 820 3500 0 1 {name=l122 lab=vdd}
T {4x output for the kicks of a phase error} 860 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3500 0 0 {name=MNOD l=1u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3470 0 1 {name=l123 lab=vdum}
C {lab_pin.sym} 1120 3530 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1080 3500 0 0 {name=l125 lab=naD}
C {lab_pin.sym} 1120 3500 0 1 {name=l126 lab=vss}
T {matches the PMOS output} 1160 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 3500 0 0 {name=CDUM model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3470 0 1 {name=l127 lab=vdum}
C {lab_pin.sym} 1400 3530 0 1 {name=l128 lab=vss}
T {holds vdum through a phase error, about 2 pF} 1440 3540 0 0 0.15 0.15 {}
T {replica branch} 1700 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=MPR l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l129 lab=hpr}
C {lab_pin.sym} 1720 730 0 1 {name=l130 lab=spr}
C {lab_pin.sym} 1680 700 0 0 {name=l131 lab=vbp}
C {lab_pin.sym} 1720 700 0 1 {name=l132 lab=vdd}
T {4 fingers, 20 uA} 1760 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=MPRS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 870 0 1 {name=l133 lab=spr}
C {lab_pin.sym} 1720 930 0 1 {name=l134 lab=vrep}
C {lab_pin.sym} 1680 900 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1720 900 0 1 {name=l136 lab=vdd}
T {always on, at the main switch current density at code 0} 1760 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=MNRS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l137 lab=vrep}
C {lab_pin.sym} 1720 1130 0 1 {name=l138 lab=snr}
C {lab_pin.sym} 1680 1100 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1720 1100 0 1 {name=l140 lab=vss}
T {always on, at the main switch current density at code 0} 1760 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1300 0 0 {name=MNR l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 1 {name=l141 lab=snr}
C {lab_pin.sym} 1720 1330 0 1 {name=l142 lab=fnr}
C {lab_pin.sym} 1680 1300 0 0 {name=l143 lab=iref}
C {lab_pin.sym} 1720 1300 0 1 {name=l144 lab=vss}
T {4 fingers, 20 uA} 1760 1340 0 0 0.15 0.15 {}
T {pump sources, 5 uA fingers} 2300 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 700 0 0 {name=MPUb l=1u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 670 0 1 {name=l147 lab=hpb}
C {lab_pin.sym} 2320 730 0 1 {name=l148 lab=sp}
C {lab_pin.sym} 2280 700 0 0 {name=l149 lab=gpb}
C {lab_pin.sym} 2320 700 0 1 {name=l150 lab=vdd}
T {base 100 uA} 2360 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1300 0 0 {name=MNDb l=2u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 1 {name=l151 lab=sn}
C {lab_pin.sym} 2320 1330 0 1 {name=l152 lab=fnb}
C {lab_pin.sym} 2280 1300 0 0 {name=l153 lab=gnb}
C {lab_pin.sym} 2320 1300 0 1 {name=l154 lab=vss}
T {base 100 uA} 2360 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 700 0 0 {name=MPU0 l=1u w=70u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l155 lab=hp0}
C {lab_pin.sym} 2620 730 0 1 {name=l156 lab=sp}
C {lab_pin.sym} 2580 700 0 0 {name=l157 lab=gp0}
C {lab_pin.sym} 2620 700 0 1 {name=l158 lab=vdd}
T {icp0, 35 uA} 2660 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1300 0 0 {name=MND0 l=2u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1270 0 1 {name=l159 lab=sn}
C {lab_pin.sym} 2620 1330 0 1 {name=l160 lab=fn0}
C {lab_pin.sym} 2580 1300 0 0 {name=l161 lab=gn0}
C {lab_pin.sym} 2620 1300 0 1 {name=l162 lab=vss}
T {icp0, 35 uA} 2660 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 700 0 0 {name=MPU1 l=1u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 670 0 1 {name=l163 lab=hp1}
C {lab_pin.sym} 2920 730 0 1 {name=l164 lab=sp}
C {lab_pin.sym} 2880 700 0 0 {name=l165 lab=gp1}
C {lab_pin.sym} 2920 700 0 1 {name=l166 lab=vdd}
T {icp1, 70 uA} 2960 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1300 0 0 {name=MND1 l=2u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1270 0 1 {name=l167 lab=sn}
C {lab_pin.sym} 2920 1330 0 1 {name=l168 lab=fn1}
C {lab_pin.sym} 2880 1300 0 0 {name=l169 lab=gn1}
C {lab_pin.sym} 2920 1300 0 1 {name=l170 lab=vss}
T {icp1, 70 uA} 2960 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 700 0 0 {name=MPU2 l=1u w=280u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 670 0 1 {name=l171 lab=hp2}
C {lab_pin.sym} 3220 730 0 1 {name=l172 lab=sp}
C {lab_pin.sym} 3180 700 0 0 {name=l173 lab=gp2}
C {lab_pin.sym} 3220 700 0 1 {name=l174 lab=vdd}
T {icp2, 140 uA} 3260 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1300 0 0 {name=MND2 l=2u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1270 0 1 {name=l175 lab=sn}
C {lab_pin.sym} 3220 1330 0 1 {name=l176 lab=fn2}
C {lab_pin.sym} 3180 1300 0 0 {name=l177 lab=gn2}
C {lab_pin.sym} 3220 1300 0 1 {name=l178 lab=vss}
T {icp2, 140 uA} 3260 1340 0 0 0.15 0.15 {}
T {steering switches} 3500 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 900 0 0 {name=MPSW l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 1 {name=l179 lab=sp}
C {lab_pin.sym} 3520 930 0 1 {name=l180 lab=vctrl}
C {lab_pin.sym} 3480 900 0 0 {name=l181 lab=up_b}
C {lab_pin.sym} 3520 900 0 1 {name=l182 lab=vdd}
T {output side, under 40 mV at vctrl 0.9 V where headroom is least} 3560 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 900 0 0 {name=MPSD l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 870 0 1 {name=l183 lab=sp}
C {lab_pin.sym} 3820 930 0 1 {name=l184 lab=vdum}
C {lab_pin.sym} 3780 900 0 0 {name=l185 lab=up}
C {lab_pin.sym} 3820 900 0 1 {name=l186 lab=vdd}
T {dummy side, matches the output side} 3860 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1100 0 0 {name=MNSW l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1070 0 1 {name=l187 lab=vctrl}
C {lab_pin.sym} 3520 1130 0 1 {name=l188 lab=sn}
C {lab_pin.sym} 3480 1100 0 0 {name=l189 lab=dn}
C {lab_pin.sym} 3520 1100 0 1 {name=l190 lab=vss}
T {output side, about 10 mV at vctrl 0.3 V where headroom is least} 3560 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1100 0 0 {name=MNSD l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1070 0 1 {name=l191 lab=vdum}
C {lab_pin.sym} 3820 1130 0 1 {name=l192 lab=sn}
C {lab_pin.sym} 3780 1100 0 0 {name=l193 lab=dn_b}
C {lab_pin.sym} 3820 1100 0 1 {name=l194 lab=vss}
T {dummy side, matches the output side} 3860 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1100 0 0 {name=MNSC l=0.13u w=19u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 1070 0 1 {name=l401 lab=vctrl}
C {lab_pin.sym} 4120 1130 0 1 {name=l402 lab=vctrl}
C {lab_pin.sym} 4080 1100 0 0 {name=l403 lab=dn_b}
C {lab_pin.sym} 4120 1100 0 1 {name=l404 lab=vss}
T {cancels the output switch's charge on vctrl, gate on dn_b, drain and source shorted; 19 um centres the drawn offset at code 1 over the corners (20 um gave +1.5, -6.2 and -2.5 ps at typ, slow and fast)} 4160 1140 0 0 0.15 0.15 {}
T {current code, gated by loop_open} -400 1500 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 1650 0 0 {name=xlo VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -340 1650 0 0 {name=l199 lab=loop_open}
C {lab_pin.sym} -260 1650 0 1 {name=l200 lab=lo_b}
T {static logic, smallest cells} -340 1690 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -300 1850 0 0 {name=xen0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -360 1830 0 0 {name=l201 lab=icp0}
C {lab_pin.sym} -360 1870 0 0 {name=l202 lab=lo_b}
C {lab_pin.sym} -240 1850 0 1 {name=l203 lab=enb0}
T {bit enable} -340 1890 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -50 1850 0 0 {name=xenp0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 1850 0 0 {name=l204 lab=enb0}
C {lab_pin.sym} -10 1850 0 1 {name=l205 lab=en0}
T {bit enable} -90 1890 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -300 2050 0 0 {name=xen1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -360 2030 0 0 {name=l206 lab=icp1}
C {lab_pin.sym} -360 2070 0 0 {name=l207 lab=lo_b}
C {lab_pin.sym} -240 2050 0 1 {name=l208 lab=enb1}
T {bit enable} -340 2090 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -50 2050 0 0 {name=xenp1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 2050 0 0 {name=l209 lab=enb1}
C {lab_pin.sym} -10 2050 0 1 {name=l210 lab=en1}
T {bit enable} -90 2090 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -300 2250 0 0 {name=xen2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -360 2230 0 0 {name=l211 lab=icp2}
C {lab_pin.sym} -360 2270 0 0 {name=l212 lab=lo_b}
C {lab_pin.sym} -240 2250 0 1 {name=l213 lab=enb2}
T {bit enable} -340 2290 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -50 2250 0 0 {name=xenp2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 2250 0 0 {name=l214 lab=enb2}
C {lab_pin.sym} -10 2250 0 1 {name=l215 lab=en2}
T {bit enable} -90 2290 0 0 0.15 0.15 {}
T {gate switches, off pulls the gate to its rail} 400 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=MTNNb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l216 lab=iref}
C {lab_pin.sym} 420 1730 0 1 {name=l217 lab=gnb}
C {lab_pin.sym} 380 1700 0 0 {name=l218 lab=lo_b}
C {lab_pin.sym} 420 1700 0 1 {name=l219 lab=vss}
T {gate switch, only gate charge flows} 460 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 1700 0 0 {name=MTNPb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 1670 0 1 {name=l220 lab=iref}
C {lab_pin.sym} 670 1730 0 1 {name=l221 lab=gnb}
C {lab_pin.sym} 630 1700 0 0 {name=l222 lab=loop_open}
C {lab_pin.sym} 670 1700 0 1 {name=l223 lab=vdd}
T {gate switch, PMOS half} 710 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1700 0 0 {name=MTNDb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=l224 lab=gnb}
C {lab_pin.sym} 920 1730 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 880 1700 0 0 {name=l226 lab=loop_open}
C {lab_pin.sym} 920 1700 0 1 {name=l227 lab=vss}
T {holds the gate off} 960 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1950 0 0 {name=MTPNb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1920 0 1 {name=l228 lab=vbp}
C {lab_pin.sym} 420 1980 0 1 {name=l229 lab=gpb}
C {lab_pin.sym} 380 1950 0 0 {name=l230 lab=lo_b}
C {lab_pin.sym} 420 1950 0 1 {name=l231 lab=vss}
T {gate switch, NMOS half} 460 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 1950 0 0 {name=MTPPb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 1920 0 1 {name=l232 lab=vbp}
C {lab_pin.sym} 670 1980 0 1 {name=l233 lab=gpb}
C {lab_pin.sym} 630 1950 0 0 {name=l234 lab=loop_open}
C {lab_pin.sym} 670 1950 0 1 {name=l235 lab=vdd}
T {gate switch, PMOS half} 710 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1950 0 0 {name=MTPUb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1920 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 920 1980 0 1 {name=l237 lab=gpb}
C {lab_pin.sym} 880 1950 0 0 {name=l238 lab=lo_b}
C {lab_pin.sym} 920 1950 0 1 {name=l239 lab=vdd}
T {holds the gate off} 960 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1700 0 0 {name=MTNN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l240 lab=iref}
C {lab_pin.sym} 1420 1730 0 1 {name=l241 lab=gn0}
C {lab_pin.sym} 1380 1700 0 0 {name=l242 lab=en0}
C {lab_pin.sym} 1420 1700 0 1 {name=l243 lab=vss}
T {gate switch, only gate charge flows} 1460 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1700 0 0 {name=MTNP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 1670 0 1 {name=l244 lab=iref}
C {lab_pin.sym} 1670 1730 0 1 {name=l245 lab=gn0}
C {lab_pin.sym} 1630 1700 0 0 {name=l246 lab=enb0}
C {lab_pin.sym} 1670 1700 0 1 {name=l247 lab=vdd}
T {gate switch, PMOS half} 1710 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1700 0 0 {name=MTND0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1670 0 1 {name=l248 lab=gn0}
C {lab_pin.sym} 1920 1730 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1880 1700 0 0 {name=l250 lab=enb0}
C {lab_pin.sym} 1920 1700 0 1 {name=l251 lab=vss}
T {holds the gate off} 1960 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1950 0 0 {name=MTPN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1920 0 1 {name=l252 lab=vbp}
C {lab_pin.sym} 1420 1980 0 1 {name=l253 lab=gp0}
C {lab_pin.sym} 1380 1950 0 0 {name=l254 lab=en0}
C {lab_pin.sym} 1420 1950 0 1 {name=l255 lab=vss}
T {gate switch, NMOS half} 1460 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1950 0 0 {name=MTPP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 1920 0 1 {name=l256 lab=vbp}
C {lab_pin.sym} 1670 1980 0 1 {name=l257 lab=gp0}
C {lab_pin.sym} 1630 1950 0 0 {name=l258 lab=enb0}
C {lab_pin.sym} 1670 1950 0 1 {name=l259 lab=vdd}
T {gate switch, PMOS half} 1710 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1950 0 0 {name=MTPU0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1920 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 1920 1980 0 1 {name=l261 lab=gp0}
C {lab_pin.sym} 1880 1950 0 0 {name=l262 lab=en0}
C {lab_pin.sym} 1920 1950 0 1 {name=l263 lab=vdd}
T {holds the gate off} 1960 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1700 0 0 {name=MTNN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1670 0 1 {name=l264 lab=iref}
C {lab_pin.sym} 2420 1730 0 1 {name=l265 lab=gn1}
C {lab_pin.sym} 2380 1700 0 0 {name=l266 lab=en1}
C {lab_pin.sym} 2420 1700 0 1 {name=l267 lab=vss}
T {gate switch, only gate charge flows} 2460 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 1700 0 0 {name=MTNP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 1670 0 1 {name=l268 lab=iref}
C {lab_pin.sym} 2670 1730 0 1 {name=l269 lab=gn1}
C {lab_pin.sym} 2630 1700 0 0 {name=l270 lab=enb1}
C {lab_pin.sym} 2670 1700 0 1 {name=l271 lab=vdd}
T {gate switch, PMOS half} 2710 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1700 0 0 {name=MTND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1670 0 1 {name=l272 lab=gn1}
C {lab_pin.sym} 2920 1730 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 2880 1700 0 0 {name=l274 lab=enb1}
C {lab_pin.sym} 2920 1700 0 1 {name=l275 lab=vss}
T {holds the gate off} 2960 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1950 0 0 {name=MTPN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1920 0 1 {name=l276 lab=vbp}
C {lab_pin.sym} 2420 1980 0 1 {name=l277 lab=gp1}
C {lab_pin.sym} 2380 1950 0 0 {name=l278 lab=en1}
C {lab_pin.sym} 2420 1950 0 1 {name=l279 lab=vss}
T {gate switch, NMOS half} 2460 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 1950 0 0 {name=MTPP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 1920 0 1 {name=l280 lab=vbp}
C {lab_pin.sym} 2670 1980 0 1 {name=l281 lab=gp1}
C {lab_pin.sym} 2630 1950 0 0 {name=l282 lab=enb1}
C {lab_pin.sym} 2670 1950 0 1 {name=l283 lab=vdd}
T {gate switch, PMOS half} 2710 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1950 0 0 {name=MTPU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1920 0 1 {name=l284 lab=vdd}
C {lab_pin.sym} 2920 1980 0 1 {name=l285 lab=gp1}
C {lab_pin.sym} 2880 1950 0 0 {name=l286 lab=en1}
C {lab_pin.sym} 2920 1950 0 1 {name=l287 lab=vdd}
T {holds the gate off} 2960 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1700 0 0 {name=MTNN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1670 0 1 {name=l288 lab=iref}
C {lab_pin.sym} 3420 1730 0 1 {name=l289 lab=gn2}
C {lab_pin.sym} 3380 1700 0 0 {name=l290 lab=en2}
C {lab_pin.sym} 3420 1700 0 1 {name=l291 lab=vss}
T {gate switch, only gate charge flows} 3460 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 1700 0 0 {name=MTNP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3670 1670 0 1 {name=l292 lab=iref}
C {lab_pin.sym} 3670 1730 0 1 {name=l293 lab=gn2}
C {lab_pin.sym} 3630 1700 0 0 {name=l294 lab=enb2}
C {lab_pin.sym} 3670 1700 0 1 {name=l295 lab=vdd}
T {gate switch, PMOS half} 3710 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1700 0 0 {name=MTND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1670 0 1 {name=l296 lab=gn2}
C {lab_pin.sym} 3920 1730 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 3880 1700 0 0 {name=l298 lab=enb2}
C {lab_pin.sym} 3920 1700 0 1 {name=l299 lab=vss}
T {holds the gate off} 3960 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1950 0 0 {name=MTPN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1920 0 1 {name=l300 lab=vbp}
C {lab_pin.sym} 3420 1980 0 1 {name=l301 lab=gp2}
C {lab_pin.sym} 3380 1950 0 0 {name=l302 lab=en2}
C {lab_pin.sym} 3420 1950 0 1 {name=l303 lab=vss}
T {gate switch, NMOS half} 3460 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 1950 0 0 {name=MTPP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3670 1920 0 1 {name=l304 lab=vbp}
C {lab_pin.sym} 3670 1980 0 1 {name=l305 lab=gp2}
C {lab_pin.sym} 3630 1950 0 0 {name=l306 lab=enb2}
C {lab_pin.sym} 3670 1950 0 1 {name=l307 lab=vdd}
T {gate switch, PMOS half} 3710 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1950 0 0 {name=MTPU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 1920 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 3920 1980 0 1 {name=l309 lab=gp2}
C {lab_pin.sym} 3880 1950 0 0 {name=l310 lab=en2}
C {lab_pin.sym} 3920 1950 0 1 {name=l311 lab=vdd}
T {holds the gate off} 3960 1990 0 0 0.15 0.15 {}
T {vctrl preset, powered only while the loop is open} 400 2200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2350 0 0 {name=MPPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2320 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 420 2380 0 1 {name=l313 lab=pt}
C {lab_pin.sym} 380 2350 0 0 {name=l314 lab=lo_b}
C {lab_pin.sym} 420 2350 0 1 {name=l315 lab=vdd}
T {divider enable} 460 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 2350 0 0 {name=RPT w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 2320 0 1 {name=l316 lab=pt}
C {lab_pin.sym} 700 2380 0 1 {name=l317 lab=vpre}
T {about 10 kOhm} 740 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 2550 0 0 {name=RPB w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 2520 0 1 {name=l318 lab=vpre}
C {lab_pin.sym} 700 2580 0 1 {name=l319 lab=pbot}
T {matched to RPT, preset at vdd/2} 740 2590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2550 0 0 {name=MNPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2520 0 1 {name=l320 lab=pbot}
C {lab_pin.sym} 420 2580 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 380 2550 0 0 {name=l322 lab=loop_open}
C {lab_pin.sym} 420 2550 0 1 {name=l323 lab=vss}
T {divider enable} 460 2590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2350 0 0 {name=MNPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2320 0 1 {name=l324 lab=vctrl}
C {lab_pin.sym} 1020 2380 0 1 {name=l325 lab=vpre}
C {lab_pin.sym} 980 2350 0 0 {name=l326 lab=loop_open}
C {lab_pin.sym} 1020 2350 0 1 {name=l327 lab=vss}
T {preset switch} 1060 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2350 0 0 {name=MPPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2320 0 1 {name=l328 lab=vpre}
C {lab_pin.sym} 1320 2380 0 1 {name=l329 lab=vctrl}
C {lab_pin.sym} 1280 2350 0 0 {name=l330 lab=lo_b}
C {lab_pin.sym} 1320 2350 0 1 {name=l331 lab=vdd}
T {preset switch, PMOS half} 1360 2390 0 0 0.15 0.15 {}
T {group headers and footers, open with the group so that a disabled group leaks through two stacked devices} 2300 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 350 0 0 {name=MPHb l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 320 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 2320 380 0 1 {name=l333 lab=hpb}
C {lab_pin.sym} 2280 350 0 0 {name=l334 lab=loop_open}
C {lab_pin.sym} 2320 350 0 1 {name=l335 lab=vdd}
T {header, base, 4 um fingers at 2.5 uA/um, about 2 mV} 2360 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1550 0 0 {name=MNFb l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1520 0 1 {name=l336 lab=fnb}
C {lab_pin.sym} 2320 1580 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 2280 1550 0 0 {name=l338 lab=lo_b}
C {lab_pin.sym} 2320 1550 0 1 {name=l339 lab=vss}
T {footer, base, 2 um fingers at 5 uA/um} 2360 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 350 0 0 {name=MPH0 l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 320 0 1 {name=l340 lab=vdd}
C {lab_pin.sym} 2620 380 0 1 {name=l341 lab=hp0}
C {lab_pin.sym} 2580 350 0 0 {name=l342 lab=enb0}
C {lab_pin.sym} 2620 350 0 1 {name=l343 lab=vdd}
T {header, icp0, the base density} 2660 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1550 0 0 {name=MNF0 l=0.13u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1520 0 1 {name=l344 lab=fn0}
C {lab_pin.sym} 2620 1580 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 2580 1550 0 0 {name=l346 lab=en0}
C {lab_pin.sym} 2620 1550 0 1 {name=l347 lab=vss}
T {footer, icp0, the base density} 2660 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 350 0 0 {name=MPH1 l=0.13u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 320 0 1 {name=l348 lab=vdd}
C {lab_pin.sym} 2920 380 0 1 {name=l349 lab=hp1}
C {lab_pin.sym} 2880 350 0 0 {name=l350 lab=enb1}
C {lab_pin.sym} 2920 350 0 1 {name=l351 lab=vdd}
T {header, icp1, the base density} 2960 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1550 0 0 {name=MNF1 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1520 0 1 {name=l352 lab=fn1}
C {lab_pin.sym} 2920 1580 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 2880 1550 0 0 {name=l354 lab=en1}
C {lab_pin.sym} 2920 1550 0 1 {name=l355 lab=vss}
T {footer, icp1, the base density} 2960 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 350 0 0 {name=MPH2 l=0.13u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 320 0 1 {name=l356 lab=vdd}
C {lab_pin.sym} 3220 380 0 1 {name=l357 lab=hp2}
C {lab_pin.sym} 3180 350 0 0 {name=l358 lab=enb2}
C {lab_pin.sym} 3220 350 0 1 {name=l359 lab=vdd}
T {header, icp2, the base density} 3260 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1550 0 0 {name=MNF2 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1520 0 1 {name=l360 lab=fn2}
C {lab_pin.sym} 3220 1580 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 3180 1550 0 0 {name=l362 lab=en2}
C {lab_pin.sym} 3220 1550 0 1 {name=l363 lab=vss}
T {footer, icp2, the base density} 3260 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 350 0 0 {name=MPHR l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 320 0 1 {name=l364 lab=vdd}
C {lab_pin.sym} 1720 380 0 1 {name=l365 lab=hpr}
C {lab_pin.sym} 1680 350 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 1720 350 0 1 {name=l367 lab=vdd}
T {replica header, always on, the base fingers and density} 1760 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1550 0 0 {name=MNFR l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1520 0 1 {name=l368 lab=fnr}
C {lab_pin.sym} 1720 1580 0 1 {name=l369 lab=vss}
C {lab_pin.sym} 1680 1550 0 0 {name=l370 lab=vdd}
C {lab_pin.sym} 1720 1550 0 1 {name=l371 lab=vss}
T {replica footer, always on, the base fingers and density} 1760 1590 0 0 0.15 0.15 {}
