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
C {sg13g2_stdcells/sg13g2_buf_1.sym} 100 100 0 0 {name=xalign VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 100 0 0 {name=l5 lab=upi}
C {lab_pin.sym} 140 100 0 1 {name=l6 lab=upa}
T {up_b falls about 60 ps before dn_b in lock, so the up side waits as long} 60 140 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 400 0 0 {name=xclr VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 400 0 0 {name=l7 lab=lock_clear}
C {lab_pin.sym} 140 400 0 1 {name=l8 lab=clear_b}
T {clear is synchronous to the logic clock} 60 440 0 0 0.15 0.15 {}
T {window delays} 400 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 0 0 0 {name=xdup1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 0 0 0 {name=l9 lab=upa}
C {lab_pin.sym} 440 0 0 1 {name=l10 lab=up_late}
T {window delay stage, about 45 ps at typ} 360 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 200 0 0 {name=xddn1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 200 0 0 {name=l11 lab=dni}
C {lab_pin.sym} 440 200 0 1 {name=l12 lab=dn_late}
T {window delay stage, about 45 ps at typ} 360 240 0 0 0.15 0.15 {}
T {sticky samplers} 1100 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 850 0 0 0 {name=xholdup VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 790 -20 0 0 {name=l13 lab=up_late}
C {lab_pin.sym} 790 20 0 0 {name=l14 lab=lead_up}
C {lab_pin.sym} 910 0 0 1 {name=l15 lab=set_up}
T {holds the flag once set} 810 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 0 0 0 {name=xlatchup VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 -20 0 0 {name=l16 lab=dni}
C {lab_pin.sym} 1060 0 0 0 {name=l17 lab=set_up}
C {lab_pin.sym} 1060 20 0 0 {name=l18 lab=clear_b}
C {lab_pin.sym} 1240 -20 0 1 {name=l19 lab=lead_up}
C {lab_pin.sym} 1240 0 0 1 {name=l20 lab=lead_up_b}
T {dn samples the delayed up, so a set flop means up led by more than the window} 1110 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 850 300 0 0 {name=xholddn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 790 280 0 0 {name=l21 lab=dn_late}
C {lab_pin.sym} 790 320 0 0 {name=l22 lab=lead_dn}
C {lab_pin.sym} 910 300 0 1 {name=l23 lab=set_dn}
T {holds the flag once set} 810 340 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 300 0 0 {name=xlatchdn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 280 0 0 {name=l24 lab=upa}
C {lab_pin.sym} 1060 300 0 0 {name=l25 lab=set_dn}
C {lab_pin.sym} 1060 320 0 0 {name=l26 lab=clear_b}
C {lab_pin.sym} 1240 280 0 1 {name=l27 lab=lead_dn}
C {lab_pin.sym} 1240 300 0 1 {name=l28 lab=lead_dn_b}
T {up samples the delayed dn, so a set flop means dn led by more than the window} 1110 340 0 0 0.15 0.15 {}
T {flag} 1500 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1550 100 0 0 {name=xflag VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1490 80 0 0 {name=l29 lab=lead_up}
C {lab_pin.sym} 1490 120 0 0 {name=l30 lab=lead_dn}
C {lab_pin.sym} 1610 100 0 1 {name=l31 lab=phase_flag}
T {either direction} 1510 140 0 0 0.15 0.15 {}
T {wire loads} 1850 -120 0 0 0.25 0.25 {}
C {capa.sym} 1900 100 0 0 {name=Cw0 m=1 value=3f}
C {lab_pin.sym} 1900 70 0 1 {name=l32 lab=upa}
C {lab_pin.sym} 1900 130 0 1 {name=l33 lab=vss}
T {wire load} 1940 140 0 0 0.15 0.15 {}
C {capa.sym} 2020 100 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 2020 70 0 1 {name=l34 lab=dni}
C {lab_pin.sym} 2020 130 0 1 {name=l35 lab=vss}
T {wire load} 2060 140 0 0 0.15 0.15 {}
C {capa.sym} 2140 100 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 2140 70 0 1 {name=l36 lab=up_late}
C {lab_pin.sym} 2140 130 0 1 {name=l37 lab=vss}
T {wire load} 2180 140 0 0 0.15 0.15 {}
C {capa.sym} 2260 100 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 2260 70 0 1 {name=l38 lab=dn_late}
C {lab_pin.sym} 2260 130 0 1 {name=l39 lab=vss}
T {wire load} 2300 140 0 0 0.15 0.15 {}
