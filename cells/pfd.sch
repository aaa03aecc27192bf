v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 40 0 0 {name=p2 lab=fb}
C {opin.sym} -600 80 0 0 {name=p3 lab=up}
C {opin.sym} -600 120 0 0 {name=p4 lab=up_b}
C {opin.sym} -600 160 0 0 {name=p5 lab=dn}
C {opin.sym} -600 200 0 0 {name=p6 lab=dn_b}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 280 0 0 {name=p8 lab=vss}
T {phase detector flops} -100 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rst_b}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=qup}
C {lab_pin.sym} 90 0 0 1 {name=l5 lab=qup_b}
T {D tied high, clocked by ref} -40 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 300 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 280 0 0 {name=l6 lab=fb}
C {lab_pin.sym} -90 300 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -90 320 0 0 {name=l8 lab=rst_b}
C {lab_pin.sym} 90 280 0 1 {name=l9 lab=qdn}
C {lab_pin.sym} 90 300 0 1 {name=l10 lab=qdn_b}
T {D tied high, clocked by fb} -40 340 0 0 0.15 0.15 {}
T {reset} 400 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 500 150 0 0 {name=xrst VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 130 0 0 {name=l11 lab=qup}
C {lab_pin.sym} 440 170 0 0 {name=l12 lab=qdn}
C {lab_pin.sym} 560 150 0 1 {name=l13 lab=rst_b}
T {both high starts the reset. It drives both RESET_B pins with no delay stage, since the flops' own reset path outlasts the switches' turn-on more than tenfold. x2 for a sharp RESET_B edge, which the flops' weak reset PMOS needs; 45 ps shorter pulse than x1 at slow} 460 190 0 0 0.15 0.15 {}
T {switch drivers} 400 380 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 500 0 0 {name=xupd VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 500 0 0 {name=l18 lab=qup}
C {lab_pin.sym} 540 500 0 1 {name=l19 lab=up_b}
T {output PMOS switch, one stage after Q; x4 so that the pump's gate-line wiring barely slows the edges} 460 540 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 500 600 0 0 {name=xupbd VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 600 0 0 {name=l40 lab=qup_b}
C {lab_pin.sym} 540 600 0 1 {name=l41 lab=up_b}
T {two stages after Q_N, which leads Q by one stage inside the flop} 460 640 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 750 500 0 0 {name=xupdb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 500 0 0 {name=l20 lab=qup_b}
C {lab_pin.sym} 790 500 0 1 {name=l21 lab=up}
T {dummy-side PMOS switch, one stage after Q_N} 710 540 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 750 600 0 0 {name=xupbdb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 600 0 0 {name=l42 lab=qup}
C {lab_pin.sym} 790 600 0 1 {name=l43 lab=up}
T {two stages after Q} 710 640 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1000 470 0 0 {name=xupk1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 470 0 0 {name=l22 lab=up}
C {lab_pin.sym} 1040 470 0 1 {name=l23 lab=up_b}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1000 530 0 0 {name=xupk2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 530 0 0 {name=l24 lab=up_b}
C {lab_pin.sym} 1040 530 0 1 {name=l25 lab=up}
T {as strong as the two drivers of a node together, holds the crossing near mid-rail} 960 570 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 700 0 0 {name=xdnd VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 700 0 0 {name=l26 lab=qdn}
C {lab_pin.sym} 540 700 0 1 {name=l27 lab=dn_b}
T {dummy-side NMOS switch, as xupd} 460 740 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 500 800 0 0 {name=xdnbd VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 800 0 0 {name=l44 lab=qdn_b}
C {lab_pin.sym} 540 800 0 1 {name=l45 lab=dn_b}
T {as xupbd} 460 840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 750 700 0 0 {name=xdndb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 700 0 0 {name=l28 lab=qdn_b}
C {lab_pin.sym} 790 700 0 1 {name=l29 lab=dn}
T {output NMOS switch, as xupdb} 710 740 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 750 800 0 0 {name=xdnbdb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 800 0 0 {name=l46 lab=qdn}
C {lab_pin.sym} 790 800 0 1 {name=l47 lab=dn}
T {as xupbdb} 710 840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1000 670 0 0 {name=xdnk1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 670 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 1040 670 0 1 {name=l31 lab=dn_b}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1000 730 0 0 {name=xdnk2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 730 0 0 {name=l32 lab=dn_b}
C {lab_pin.sym} 1040 730 0 1 {name=l33 lab=dn}
T {as on the up side} 960 770 0 0 0.15 0.15 {}
T {Each node of a steering pair is driven one stage after one flop output and two stages after the other, so both nodes sit on average one stage after Q at the set and at the reset edge alike. The up output switch (up_b) and the dn output switch (dn) come from opposite flop outputs, because one is a PMOS and the other an NMOS, so a lead of Q_N over Q that reached the switches would widen one pulse against the other. Q and Q_N carry equal loads, and the two sides are the same cells.} 400 900 0 0 0.15 0.15 {}
