* Behavioural tri-state phase detector

.subckt pfd ref fb up up_b dn dn_b vdd vss
ainputs [ref fb] [ref_digital fb_digital] pfd_input
aup one ref_digital null reset up_digital up_b_digital pfd_flop
adn one fb_digital null reset dn_digital dn_b_digital pfd_flop
areset [up_digital dn_digital] reset pfd_reset
aone one pfd_high
aoutputs [up_digital up_b_digital dn_digital dn_b_digital] [up up_b dn dn_b] pfd_output
.model pfd_input adc_bridge(in_low = 0.6 in_high = 0.6 rise_delay = 1e-12 fall_delay = 1e-12)
.model pfd_flop d_dff(clk_delay = 60e-12 reset_delay = 60e-12)
.model pfd_reset d_and(rise_delay = 150e-12 fall_delay = 30e-12)
.model pfd_high d_pullup
.model pfd_output dac_bridge(out_low = 0 out_high = 1.2 t_rise = 30e-12 t_fall = 30e-12)
.ends pfd
