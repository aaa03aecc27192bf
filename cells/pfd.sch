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
T {reset with delay} 400 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 150 0 0 {name=xrst VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 130 0 0 {name=l11 lab=qup}
C {lab_pin.sym} 440 170 0 0 {name=l12 lab=qdn}
C {lab_pin.sym} 560 150 0 1 {name=l13 lab=rst_n}
T {both high starts the reset} 460 190 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 150 0 0 {name=xdly1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 150 0 0 {name=l14 lab=rst_n}
C {lab_pin.sym} 790 150 0 1 {name=l15 lab=rst_d}
T {delay stage} 710 190 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 950 150 0 0 {name=xdly2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 910 150 0 0 {name=l16 lab=rst_d}
C {lab_pin.sym} 990 150 0 1 {name=l17 lab=rst_b}
T {delay stage, keeps the reset low until both flops have cleared} 910 190 0 0 0.15 0.15 {}
T {switch drivers} 400 380 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 500 500 0 0 {name=xupbo VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 500 0 0 {name=l18 lab=qup}
C {lab_pin.sym} 540 500 0 1 {name=l19 lab=up_b}
T {output-side PMOS switch, its rising edge ends the up charge} 460 540 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 600 0 0 {name=xupbo2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 600 0 0 {name=l60 lab=qup}
C {lab_pin.sym} 540 600 0 1 {name=l61 lab=up_b}
T {with xupbo a 1.5x driver, the strength that balanced the up and dn charge best over the corners} 460 640 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 750 500 0 0 {name=xupo VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 690 480 0 0 {name=l20 lab=qup_b}
C {lab_pin.sym} 690 520 0 0 {name=l21 lab=up_b}
C {lab_pin.sym} 810 500 0 1 {name=l22 lab=up}
T {dummy-side PMOS switch} 690 560 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 500 700 0 0 {name=xdno VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 700 0 0 {name=l23 lab=qdn}
C {lab_pin.sym} 540 700 0 1 {name=l24 lab=dn}
T {output-side NMOS switch, its falling edge ends the dn charge} 460 740 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 750 700 0 0 {name=xdnbo VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 690 680 0 0 {name=l25 lab=qdn}
C {lab_pin.sym} 690 720 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 810 700 0 1 {name=l27 lab=dn_b}
T {dummy-side NMOS switch, the smallest nor so that it opens after the output-side PMOS switch closes} 690 760 0 0 0.15 0.15 {}
T {Each dummy switch opens before its output switch closes and closes again only after the output switch has opened, which the gate enforces by reading the output switch's own gate. The source current is then never shared between the two paths, so each side's charge runs from the dummy switch opening to the output switch opening, two edges of the same direction and slope, and the charge does not move with vctrl.} 400 820 0 0 0.15 0.15 {}
