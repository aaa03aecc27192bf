# pll_ctrl timing

current_design pll_ctrl

# The logic clock is the reference halved. fb_half is bounded by its
# fastest rate, the low band's wrong mode at the top code.
create_clock -name clk -period 8.0 [get_ports clk]
create_clock -name fb_half -period 3.5 [get_ports fb_half]

# 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register port and analog pins, on clk
set non_clock_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay 2.0 -clock clk $non_clock_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $non_clock_inputs
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# The reset is asserted at any time and released on clk through reset_sync.
# fb_half is still while it is low, because reset turns the Gm stages off.
set_false_path -from [get_ports rst_n]

# The phase flag is one bit through its own two-flop synchroniser
set_false_path -from [get_ports phase_flag]

# Each Gray bit reaches its first synchroniser flop within 1 ns of its
# fb_half edge, short against fb_half's 3.5 ns, so the synchroniser never
# sees two bits in flight. The bound takes the place of the two clocks'
# relation, which has no meaning here, and leaves out the clock trees'
# latency, so that hold repair does not pad the bits to the capture clock.
set gray_flops [all_registers -clock fb_half]
set first_stage [all_registers -clock clk]
set_max_delay 1.0 -ignore_clock_latency -from $gray_flops -to $first_stage
set_min_delay 0.0 -ignore_clock_latency -from $gray_flops -to $first_stage
