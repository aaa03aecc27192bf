* Behavioural output buffer, a load only

.subckt out_buffer low_p low_n high_p high_n band ibias clk_out clk_out_b vdd vss
rout clk_out vss 10k
rout_b clk_out_b vss 10k
rbias ibias vss 10k
.ends out_buffer
