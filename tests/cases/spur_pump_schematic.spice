* charge_pump as the schematic netlists it (shortened)
.subckt charge_pump up up_b dn dn_b vctrl icp2 icp1 icp0 loop_open iref vdd vss
XMNREF iref iref vss vss sg13_lv_nmos w=16.8u l=2u ng=4 m=1
XMPSW vctrl up_b sp vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
XCDUM vdum vss cap_cmim w=36u l=36u m=1
.ends
