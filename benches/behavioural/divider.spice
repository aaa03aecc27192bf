* Behavioural divider, fixed at the high band

.subckt divider in_p in_n p2 p1 p0 fb vdd vss
ain [%vd(in_p in_n)] [in_digital] divider_input
adivide in_digital fb_digital divider_count
aout [fb_digital] [fb] divider_output
.model divider_input adc_bridge(in_low = 0 in_high = 0 rise_delay = 1e-12 fall_delay = 1e-12)
.model divider_count d_fdiv(div_factor = 30 high_cycles = 15 i_count = 0 rise_delay = 60e-12 fall_delay = 60e-12)
.model divider_output dac_bridge(out_low = 0 out_high = 1.2 t_rise = 30e-12 t_fall = 30e-12)
.ends divider
