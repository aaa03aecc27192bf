* Phase detector and pump fixture

* The reference source and the feedback source are the deck's, as are the
* pump code and the supplies. ref_source is the reference generator's
* open-circuit output and fb_source the input of the inverter that stands
* for the divider's output stage. ref_pfd and fb_pfd are the detector inputs,
* where the benches read the phase error.
.subckt pump_fixture ref_source fb_source lock_clear icp2 icp1 icp0 loop_open en_bias
+ ref_pfd fb_pfd up up_b dn dn_b vctrl phase_flag vdd vdd_pfd vdd_window vdd_pump vss

* reference generator's own 50 ohm
rref ref_source ref 50

* feedback from an inverter as strong as the divider's output stage
rfb fb_source fb_in 100
xfb_drive fb fb_in vdd vss sg13g2_inv_2

* loads of ref and fb in the loop: halvers, wires
xref_half ref ref_half vdd vss clock_halver
xfb_half fb fb_half vdd vss clock_halver
cref_half ref_half vss 5f
cfb_half fb_half vss 5f
cwire_ref ref vss 10f
cwire_fb fb vss 15f

* kit buffers of the loop top before the detector
xref_buffer ref_pfd ref vdd vss sg13g2_buf_2
xfb_buffer fb_pfd fb vdd vss sg13g2_buf_2
xpfd ref_pfd fb_pfd up up_b dn dn_b vdd_pfd vss pfd

* phase window beside the detector
xwindow up_b dn_b lock_clear phase_flag vdd_window vss lock_window
cflag phase_flag vss 5f

* pump reference from the bias cell; its other outputs sink into vss
xbias en_bias vss vss vss vss iref vdd vss bias
xcp up up_b dn dn_b vctrl icp2 icp1 icp0 loop_open iref vdd_pump vss charge_pump

* filter, vctrl wire and the oscillator's vctrl load (1.4 pF measured)
* The pump drives the filter directly, with no probe in the route, and the
* benches read its charge from the filter's two nodes.
xlf vctrl vss loop_filter
cwire_vctrl vctrl vss 20f
xvco_load vctrl vss cap_cmim w=30.5u l=30.5u m=1
.ends pump_fixture
