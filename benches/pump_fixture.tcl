# Phase detector and pump fixture

# Clock edges as a PWL list with 40 ps ramps, one rising edge at each time.
# Pulse sources with a delay that is not round gave two breakpoints 1e-24 s
# apart, which stopped the transient.
proc clock_points {edges high low} {
    set points [list "0 $low"]
    foreach edge $edges {
        foreach {time level} [list $edge $low [expr {$edge + 40e-12}] $high \
                [expr {$edge + 2e-9}] $high [expr {$edge + 2.04e-9}] $low] {
            lappend points [format "%.6gp %s" [expr {round($time * 1e13) / 10.0}] $level]
        }
    }
    return [join $points " "]
}

# The phase detector, pump and filter with the sources and loads of the loop.
# The reference comes through 50 ohm with 40 ps ramps, as the loop bench
# drives it, and the feedback from a kit inverter of the strength of the last
# 2/3 cell's output. Each then passes a kit buffer before the detector, as in
# the loop top, and the input error is read before the buffers. The reference
# edges are at 1 ns + k 4 ns, and each feedback source edge follows its
# reference edge by the offset of its cycle.
proc pump_fixture {offsets code vctrl_start {lock_window 1} {clear "0 {vdd} 0.5n {vdd} 0.54n 0"}} {
    set bits {}
    foreach bit {2 1 0} {
        lappend bits [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
    }
    lassign $bits icp2 icp1 icp0
    set ref_edges {}
    set fb_edges {}
    foreach offset $offsets {
        set edge [expr {1e-9 + 4e-9 * [llength $ref_edges]}]
        lappend ref_edges $edge
        lappend fb_edges [expr {$edge + $offset}]
    }
    set text "vdd vdd 0 {vdd}

* own supplies of the detector, the window and the pump, for their power
vddpfd vddpfd 0 {vdd}
vddlw vddlw 0 {vdd}
vddcp vddcp 0 {vdd}

* reference behind 50 ohm
vref refsrc 0 pwl([clock_points $ref_edges "{vdd}" 0])
rref refsrc ref 50

* feedback from an inverter as strong as the divider's output stage
vfb fbsrc 0 pwl([clock_points $fb_edges 0 "{vdd}"])
rfb fbsrc fbin 100
xfbdrive fb fbin vdd 0 sg13g2_inv_2

* loads of ref and fb in the loop: halvers, wires, the divider's own feedback
xrefhalf ref ref_half vdd 0 clock_halver
xfbhalf fb fb_half vdd 0 clock_halver
cref_half ref_half 0 5f
cfb_half fb_half 0 5f
cwire_ref ref 0 10f
cwire_fb fb 0 15f

* both detector inputs pass the kit buffer of the loop top
xref_buffer ref_pfd ref vdd 0 sg13g2_buf_2
xfb_buffer fb_pfd fb vdd 0 sg13g2_buf_2
xpfd ref_pfd fb_pfd up up_b dn dn_b vddpfd 0 pfd
"
    if {$lock_window} {
        append text "
* phase window beside the detector
vclear lock_clear 0 pwl($clear)
xwindow up_b dn_b lock_clear phase_flag vddlw 0 lock_window
cflag phase_flag 0 5f
"
    }
    append text "
* pump reference from the bias cell; its other outputs sink into vss
ven en_bias 0 {vdd}
xbias en_bias 0 0 0 0 iref vdd 0 bias

vlo loop_open 0 0
vc2 icp2 0 $icp2
vc1 icp1 0 $icp1
vc0 icp0 0 $icp0
xcp up up_b dn dn_b vctrl icp2 icp1 icp0 loop_open iref vddcp 0 charge_pump

* filter, vctrl wire and the oscillator's vctrl load (1.4 pF measured)
* the 1 ohm route to the filter carries the pump current; a zero-volt
* ammeter there stopped a slow-corner transient
rprobe vctrl vfilter 1
xlf vfilter 0 loop_filter
cwire_vctrl vfilter 0 20f
xvco_load vfilter 0 cap_cmim w=30.5u l=30.5u m=1

.ic v(vfilter)=$vctrl_start v(xlf.vzero)=$vctrl_start
"
    foreach flop {xup xdn} {
        append text ".ic v(xpfd.$flop.net5)=0 v(xpfd.$flop.net2)={vdd}\n"
    }
    return $text
}
