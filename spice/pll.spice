* Leeward-Tank PLL top

* vctrl is brought out as an analog test pin, so a bench can hold or watch it.
.subckt pll ref band bank4 bank3 bank2 bank1 bank0 icp2 icp1 icp0 en_bias en_low en_high
+ loop_open vctrl clk_out clk_out_b clk_half fb_half lock_clear phase_flag vdd vss

* bias
xbias en_bias ib_gm_low ib_gm_high ib_divbuf ib_outbuf iref_cp vdd vss bias

* oscillator, both sections
xvco a_p a_n b_p b_n vctrl bank4 bank3 bank2 bank1 bank0 en_low en_high ib_gm_low ib_gm_high
+ vdd vss vco

* feedback path
xdivbuf a_p a_n b_p b_n band ib_divbuf div_p div_n vdd vss div_buffer
xdivider div_p div_n band band band fb vdd vss divider

* phase detector, pump and filter
* Both detector inputs pass through the same kit buffer, so the reference
* and the divider's last cell reach the flip-flops with matched edges.
xref_buffer ref_pfd ref vdd vss sg13g2_buf_2
xfb_buffer fb_pfd fb vdd vss sg13g2_buf_2
xpfd ref_pfd fb_pfd up up_b dn dn_b vdd vss pfd
xpump up up_b dn dn_b vctrl icp2 icp1 icp0 loop_open iref_cp vdd vss charge_pump
xwindow up_b dn_b lock_clear phase_flag vdd vss lock_window
xfilter vctrl vss loop_filter

* output
xout a_p a_n b_p b_n band ib_outbuf clk_out clk_out_b vdd vss out_buffer

* logic clock and counted feedback
xref_half ref clk_half vdd vss clock_halver
xfb_half fb fb_half vdd vss clock_halver

* wire loads between blocks, estimated from block spacing
cwire_fb fb vss 10f
cwire_vctrl vctrl vss 20f
cwire_ref ref vss 10f
cwire_flag phase_flag vss 5f
.ends pll
