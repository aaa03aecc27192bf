# Phase window bench

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] pump_fixture.tcl]
sim::setup $argv

set vdd [sim::vdd]
set half [expr {$vdd / 2}]
set period 4e-9

# Build a deck of the detector, window, pump and filter at the loop's code
proc window_deck {name offsets {clear "0 {vdd} 0.5n {vdd} 0.54n 0"}} {
    global period
    set stop [sim::time [expr {(1 + [llength $offsets]) * $period}]]
    set table [file join $sim::dir $name.dat]
    return "* phase window
[sim::includes stdcells]

[pump_fixture $offsets 0 0.6 1 $clear]

* Merge breakpoints closer than 0.1 ps; two such stopped a slow-corner run
.option method=gear minbreak=0.1p
.tran 1p $stop 0 2p

.control
run
meas tran window_supply avg i(vddlw) from=4.8n to=$stop
meas tran supply_voltage avg v(vdd) from=4.8n to=$stop
set wr_singlescale
set wr_vecnames
wrdata $table ref fb phase_flag
.endc
.end
"
}

# Rising crossings of a column of a wrdata table
proc rising {path column level} {
    set handle [open $path r]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set index [lsearch -exact $names $column]
    if {$index < 0} {
        sim::fail "$path has no column $column"
    }
    set found {}
    set last_time ""
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        set time [lindex $fields 0]
        set value [lindex $fields $index]
        if {$last_time ne "" && $last_value < $level && $value >= $level} {
            lappend found [expr {$last_time + ($time - $last_time) * ($level - $last_value) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    close $handle
    return $found
}

# Error of each cycle at the detector inputs (fb minus ref), in ps
proc cycle_errors {path} {
    global half
    set errors {}
    foreach ref_edge [rising $path ref $half] fb_edge [rising $path fb $half] {
        if {$ref_edge eq "" || $fb_edge eq ""} {
            sim::fail "$path has unpaired reference and feedback edges"
        }
        lappend errors [expr {($fb_edge - $ref_edge) * 1e12}]
    }
    return $errors
}

# Ramp the error up by 25 ps a cycle in one direction. The window lies
# between the last cycle that left the flag clear and the first that set it.
proc ramp {name sign} {
    global period half
    set offsets {}
    for {set step 0} {$step < 18} {incr step} {
        lappend offsets [expr {$sign * (40 + 25 * $step) * 1e-12 - ($sign < 0 ? 50e-12 : 0)}]
    }
    sim::run $name [window_deck $name $offsets]
    set path [file join $sim::dir $name.dat]
    set errors [cycle_errors $path]
    set set_times [rising $path phase_flag $half]
    if {![llength $set_times]} {
        sim::fail "$name: the flag never set up to [format %.0f [lindex $errors end]] ps"
    }
    set cycle [expr {int(floor(([lindex $set_times 0] - 1e-9) / $period))}]
    if {$cycle < 1} {
        sim::fail "$name: the flag set in the first cycle, at [format %.0f [lindex $errors 0]] ps"
    }
    set below [expr {abs([lindex $errors [expr {$cycle - 1}]])}]
    set above [expr {abs([lindex $errors $cycle])}]
    puts [format "%s: clear at %.1f ps, set at %.1f ps" $name $below $above]
    return [list [expr {0.5 * ($below + $above)}] [expr {[lindex $errors 0] - [lindex $offsets 0] * 1e12}]]
}

lassign [ramp window_up 1] window_up feedback_delay
lassign [ramp window_dn -1] window_dn
sim::figure lock_window_up_ps $window_up %.0f
sim::figure lock_window_dn_ps $window_dn %.0f
sim::figure lock_window_ps [expr {min($window_up, $window_dn)}] %.0f
sim::figure lock_window_max_ps [expr {max($window_up, $window_dn)}] %.0f

# Set the flag with a 400 ps error, clear it for one logic clock cycle, then
# hold errors of 30 ps in alternate directions; the flag must stay clear
set offsets [list 400e-12]
for {set cycle 0} {$cycle < 8} {incr cycle} {
    set error [expr {$cycle % 2 ? -30e-12 : 30e-12}]
    lappend offsets [expr {$error - $feedback_delay * 1e-12}]
}
set clear "0 {vdd} 0.5n {vdd} 0.54n 0 6n 0 6.04n {vdd} 14n {vdd} 14.04n 0"
set values [sim::values [sim::run window_quiet [window_deck window_quiet $offsets $clear]]]
set path [file join $sim::dir window_quiet.dat]
set errors [lrange [cycle_errors $path] 1 end]
set largest 0
set smallest 1e9
foreach error $errors {
    set largest [expr {max($largest, abs($error))}]
    set smallest [expr {min($smallest, abs($error))}]
}
set set_times [rising $path phase_flag $half]
set early_set [expr {[llength $set_times] && [lindex $set_times 0] < 6e-9}]
set late_set 0
foreach time $set_times {
    if {$time > 14.1e-9} {
        set late_set 1
    }
}
sim::figure flag_set_by_400ps $early_set %d
sim::figure quiet_error_min_ps $smallest %.1f
sim::figure quiet_error_max_ps $largest %.1f
sim::figure flag_set_by_30ps $late_set %d
sim::figure lock_window_power_uw [expr {-1e6 * [sim::value $values window_supply] * [sim::value $values supply_voltage]}] %.1f
