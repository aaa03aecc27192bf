* Behavioural charge pump, 200 uA

.subckt charge_pump up up_b dn dn_b vctrl icp2 icp1 icp0 loop_open iref vdd vss
bpump vss vctrl i = 200e-6 * (v(up, vss) - v(dn, vss)) / 1.2
riref iref vss 10k
.ends charge_pump
