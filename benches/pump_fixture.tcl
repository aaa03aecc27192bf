# Phase detector and pump fixture

# Clock edges as a PWL list with 40 ps ramps, one rising edge at each time.
# Pulse sources with a delay that is not round gave two breakpoints 1e-24 s
# apart, which stopped the transient.
proc clock_points {edges high low} {
    set points [list "0 $low"]
    foreach edge $edges {
        foreach {time level} [list $edge $low [expr {$edge + 40e-12}] $high \
                [expr {$edge + 2e-9}] $high [expr {$edge + 2.04e-9}] $low] {
            lappend points "[sim::time $time] $level"
        }
    }
    return [join $points " "]
}

# Supplies and pump code, shared by every copy of the fixture
proc pump_supplies {code} {
    set bits {}
    foreach bit {2 1 0} {
        lappend bits [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
    }
    lassign $bits icp2 icp1 icp0
    return "vdd vdd 0 {vdd}

* own supplies of the detector, the window and the pump, for their power
vddpfd vddpfd 0 {vdd}
vddlw vddlw 0 {vdd}
vddcp vddcp 0 {vdd}

* bias enable, loop closed, pump code
ven en_bias 0 {vdd}
vlo loop_open 0 0
vc2 icp2 0 $icp2
vc1 icp1 0 $icp1
vc0 icp0 0 $icp0
"
}

# Text of one subcircuit, from its .subckt line to its .ends, or empty
proc subckt_text {text name} {
    if {![regexp -nocase -indices "(?n)^\\.subckt\\s+$name\\s" $text found]} {
        return ""
    }
    set start [lindex $found 0]
    set end [string first "\n.ends" [string tolower $text] $start]
    if {$end < 0} {
        return ""
    }
    return [string range $text $start [expr {$end + 5}]]
}

# Start the detector with both flip-flops cleared, as it is between edges
# in lock. Its latches are bistable, and an operating point with dn high
# drains vctrl and rails the dummy node.
proc detector_start {instance} {
    set nodes {}
    foreach flop {xup xdn} {
        lappend nodes "v($instance.[sim::inner_net pfd $flop net5])=0" "v($instance.[sim::inner_net pfd $flop net2])={vdd}"
    }
    return ".ic [join $nodes " "]"
}

# One phase detector, pump and filter with the sources and loads of the loop.
# The reference comes through 50 ohm with 40 ps ramps, as the loop bench
# drives it, and the feedback from a kit inverter of the strength of the last
# 2/3 cell's output. Each then passes a kit buffer before the detector, as in
# the loop top, so ref and fb are the buffer inputs and ref_pfd and fb_pfd
# the detector inputs. The reference edges are at 1 ns + k 4 ns, and each
# feedback source edge follows its reference edge by the offset of its cycle.
# A tag names a copy: every node and element of the copy ends in _TAG.
proc pump_copy {tag offsets vctrl_start {lock_window 1} {clear "0 {vdd} 0.5n {vdd} 0.54n 0"}} {
    set s [expr {$tag eq "" ? "" : "_$tag"}]
    set ref_edges {}
    set fb_edges {}
    foreach offset $offsets {
        set edge [expr {1e-9 + 4e-9 * [llength $ref_edges]}]
        lappend ref_edges $edge
        lappend fb_edges [expr {$edge + $offset}]
    }
    set text "
* reference behind 50 ohm
vref$s refsrc$s 0 pwl([clock_points $ref_edges "{vdd}" 0])
rref$s refsrc$s ref$s 50

* feedback from an inverter as strong as the divider's output stage
vfb$s fbsrc$s 0 pwl([clock_points $fb_edges 0 "{vdd}"])
rfb$s fbsrc$s fbin$s 100
xfbdrive$s fb$s fbin$s vdd 0 sg13g2_inv_2

* loads of ref and fb in the loop: halvers, wires, the divider's own feedback
xrefhalf$s ref$s ref_half$s vdd 0 clock_halver
xfbhalf$s fb$s fb_half$s vdd 0 clock_halver
cref_half$s ref_half$s 0 5f
cfb_half$s fb_half$s 0 5f
cwire_ref$s ref$s 0 10f
cwire_fb$s fb$s 0 15f

* both detector inputs pass the kit buffer of the loop top
xref_buffer$s ref_pfd$s ref$s vdd 0 sg13g2_buf_2
xfb_buffer$s fb_pfd$s fb$s vdd 0 sg13g2_buf_2
xpfd$s ref_pfd$s fb_pfd$s up$s up_b$s dn$s dn_b$s vddpfd 0 pfd
"
    if {$lock_window} {
        append text "
* phase window beside the detector
vclear$s lock_clear$s 0 pwl($clear)
xwindow$s up_b$s dn_b$s lock_clear$s phase_flag$s vddlw 0 lock_window
cflag$s phase_flag$s 0 5f
"
    }
    append text "
* pump reference from the bias cell; its other outputs sink into vss
xbias$s en_bias 0 0 0 0 iref$s vdd 0 bias
xcp$s up$s up_b$s dn$s dn_b$s vctrl$s icp2 icp1 icp0 loop_open iref$s vddcp 0 charge_pump

* filter, vctrl wire and the oscillator's vctrl load (1.4 pF measured)
* the 1 ohm route to the filter carries the pump current; a zero-volt
* ammeter there stopped a slow-corner transient
rprobe$s vctrl$s vfilter$s 1
xlf$s vfilter$s 0 loop_filter
cwire_vctrl$s vfilter$s 0 20f
xvco_load$s vfilter$s 0 cap_cmim w=30.5u l=30.5u m=1

.ic v(vfilter$s)=$vctrl_start v(xlf$s.vzero)=$vctrl_start
[detector_start xpfd$s]
"
    return $text
}

# One copy with its supplies, as the pump, pfd and window benches use it
proc pump_fixture {offsets code vctrl_start {lock_window 1} {clear "0 {vdd} 0.5n {vdd} 0.54n 0"}} {
    return "[pump_supplies $code][pump_copy "" $offsets $vctrl_start $lock_window $clear]"
}

# Include lines for the cells that the fixture uses and the netlist of the
# run lacks. Under signoff the netlist holds only the cells under test and
# the kit cells that they use, so the other project cells come from
# build/cells and the other kit cells from the kit's library.
proc fixture_includes {cells} {
    set netlist [sim::read $sim::netlist]
    set lines {}
    set added ""
    foreach cell $cells {
        if {[regexp -nocase "(?n)^\\.subckt\\s+$cell\\s" $netlist]} {
            continue
        }
        set path [file join $sim::root build cells $cell.spice]
        if {![file readable $path]} {
            sim::fail "no netlist of $cell in build/cells; run make cells"
        }
        lappend lines ".include \"$path\""
        append added [sim::read $path] \n
    }
    if {![regexp -nocase {(?m)^\.subckt\s+sg13g2_} $netlist]} {
        return [join $lines \n]
    }

    # Kit cells of the added cells and the fixture that the netlist lacks
    set library [sim::read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
    set kit ""
    foreach name [lsort -unique [regexp -all -inline -nocase {\msg13g2_[a-z0-9_]+} "$added sg13g2_inv_2 sg13g2_buf_2"]] {
        if {[regexp -nocase "(?n)^\\.subckt\\s+$name\\s" $netlist]} {
            continue
        }
        set block [subckt_text $library $name]
        if {$block eq ""} {
            sim::fail "the kit library has no $name"
        }
        append kit $block \n
    }
    if {$kit ne ""} {
        set path [file join $sim::dir kit_cells.spice]
        sim::write $path $kit
        lappend lines ".include \"$path\""
    }
    return [join $lines \n]
}
