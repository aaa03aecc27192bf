* Dual-band oscillator

.subckt vco a_p a_n b_p b_n vctrl bank4 bank3 bank2 bank1 bank0 en_low en_high ib_low ib_high vdd vss

* low section
xtank_low a_p a_n vctrl bank4 bank3 bank2 bank1 bank0 vdd vss tank_low
xgm_low a_p a_n en_low ib_low bank4 bank3 vdd vss gm_low
xcoil_low a_p a_n vdd coil l=1.1n f0=4e9 cp=27f

* high section
xtank_high b_p b_n vctrl bank4 bank3 bank2 bank1 bank0 vdd vss tank_high
xgm_high b_p b_n en_high ib_high bank4 bank3 vdd vss gm_high
xcoil_high b_p b_n vdd coil l=1.2n f0=7.5e9 cp=30f

* coupling
xcoupling a_p a_n b_p b_n tank_coupling
.ends vco
