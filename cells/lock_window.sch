v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=up_b}
C {ipin.sym} -600 40 0 0 {name=p2 lab=dn_b}
C {ipin.sym} -600 80 0 0 {name=p3 lab=lock_clear}
C {opin.sym} -600 120 0 0 {name=p4 lab=phase_flag}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
T {input buffers} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 0 0 0 {name=xinup VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 0 0 0 {name=l1 lab=up_b}
C {lab_pin.sym} 140 0 0 1 {name=l2 lab=upi}
T {one small input on each switch gate, so both see the same load} 60 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 200 0 0 {name=xindn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 200 0 0 {name=l3 lab=dn_b}
C {lab_pin.sym} 140 200 0 1 {name=l4 lab=dni}
T {one small input on each switch gate, so both see the same load} 60 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 400 0 0 {name=xclr VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 400 0 0 {name=l5 lab=lock_clear}
C {lab_pin.sym} 140 400 0 1 {name=l6 lab=clear_b}
T {clear is synchronous to the logic clock} 60 440 0 0 0.15 0.15 {}
T {window delays} 400 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 400 0 0 0 {name=xdup1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 0 0 0 {name=l7 lab=upi}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=up_d1}
T {window delay stage, passes the shortest reset pulse} 360 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 650 0 0 0 {name=xdup2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 610 0 0 0 {name=l9 lab=up_d1}
C {lab_pin.sym} 690 0 0 1 {name=l10 lab=up_late}
T {sets the window with the other stages} 610 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 400 200 0 0 {name=xddn1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 200 0 0 {name=l11 lab=dni}
C {lab_pin.sym} 440 200 0 1 {name=l12 lab=dn_d1}
T {window delay stage, passes the shortest reset pulse} 360 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 650 200 0 0 {name=xddn2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 610 200 0 0 {name=l13 lab=dn_d1}
C {lab_pin.sym} 690 200 0 1 {name=l14 lab=dn_late}
T {sets the window with the other stages} 610 240 0 0 0.15 0.15 {}
T {sticky samplers} 1100 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1100 0 0 0 {name=xholdup VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 -20 0 0 {name=l15 lab=up_late}
C {lab_pin.sym} 1040 20 0 0 {name=l16 lab=lead_up}
C {lab_pin.sym} 1160 0 0 1 {name=l17 lab=set_up}
T {holds the flag once set} 1060 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1400 0 0 0 {name=xlatchup VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1310 -20 0 0 {name=l18 lab=dni}
C {lab_pin.sym} 1310 0 0 0 {name=l19 lab=set_up}
C {lab_pin.sym} 1310 20 0 0 {name=l20 lab=clear_b}
C {lab_pin.sym} 1490 -20 0 1 {name=l21 lab=lead_up}
C {lab_pin.sym} 1490 0 0 1 {name=l22 lab=lead_up_b}
T {dn samples the delayed up, so a set flop means up led by more than the window} 1360 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1100 300 0 0 {name=xholddn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 280 0 0 {name=l23 lab=dn_late}
C {lab_pin.sym} 1040 320 0 0 {name=l24 lab=lead_dn}
C {lab_pin.sym} 1160 300 0 1 {name=l25 lab=set_dn}
T {holds the flag once set} 1060 340 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1400 300 0 0 {name=xlatchdn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1310 280 0 0 {name=l26 lab=upi}
C {lab_pin.sym} 1310 300 0 0 {name=l27 lab=set_dn}
C {lab_pin.sym} 1310 320 0 0 {name=l28 lab=clear_b}
C {lab_pin.sym} 1490 280 0 1 {name=l29 lab=lead_dn}
C {lab_pin.sym} 1490 300 0 1 {name=l30 lab=lead_dn_b}
T {up samples the delayed dn, so a set flop means dn led by more than the window} 1360 340 0 0 0.15 0.15 {}
T {flag} 1750 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1800 100 0 0 {name=xflag VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1740 80 0 0 {name=l31 lab=lead_up}
C {lab_pin.sym} 1740 120 0 0 {name=l32 lab=lead_dn}
C {lab_pin.sym} 1860 100 0 1 {name=l33 lab=phase_flag}
T {either direction} 1760 140 0 0 0.15 0.15 {}
T {wire loads} 2100 -120 0 0 0.25 0.25 {}
C {capa.sym} 2150 100 0 0 {name=Cw0 m=1 value=3f}
C {lab_pin.sym} 2150 70 0 1 {name=l34 lab=upi}
C {lab_pin.sym} 2150 130 0 1 {name=l35 lab=vss}
T {wire load} 2190 140 0 0 0.15 0.15 {}
C {capa.sym} 2270 100 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 2270 70 0 1 {name=l36 lab=dni}
C {lab_pin.sym} 2270 130 0 1 {name=l37 lab=vss}
T {wire load} 2310 140 0 0 0.15 0.15 {}
C {capa.sym} 2390 100 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 2390 70 0 1 {name=l38 lab=up_late}
C {lab_pin.sym} 2390 130 0 1 {name=l39 lab=vss}
T {wire load} 2430 140 0 0 0.15 0.15 {}
C {capa.sym} 2510 100 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 2510 70 0 1 {name=l40 lab=dn_late}
C {lab_pin.sym} 2510 130 0 1 {name=l41 lab=vss}
T {wire load} 2550 140 0 0 0.15 0.15 {}
