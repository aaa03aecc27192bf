# Bias testbench

source [file join [file dirname [info script]] lib sim.tcl]
sim::setup $argv

set outputs {ib_gm_low ib_gm_high ib_divbuf ib_outbuf}

# Build one start-up deck: supply ramp, enable waveform, consumer diodes
proc deck {title ramp enable stop window {timed 1}} {
    global outputs
    set text "* bias $title\n[sim::includes]\n"
    append text ".option method=gear reltol=1e-4\n"
    append text "vsupply vdd 0 PWL(0 0 $ramp {vdd})\n"
    append text "venable en_src 0 $enable\n"
    append text "renable en_src en 1k\n"
    append text "xbias en [join $outputs] iref_cp vdd 0 bias\n"

    # Load each output with its consumer diode through a current probe
    foreach name $outputs {
        append text "vprobe_$name $name load_$name 0\n"
        append text "xload_$name load_$name load_$name 0 0 sg13_lv_nmos w=10u l=0.5u ng=2\n"
    }
    append text "vprobe_iref_cp iref_cp load_iref_cp 0\n"
    append text "xload_iref_cp load_iref_cp load_iref_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1\n"

    # Stand-in for the loop filter resistor, same rppd width as the reference resistor
    append text "ilf 0 lf 100u\n"
    append text "xlf lf 0 0 rppd w=1u l=22.4u\n"

    append text ".tran 2n $stop\n"
    set from [lindex $window 0]
    set to [lindex $window 1]
    foreach name [concat $outputs iref_cp] {
        append text ".meas tran i_$name avg i(vprobe_$name) from=$from to=$to\n"
    }
    append text ".meas tran i_supply avg i(vsupply) from=$from to=$to\n"
    append text ".meas tran v_lf avg v(lf) from=$from to=$to\n"
    append text ".meas tran vdd_value avg v(vdd) from=$from to=$to\n"
    if {$timed} {
        append text ".meas tran t_started when i(vprobe_ib_gm_low)=25u rise=1\n"
    }
    append text ".end\n"
    return $text
}

# Run the three start-up cases
set cases {
    fast_ramp  {10n  {dc 0 PWL(0 0 10n {vdd})}  5u  {4u 5u}}
    slow_ramp  {10u  {dc 0 PWL(0 0 10u {vdd})}  15u {14u 15u}}
    late_enable {10n {dc 0 PWL(0 0 5u 0 5.001u {vdd})} 10u {9u 10u}}
}
set started 1
set results [dict create]
foreach {name spec} $cases {
    lassign $spec ramp enable stop window
    set values [sim::values [sim::run $name [deck $name $ramp $enable $stop $window]]]
    dict set results $name $values
    foreach output [concat $outputs iref_cp] {
        set current [expr {[sim::value $values i_$output] * 1e6}]
        set nominal [expr {$output eq "iref_cp" ? 20.0 : 50.0}]
        if {$current < 0.5 * $nominal} {
            puts "$name: $output carries [format %.2f $current] uA, not started"
            set started 0
        }
    }
    if {[dict exists $values t_started]} {
        puts "$name: ib_gm_low reaches 25 uA at [format %.3f [expr {[dict get $values t_started] * 1e6}]] us"
    }
}

# Leakage before the late enable
set values [sim::values [sim::run off [deck off 10n {dc 0} 4u {3u 4u} 0]]]
set off_current [expr {-[sim::value $values i_supply] * 1e6}]

# Report the settled figures of the fast ramp
set values [dict get $results fast_ramp]
set currents {}
foreach output $outputs {
    set current [expr {[sim::value $values i_$output] * 1e6}]
    lappend currents $current
    sim::figure ${output}_ua $current %.3f
}
set mean [expr {[tcl::mathop::+ {*}$currents] / double([llength $currents])}]
set spread [expr {100.0 * ([tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]) / $mean}]
set iref [expr {[sim::value $values i_iref_cp] * 1e6}]
set supply [expr {-[sim::value $values i_supply]}]
set resistance [expr {[sim::value $values v_lf] / 100e-6}]

sim::figure bias_started $started %d
sim::figure ib_gm_ua [expr {([lindex $currents 0] + [lindex $currents 1]) / 2.0}] %.3f
sim::figure ib_spread_pct $spread %.3f
sim::figure iref_ua $iref %.3f
sim::figure iref_times_rlf_v [expr {$iref * 1e-6 * $resistance}] %.4f
sim::figure bias_supply_ua [expr {$supply * 1e6}] %.2f
sim::figure bias_power_mw [expr {$supply * 1e3 * [sim::value $values vdd_value]}] %.4f
sim::figure bias_off_ua $off_current %.4f
