* pfd as the schematic netlists it (shortened)
.subckt pfd ref fb up up_b dn dn_b vdd vss
xup qup qup_b ref vdd rst_b vdd vss sg13g2_dfrbp_1
xdn qdn qdn_b fb vdd rst_b vdd vss sg13g2_dfrbp_1
Cw0 up vss 5f m=1
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP2 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
