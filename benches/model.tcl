# Phase-domain model from the blocks

source [file join [file dirname [info script]] lib closed_loop.tcl]

set started [clock milliseconds]
set dir [pll::setup $argv]

# Measure both bands' blocks
set bands {low high}
set measured [pll::measure_blocks $bands 1]
set searches [dict get $measured searches]
set locks [dict get $measured locks]
set blocks [dict get $measured blocks]
set feedback_lead [dict get $measured feedback_lead]
set wire [pll::wire_load]
set ends [list blocks [clock milliseconds]]

# Find each band's equilibrium, its detector gain and its parameters
set parameters {}
foreach band $bands {
    lassign [dict get $locks $band] lock_vctrl gain load
    set table [pll::accumulator_points [dict get $searches $band] [dict get $locks $band]]
    set lead [expr {$pll::gain_first_edge + 20e-12}]
    set state [pll::equilibrium ${band}_equilibrium $band $table $load $wire $lock_vctrl [list $lead] $feedback_lead]
    set detector_gain [pll::detector_gain $band [dict get $state offset_s] [lindex [dict get $state states] 0] \
        $blocks $feedback_lead]
    dict set parameters $band [pll::band_parameters $band [dict get $searches $band] [dict get $locks $band] \
        $blocks $wire $state $detector_gain]
}
lappend ends equilibrium [clock milliseconds]

# Run the model
sim::figure phase_window_ps [expr {$pll::phase_window * 1e12}] %.1f
foreach band $bands {
    dict set parameters $band phase_window_s $pll::phase_window
}
set parameter_path [file join $dir parameters.json]
pll::write_parameters $parameter_path $sim::corner $parameters
pll::python_step "the phase-domain model" -m model.loop figures --params $parameter_path
lappend ends model [clock milliseconds]
pll::print_split $started $ends
