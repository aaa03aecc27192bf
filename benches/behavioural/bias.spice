* Behavioural bias

.subckt bias en ib_gm_low ib_gm_high ib_divbuf ib_outbuf iref_cp vdd vss
igm_low vdd ib_gm_low 50u
igm_high vdd ib_gm_high 50u
idivbuf vdd ib_divbuf 50u
ioutbuf vdd ib_outbuf 50u
ipump vdd iref_cp 20u
.ends bias
