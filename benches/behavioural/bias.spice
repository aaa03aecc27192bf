* Behavioural bias

* Each output is a current source with an output resistance to the rail, so
* an output left open still has a solution.
.subckt bias en ib_gm_low ib_gm_high ib_divbuf ib_outbuf iref_cp vdd vss
igm_low vdd ib_gm_low 50u
igm_high vdd ib_gm_high 50u
idivbuf vdd ib_divbuf 50u
ioutbuf vdd ib_outbuf 50u
ipump vdd iref_cp 20u
rgm_low vdd ib_gm_low 1meg
rgm_high vdd ib_gm_high 1meg
rdivbuf vdd ib_divbuf 1meg
routbuf vdd ib_outbuf 1meg
rpump vdd iref_cp 1meg
.ends bias
