* Behavioural divider buffer

.subckt div_buffer low_p low_n high_p high_n band ibias out vdd vss
bout out vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(20 * v(high_p, high_n)))
rbias ibias vss 10k
.ends div_buffer
