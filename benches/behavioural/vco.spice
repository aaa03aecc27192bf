* Behavioural oscillator

* The phase integrates the frequency on a 1 F node, in cycles. The current is
* held at zero for the operating point, which would otherwise have no solution.
.subckt vco a_p a_n b_p b_n vctrl bank4 bank3 bank2 bank1 bank0 en_low en_high ib_low ib_high vdd vss
+ fc=7.5e9 kvco=450e6 amplitude=0.4
bfrequency vss phase i = (time > 0) ? (fc + kvco * (v(vctrl, vss) - 0.6)) : 0
cphase phase vss 1
rphase phase vss 1e12

* high section carries the wanted mode
bhigh_p b_p vdd v = amplitude * sin(2 * pi * v(phase, vss))
bhigh_n b_n vdd v = -amplitude * sin(2 * pi * v(phase, vss))

* tail bias inputs as diode loads
rib_low ib_low vss 10k
rib_high ib_high vss 10k

* low section is quiet in the high band
ra_p a_p vdd 100
ra_n a_n vdd 100
.ends vco
