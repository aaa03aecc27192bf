* Behavioural clock halver

.subckt clock_halver in out vdd vss
ain [in] [in_digital] halver_input
ahalve in_digital out_digital halver_count
aout [out_digital] [out] halver_output
.model halver_input adc_bridge(in_low = 0.6 in_high = 0.6 rise_delay = 1e-12 fall_delay = 1e-12)
.model halver_count d_fdiv(div_factor = 2 high_cycles = 1 i_count = 0 rise_delay = 50e-12 fall_delay = 50e-12)
.model halver_output dac_bridge(out_low = 0 out_high = 1.2 t_rise = 50e-12 t_fall = 50e-12)
.ends clock_halver
