# PFD timing bench

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] pump_fixture.tcl]
sim::setup $argv

set offsets {0 1 -1 5 -5 20 -20 100 -100 1000}

# Build one transient deck for a phase offset in ps (positive: ref leads)
proc pfd_deck {offset} {
    set offsets [lrepeat 4 [expr {$offset * 1e-12}]]

    # Read the switch turn-on only where up leads dn by 1 ns
    set turnon ""
    if {$offset == 1000} {
        set turnon "let iprobe = v(vctrl) - v(vfilter)
meas tran icp_late avg iprobe from=9.7n to=9.95n
let icp_target = 0.9 * icp_late
meas tran icp_reach when iprobe=\$&icp_target rise=1 from=9n
"
    }
    return [string map [list @INCLUDES@ [sim::includes stdcells] @FIXTURE@ [pump_fixture $offsets 0 0.6] @TURNON@ $turnon] {* pfd timing
@INCLUDES@

@FIXTURE@

ehalf half 0 vdd 0 0.5

.option method=gear minbreak=0.1p
.tran 1p 14n 0 2p

.control
run
meas tran up_rise when v(up)=v(half) rise=1 from=8.5n
meas tran up_fall when v(up)=v(half) fall=1 from=8.5n
meas tran dn_rise when v(dn)=v(half) rise=1 from=8.5n
meas tran dn_fall when v(dn)=v(half) fall=1 from=8.5n
meas tran upb_fall when v(up_b)=v(half) fall=1 from=8.5n
meas tran upb_rise when v(up_b)=v(half) rise=1 from=8.5n
meas tran dnb_fall when v(dn_b)=v(half) fall=1 from=8.5n
meas tran dnb_rise when v(dn_b)=v(half) rise=1 from=8.5n
meas tran rst_fall when v(xpfd.rst_b)=v(half) fall=1 from=8.5n
meas tran rst_rise when v(xpfd.rst_b)=v(half) rise=1 from=8.5n
meas tran ref_cross when v(ref)=v(half) rise=1 from=8.5n
meas tran fb_cross when v(fb)=v(half) rise=1 from=8.5n
meas tran pfd_supply avg i(vddpfd) from=9n to=13n
meas tran supply_voltage avg v(vdd) from=9n to=13n
let iprobe = v(vctrl) - v(vfilter)
meas tran charge integ iprobe from=8.5n to=12.5n
meas tran qup_idle max v(xpfd.qup) from=11n to=12.9n
meas tran qdn_idle max v(xpfd.qdn) from=11n to=12.9n
@TURNON@.endc
.end
}]
}

# Run every offset
set edges [dict create]
foreach offset $offsets {
    set values [sim::values [sim::run pfd_$offset [pfd_deck $offset]]]
    set keys {up_rise up_fall dn_rise dn_fall upb_fall dnb_fall upb_rise dnb_rise
        rst_fall rst_rise ref_cross fb_cross pfd_supply supply_voltage charge qup_idle qdn_idle}
    if {$offset == 1000} {
        lappend keys icp_late icp_reach
    }
    foreach key $keys {
        dict set edges $offset $key [sim::value $values $key]
    }
}

proc edge {offset key} {
    return [dict get $::edges $offset $key]
}

proc ps {seconds} {
    return [expr {$seconds * 1e12}]
}

# Output switch pulses: up_b low and dn high
proc width_difference {offset} {
    set up [expr {[edge $offset upb_rise] - [edge $offset upb_fall]}]
    set dn [expr {[edge $offset dn_fall] - [edge $offset dn_rise]}]
    return [ps [expr {$up - $dn}]]
}

# Reset pulse: the output switch pulse of the later input, as both inputs
# are never exactly aligned at the flip-flops
set up_pulse [ps [expr {[edge 0 upb_rise] - [edge 0 upb_fall]}]]
set dn_pulse [ps [expr {[edge 0 dn_fall] - [edge 0 dn_rise]}]]
set reset_pulse [expr {min($up_pulse, $dn_pulse)}]
sim::figure reset_pulse_ps $reset_pulse %.1f
sim::figure up_pulse_ps $up_pulse %.1f
sim::figure dn_pulse_ps $dn_pulse %.1f
sim::figure input_error_ps [ps [expr {[edge 0 fb_cross] - [edge 0 ref_cross]}]] %.1f
sim::figure reset_low_ps [ps [expr {[edge 0 rst_rise] - [edge 0 rst_fall]}]] %.1f
sim::figure ref_to_up_b_ps [ps [expr {[edge 0 upb_fall] - [edge 0 ref_cross]}]] %.1f
sim::figure output_skew_ps [ps [expr {[edge 0 upb_fall] - [edge 0 dn_rise]}]] %.1f

# Order of each dummy switch against its output switch, at half the supply.
# The switches act near vctrl - Vtp and vctrl + Vtn, further along each edge.
sim::figure up_dummy_lead_ps [ps [expr {[edge 0 upb_fall] - [edge 0 up_rise]}]] %.1f
sim::figure up_dummy_lag_ps [ps [expr {[edge 0 up_fall] - [edge 0 upb_rise]}]] %.1f
sim::figure dn_dummy_lead_ps [ps [expr {[edge 0 dn_rise] - [edge 0 dnb_fall]}]] %.1f
sim::figure dn_dummy_lag_ps [ps [expr {[edge 0 dnb_rise] - [edge 0 dn_fall]}]] %.1f

# Width difference against phase offset. A tested offset whose width
# difference is under half the offset counts as dead.
set dead_zone 0
foreach offset {20 -20 100 -100} {
    set difference [expr {[width_difference $offset] - [width_difference 0]}]
    set name [string map {- m} "width_difference_${offset}_ps"]
    sim::figure $name $difference %.1f
    if {$difference * $offset < 0.5 * $offset * $offset} {
        set dead_zone [expr {max($dead_zone, abs($offset))}]
    }
}

sim::figure dead_zone_ps $dead_zone %.0f

# Net charge of the third cycle against the aligned case. Each small error
# must move it by the error's sign, so the loop sees errors of 1 and 5 ps
# about its offset.
set wrong_sign 0
foreach offset {1 -1 5 -5 20 -20} {
    set change [expr {([edge $offset charge] - [edge 0 charge]) * 1e15}]
    sim::figure [string map {- m} "charge_change_${offset}_fc"] $change %.4f
    if {$change * $offset <= 0} {
        incr wrong_sign
    }
}
sim::figure charge_wrong_sign $wrong_sign %d

# Both flop outputs low between edges, so neither flop was left half reset
set idle 0.0
foreach offset {0 1 -1 5 -5 20 -20 100 -100} {
    set idle [expr {max($idle, [edge $offset qup_idle], [edge $offset qdn_idle])}]
}
sim::figure q_idle_max_mv [expr {$idle * 1e3}] %.1f

# Pump switch turn-on from up_b to 90% of the pump current
set icp [expr {[edge 1000 icp_late] * 1e6}]
set turn_on [ps [expr {[edge 1000 icp_reach] - [edge 1000 upb_fall]}]]
sim::figure icp_up_ua $icp %.1f
sim::figure switch_on_ps $turn_on %.1f
sim::figure reset_over_switch_on [expr {$reset_pulse / $turn_on}] %.2f
sim::figure pfd_power_uw [expr {-[edge 0 pfd_supply] * [edge 0 supply_voltage] * 1e6}] %.1f
