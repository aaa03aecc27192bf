# Equilibrium of the loop's blocks from the lock point, for design runs

source [file join [file dirname [info script]] lib closed_loop.tcl]

set started [clock milliseconds]
set dir [pll::setup $argv]

# Measure the loop band's blocks
set band $pll::loop_band
set measured [pll::measure_blocks [list $band] 0]
set search [dict get $measured searches $band]
set lock [dict get $measured locks $band]
set wire [pll::wire_load]
set ends [list blocks [clock milliseconds]]

# Run to the equilibrium
lassign $lock lock_vctrl gain load
set table [pll::accumulator_points $search $lock]
pll::equilibrium equilibrium $band $table $load $wire $lock_vctrl [list [expr {$pll::gain_first_edge + 20e-12}]] \
    [dict get $measured feedback_lead]
lappend ends equilibrium [clock milliseconds]
pll::print_split $started $ends
