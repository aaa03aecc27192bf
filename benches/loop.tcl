# Closed loop on transistors from its own equilibrium, against the model

source [file join [file dirname [info script]] lib closed_loop.tcl]

set started [clock milliseconds]
set dir [pll::setup $argv]

# Run settings
set step_error 20e-12

# The tank warms up for 32 ns before the window, and the phase fit takes
# only the held run's edges after 12 ns, because the feedback period of the
# whole PLL is still 6e-4 short near 5.6 to 9.6 ns at typ while the tank's
# amplitude settles. With the tail gate started settled, the output buffer's
# bias still settles with about 7 ns after the start-up, and at a warm-up of
# 20 ns the amplitude rose 0.06 mV a cycle before the step at slow.
set settled 32e-9
set warmup 12e-9
set cycles 40
set prestep_drift_limit 0.1
set amplitude_drift_limit 0.02

# The enabled Gm stage's tail gate is filtered by a capacitor that its
# diode charges with a time constant of about 40 ns, and the tank's start-up
# lifts it by about 3 mV through the tail device, so the amplitude and with
# it the frequency settle that slowly. A run of the oscillator alone gives
# the lift, and the loop runs start the gate that much below its operating
# point, so that the start-up leaves it at rest.
set kick_stop 25e-9
set kick_fit {6e-9 24e-9}

# Net and bench element of each pll port that the logic levels don't drive
# lock_clear stays low, as the logic leaves it in lock.
set pll_connections {
    ref        {ref_pin {}}
    loop_open  {loop_open {vloop_open loop_open 0 0}}
    vctrl      {vctrl {}}
    clk_out    {clk_out {cout clk_out 0 100f}}
    clk_out_b  {clk_out_b {cout_b clk_out_b 0 100f}}
    clk_half   {clk_half {cclk_half clk_half 0 5f}}
    fb_half    {fb_half {cfb_half fb_half 0 5f}}
    lock_clear {lock_clear {vlock_clear lock_clear 0 0}}
    phase_flag {phase_flag {cphase_flag phase_flag 0 5f}}
    vdd        {vdd {}}
    vss        {0 {}}
}

# Ports of the pll level, in order, from its subcircuit line
proc pll_ports {} {
    set text [sim::read [file join $sim::root spice pll.spice]]
    if {![regexp -nocase {(?n)^\.subckt\s+pll\s+(.*(?:\n\+.*)*)} $text -> ports]} {
        sim::fail "spice/pll.spice has no pll subcircuit"
    }
    return [regexp -all -inline {[^\s+]+} $ports]
}

# Whole PLL with its logic outputs tied at a code
# Every port of the pll level must have a net here, so a new port fails
# the bench until it is given one.
proc pll_deck {title band code} {
    global pll_connections
    set logic_nets {band bank4 bank3 bank2 bank1 bank0 icp2 icp1 icp0 en_bias en_low en_high}
    set deck [pll::deck_start $title]
    append deck "\nvsupply vdd 0 {vdd}\n[pll::logic_levels $band $code]\n"
    set nets {}
    foreach port [pll_ports] {
        if {$port in $logic_nets} {
            lappend nets $port
        } elseif {[dict exists $pll_connections $port]} {
            lassign [dict get $pll_connections $port] net line
            lappend nets $net
            if {$line ne ""} {
                append deck "$line\n"
            }
        } else {
            sim::fail "pll port $port has no connection in the loop bench"
        }
    }
    append deck "xpll [join $nets] pll\n"
    append deck "rsource ref_source ref_pin 50\n"
    return $deck
}

# Rising edges of a rail-to-rail column
proc edges {path column} {
    namespace upvar pll vdd vdd
    set handle [open $path r]
    gets $handle header
    set names [regexp -all -inline {\S+} $header]
    set index [lsearch -exact $names $column]
    if {$index < 0} {
        sim::fail "$path has no column $column"
    }
    set found {}
    set last_time ""
    set half [expr {$vdd / 2}]
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        set time [lindex $fields 0]
        set value [lindex $fields $index]
        if {$last_time ne "" && $last_value < $half && $value >= $half} {
            lappend found [expr {$last_time + ($time - $last_time) * ($half - $last_value) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    close $handle
    return $found
}

# Fit the feedback edges after the warm-up to a straight line
# Returns the time of the first edge after the warm-up and the period.
proc fit_phase {fb_edges} {
    global warmup
    set kept {}
    foreach edge $fb_edges {
        if {$edge > $warmup} {
            lappend kept $edge
        }
    }
    set count [llength $kept]
    if {$count < 3} {
        sim::fail "too few feedback edges after the warm-up"
    }
    set mean_index [expr {($count - 1) / 2.0}]
    set mean_time [expr {[tcl::mathop::+ {*}$kept] / $count}]
    set covariance 0
    set variance 0
    set index 0
    foreach edge $kept {
        set covariance [expr {$covariance + ($index - $mean_index) * ($edge - $mean_time)}]
        set variance [expr {$variance + ($index - $mean_index) ** 2}]
        incr index
    }
    set period [expr {$covariance / $variance}]
    return [list [expr {$mean_time - $mean_index * $period}] $period]
}

# State of the equilibrium at the whole PLL's nodes; the pll level's ports
# keep their names in the bench
proc pll_state {state vctrl} {
    set ports {vctrl phase_flag clk_half fb_half}
    set pairs {}
    dict set state vctrl $vctrl
    foreach {node value} $state {
        set name [expr {$node in $ports ? $node : "xpll.$node"}]
        lappend pairs "v($name)=[format %.8g $value]"
    }
    return [pll::state_lines $pairs]
}

# Whole PLL with vctrl held and the pump open
# With loop_open high the pump's sources are off and its switch ties vctrl
# to the preset, so the holding source takes only a steady current and the
# charge that the varactors push onto vctrl while the tank's amplitude builds.
proc held_run {name title band code vctrl_value edges stop measures gate_start} {
    namespace upvar pll dir dir
    set step [pll::band_value $band step]
    set deck [pll_deck $title $band $code]
    regsub {(?n)^vloop_open loop_open 0 0$} $deck "vloop_open loop_open 0 {vdd}" deck
    append deck "vhold vctrl 0 $vctrl_value\n[pll::reference_source $edges]\n"
    append deck "[pll::kick xpll.]\n$gate_start\n"
    append deck ".ic v(xpll.xfilter.vzero)=$vctrl_value\n"
    append deck "[pll::idle_detector xpll.xpfd.]\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran $step [sim::time $stop]\n"
    append deck "[join $measures \n]\n"
    append deck "let fb = v(xpll.fb_pfd)\nlet ref = v(xpll.ref_pfd)\nlet hold = i(vhold)\n"
    append deck "wrdata [file join $dir $name.dat] fb ref hold\n.endc\n.end\n"
    set values [sim::values [sim::run $name $deck]]
    return [list [edges [file join $dir $name.dat] fb] [edges [file join $dir $name.dat] ref] $values]
}

# Tail gate of the band's Gm stage
proc gate_node {band} {
    return xvco.xgm_$band.gate
}

# Lift that the tank's start-up leaves on the Gm stage's tail gate, from the
# oscillator alone at the code and vctrl of the loop, and the gate's start
# that cancels it. A gate started low slows the start-up and changes its
# lift, so a second run from the first start measures what is left, and the
# start is corrected by it once.
proc kick_run {name band code vctrl gate_start} {
    global kick_stop
    namespace upvar pll dir dir
    set deck [pll::oscillator_circuit "tail gate after start-up" $band]
    regsub {(?n)^\.ic v\(a_p\).*$} $deck [pll::kick {}] deck
    if {$gate_start ne ""} {
        append deck ".ic v([gate_node $band])=[format %.8g $gate_start]\n"
    }
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    foreach bit {4 3 2 1 0} {
        append deck "alterparam bit$bit = [expr {($code >> $bit) & 1}]\n"
    }
    append deck "alterparam vstart = $vctrl\nalterparam vend = $vctrl\nreset\n"
    append deck "tran [pll::band_value $band step] [sim::time $kick_stop]\n"
    append deck "let gate = v([gate_node $band])\n"
    append deck "wrdata [file join $dir $name.dat] gate\n.endc\n.end\n"
    sim::run $name $deck
    return [file join $dir $name.dat]
}

proc gate_kick {band code vctrl} {
    global kick_fit
    namespace upvar pll reference_period reference_period
    set fit [list --period-ns [expr {$reference_period * 1e9}] --from-ns [expr {[lindex $kick_fit 0] * 1e9}] \
        --to-ns [expr {[lindex $kick_fit 1] * 1e9}]]
    set values [pll::python_values -m model.measure kick --table [kick_run kick $band $code $vctrl ""] \
        --column gate {*}$fit]
    set rest [sim::value $values operating_point_v]
    set kick [expr {1e-3 * [sim::value $values kick_mv]}]
    sim::figure tran_gate_kick_mv [expr {$kick * 1e3}] %.3f
    if {![dict exists $values kick_tau_ns]} {
        return ""
    }
    set tau [sim::value $values kick_tau_ns]
    sim::figure tran_gate_tau_ns $tau %.1f

    # Start low by the lift, and correct by what the start-up then leaves
    set table [kick_run kick_started $band $code $vctrl [expr {$rest - $kick}]]
    set left [pll::python_values -m model.measure kick --table $table --column gate {*}$fit \
        --operating-point $rest --tau-ns $tau]
    set kick [expr {$kick + 1e-3 * [sim::value $left kick_mv]}]
    sim::figure tran_gate_kick_left_mv [sim::value $left kick_mv] %.3f
    sim::figure tran_gate_start_mv [expr {-$kick * 1e3}] %.3f
    return ".ic v(xpll.[gate_node $band])=[format %.8g [expr {$rest - $kick}]]"
}

# Measure the loop band's blocks at 7.5 GHz
set band $pll::loop_band
set ratio [pll::band_value $band ratio]
set measured [pll::measure_blocks [list $band] 1]
set searches [dict get $measured searches]
set locks [dict get $measured locks]
set blocks [dict get $measured blocks]
set feedback_lead [dict get $measured feedback_lead]
set wire [pll::wire_load]
set ends [list blocks [clock milliseconds]]
set step [pll::band_value $band step]
set code [lindex [dict get $searches $band] 0]
set lock_vctrl [lindex [dict get $locks $band] 0]

# Feedback edges of the whole PLL with vctrl held
# This run gives the fb edges that the reference meets before the window,
# the fb period and the delay from the reference source to the detector
# input. It runs a reference period past the window's earliest edge, and
# the pump's charge goes into the held vctrl, so the edges do not depend on
# where the reference lies.
set phase_stop [expr {$settled + $pll::reference_period + 1e-9}]
set probe_edges {}
for {set edge 1e-9} {$edge < $phase_stop - 1e-9} {set edge [expr {$edge + $pll::reference_period}]} {
    lappend probe_edges $edge
}
set held_vctrl $lock_vctrl
set gate_start [gate_kick $band $code $held_vctrl]
lappend ends kick [clock milliseconds]
lassign [held_run phase "feedback edges with vctrl held" $band $code $held_vctrl $probe_edges $phase_stop {} \
    $gate_start] phase_edges pin_edges
lappend ends phase [clock milliseconds]
if {[llength $pin_edges] != [llength $probe_edges]} {
    sim::fail "[llength $pin_edges] reference edges at the detector for [llength $probe_edges] source edges"
}
set pin_delay [expr {([tcl::mathop::+ {*}$pin_edges] - [tcl::mathop::+ {*}$probe_edges]) / [llength $pin_edges]}]

# Start-up charge of the varactors, read after the warm-up
set startup [pll::python_values -m model.measure charge --table [file join $dir phase.dat] --column hold \
    --from-ns [expr {$warmup * 1e9}] --to-ns [expr {($phase_stop - 0.1e-9) * 1e9}]]
set startup_charge [expr {[sim::value $startup startup_charge_fc] * 1e-15}]
set startup_lag [expr {[sim::value $startup startup_lag_ns] * 1e-9}]
sim::figure tran_startup_charge_fc [expr {$startup_charge * 1e15}] %.3f
sim::figure tran_startup_lag_ns [expr {$startup_lag * 1e9}] %.3f

# Feedback phase of the held whole PLL, and the lock point corrected by it
# The fit takes the edges after the warm-up, while the tank's frequency
# still falls slowly, and the correction is always made.
lassign [fit_phase $phase_edges] first_edge period
set error [expr {$period / $pll::reference_period - 1}]
puts [format "whole PLL: vctrl %.5f V, feedback period %.5f ns, error %.2e, reference at the detector %.2f ps after its source" \
    $held_vctrl [expr {$period * 1e9}] $error [expr {$pin_delay * 1e12}]]
if {abs($error) > 2e-3} {
    sim::fail "the whole PLL runs [format %.2e $error] off the oscillator alone"
}
set lock_vctrl [expr {$held_vctrl + $error * [pll::target_hz $band] / [lindex [dict get $locks $band] 1]}]
set scale [expr {$pll::reference_period / $period}]
sim::figure tran_bank_code $code %d
sim::figure tran_lock_vctrl_v $lock_vctrl %.5f
sim::figure tran_held_period_error $error %.3e

# Window of the run
# The first counted cycle starts a nanosecond before the window's first
# reference edge, which comes once the tank has warmed up for settled.
set phase [expr {$first_edge * $scale}]
set phase [expr {$phase - floor($phase / $pll::reference_period) * $pll::reference_period}]
set first [expr {int(ceil(($settled + 1e-9 - $phase) / $pll::reference_period))}]
set window_edge [expr {$phase + $first * $pll::reference_period}]
set pll_lead [expr {[lindex $phase_edges 0] * $scale - $pin_delay}]
if {$pll_lead <= 0} {
    sim::fail "the first feedback edge comes before the reference can meet it"
}

# Equilibrium of the loop's blocks with the accumulator scaled to the whole
# PLL, read for the whole PLL's start and for the detector fixture's
lassign [dict get $locks $band] - gain load
set table {}
foreach {vctrl frequency} [pll::accumulator_points [dict get $searches $band] [dict get $locks $band]] {
    lappend table $vctrl [expr {$frequency * $scale}]
}
set state [pll::equilibrium equilibrium $band $table $load $wire $lock_vctrl \
    [list $pll_lead [expr {$pll::gain_first_edge + 20e-12}]] $feedback_lead]
set offset [dict get $state offset_s]
lappend ends equilibrium [clock milliseconds]
set detector_gain [pll::detector_gain $band $offset [lindex [dict get $state states] 1] $blocks $feedback_lead]
set parameters [dict create $band [pll::band_parameters $band [dict get $searches $band] [dict get $locks $band] \
    $blocks $wire $state $detector_gain]]
lappend ends gain [clock milliseconds]

# Reference edges
# Before the window each reference edge meets its feedback edge from the
# held run, rescaled to the corrected frequency, moved by the equilibrium's
# offset, so the loop starts where it rests. From the window on the edges
# follow the fitted feedback phase at the reference period, 20 ps early.
set reference_edges {}
foreach edge $phase_edges {
    set edge [expr {$edge * $scale}]
    if {$edge < $window_edge - $pll::reference_period / 2} {
        lappend reference_edges [expr {$edge - $offset - $pin_delay}]
    }
}
if {[llength $reference_edges] < $first} {
    sim::fail "[llength $reference_edges] feedback edges before the window, $first expected"
}
for {set cycle $first} {$cycle < $first + $cycles} {incr cycle} {
    lappend reference_edges [expr {$phase + $cycle * $pll::reference_period - $offset - $pin_delay - $step_error}]
}
set window_start [expr {$window_edge - 1e-9}]
set stop [expr {[lindex $reference_edges end] + 1e-9}]
puts [format "window starts at %.4f ns" [expr {$window_start * 1e9}]]

# Close the loop with the phase step, every node of the loop's blocks and
# halvers in the equilibrium's state
# vctrl starts low by the varactors' start-up charge over the capacitance
# on vctrl at the tank's full swing, so that it reaches its equilibrium as
# the amplitude settles. While vctrl is low the filter's resistor returns
# part of that charge from vzero, which the start takes out too: the
# charge's lag over R C2 to first order.
set shunt [expr {[dict get $parameters $band c2_f] + [dict get $parameters $band c_load_f]}]
set leak [expr {$startup_lag / ([dict get $parameters $band r_ohm] * $shunt)}]
if {$leak >= 0.5} {
    sim::fail "the varactors' start-up charge comes too late against R C2 to be taken out at the start"
}
set vctrl_start [expr {[dict get [lindex [dict get $state states] 0] vctrl] - $startup_charge / $shunt / (1 - $leak)}]
sim::figure tran_vctrl_start_v $vctrl_start %.6f
set deck [pll_deck "40 reference cycles from the equilibrium with a phase step" $band $code]
append deck "[pll::reference_source $reference_edges]\n"
append deck "[pll::kick xpll.]\n$gate_start\n"
append deck "[pll_state [lindex [dict get $state states] 0] $vctrl_start]\n"
append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
append deck "tran $step [sim::time $stop]\n"
append deck "rusage all\n"
append deck "let ref = v(xpll.ref_pfd)\nlet fb = v(xpll.fb_pfd)\nlet osc_p = v(xpll.b_p)\nlet osc_n = v(xpll.b_n)\n"
append deck "let vzero = v(xpll.xfilter.vzero)\nlet supply = -i(vsupply)\n"
append deck "wrdata [file join $dir loop.dat] ref fb osc_p osc_n vctrl vzero supply\n.endc\n.end\n"
set loop_started [clock milliseconds]
set log [sim::run loop $deck]
lappend ends loop [clock milliseconds]
set loop_seconds [expr {([clock milliseconds] - $loop_started) / 1000.0}]

# Split of the run's time, from ngspice's resource report
sim::figure loop_run_s $loop_seconds %.1f
foreach {name label} {
    loop_analysis_s "Transient analysis time" loop_load_s "Transient load time"
    loop_factor_s "Transient factor time" loop_solve_s "Transient solve time"
    loop_truncation_s "Transient trunc time" loop_timepoints "Transient timepoints"
    loop_iterations "Transient iterations" loop_rejected "Rejected timepoints"
} {
    if {![regexp -line "^$label\\s*=\\s*(\\S+)" $log -> value]} {
        sim::fail "no '$label' in the resource report of the loop run"
    }
    sim::figure $name $value %.6g
}

# Held cycles, sign, power, the cycles before the step and the state at it
set filter [dict get $parameters $band]
set run_path [file join $dir run.json]
set measured [pll::python_step "the loop measurement" -m model.measure loop --table [file join $dir loop.dat] --vdd $pll::vdd \
    --ratio $ratio --c1 [dict get $filter c1_f] --c2 [expr {[dict get $filter c2_f] + [dict get $filter c_load_f]}] \
    --cycles $cycles --start-ns [format %.12g [expr {$window_start * 1e9}]] \
    --step-ps [expr {$step_error * 1e12}] --lock-error-ps [expr {$offset * 1e12}] --run-json $run_path]
set drift [sim::value $measured tran_prestep_drift_ps]

# Model against the transistors, from the measured state, with the settled
# error of the cycles before the step as its offset
dict set parameters $band lock_vctrl_v $lock_vctrl
dict set parameters $band offset_s [expr {[sim::value $measured tran_prestep_offset_ps] * 1e-12}]
set comparison_path [file join $dir parameters_compare.json]
pll::write_parameters $comparison_path $sim::corner $parameters
sim::figure model_offset_used_ps [expr {[dict get $parameters $band offset_s] * 1e12}] %.2f
pll::python_step "the model comparison" -m model.loop compare --params $comparison_path --band $band --run $run_path
lappend ends compare [clock milliseconds]
pll::print_split $started $ends

# The start must be the loop's own rest, the tank's amplitude too
if {abs($drift) > $prestep_drift_limit} {
    sim::fail "the cycles before the step move [format %.3f $drift] ps a cycle, more than $prestep_drift_limit"
}
set amplitude_drift [sim::value $measured tran_amplitude_prestep_drift_mv]
if {abs($amplitude_drift) > $amplitude_drift_limit} {
    sim::fail "the tank's amplitude moves [format %.3f $amplitude_drift] mV a cycle before the step, more than $amplitude_drift_limit"
}
