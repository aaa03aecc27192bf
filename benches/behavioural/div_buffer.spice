* Behavioural divider buffer

.subckt div_buffer low_p low_n high_p high_n band ibias out_p out_n vdd vss
bout_p out_p vss v = v(vdd, vss) - 0.3 + 0.3 * tanh(20 * v(high_p, high_n))
bout_n out_n vss v = v(vdd, vss) - 0.3 - 0.3 * tanh(20 * v(high_p, high_n))
rbias ibias vss 10k
.ends div_buffer
