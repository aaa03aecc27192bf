# Closed-loop bench

source [file join [file dirname [info script]] lib sim.tcl]

# Stand-ins for design runs only; signoff always runs every block on transistors
set dir [sim::setup $argv {--behavioural ""}]
set behavioural [split [sim::option --behavioural] ,]
if {[info exists ::env(SIGNOFF_HEADER)] && [llength $behavioural]} {
    sim::fail "behavioural blocks are for design runs only"
}

# Loop settings
set reference_period 4e-9
set ratio 30
set target [expr {$ratio / $reference_period}]
set preset 0.6
set step_error 20e-12
set warmup 5e-9
set settled 4e-9
set cycles 40
# Pump code 0 (about 100 uA), because the measured Kvco is near 850 MHz/V,
# which puts the crossover near the planned 2.7 MHz
set pump_code {0 0 0}
set filter_c1 49e-12
set filter_c2 1.6e-12
# 40 steps an oscillator cycle. The trapezoidal rule then shortens the
# period by about 0.1%, which the lock-point search takes out because it runs
# the same deck with the same steps.
set step 3.3p
set vdd [sim::vdd]

proc deck_start {title} {
    global behavioural
    set lines [list "* $title"]
    foreach block $behavioural {
        lappend lines ".include \"[file join $sim::root benches behavioural $block.spice]\""
    }
    if {[llength $behavioural]} {
        set sim::allow_redefinition 1
    }
    set levels [list stdcells]
    foreach level {vco divider} {
        if {$level ni $behavioural} {
            lappend levels $level
        }
    }
    lappend lines [sim::includes {*}$levels pll]
    lappend lines ".option method=trap"
    return [join $lines \n]
}

# Logic outputs as the logic leaves them in the high band
proc logic_levels {prefix code} {
    global pump_code
    set lines {}
    foreach bit {4 3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        lappend lines "v${prefix}bank$bit ${prefix}bank$bit 0 $level"
    }
    foreach bit {2 1 0} value $pump_code {
        lappend lines "v${prefix}icp$bit ${prefix}icp$bit 0 [expr {$value ? "{vdd}" : 0}]"
    }
    lappend lines "v${prefix}band ${prefix}band 0 {vdd}"
    lappend lines "v${prefix}en_bias ${prefix}en_bias 0 {vdd}"
    lappend lines "v${prefix}en_low ${prefix}en_low 0 0"
    lappend lines "v${prefix}en_high ${prefix}en_high 0 {vdd}"
    return [join $lines \n]
}

# Rising zero crossings of column a minus column b in a wrdata table
proc crossings {path column_a column_b} {
    set handle [open $path r]
    gets $handle header
    set names [regexp -all -inline {\S+} $header]
    set a [lsearch -exact $names $column_a]
    set b [lsearch -exact $names $column_b]
    if {$a < 0 || $b < 0} {
        sim::fail "$path has no column $column_a or $column_b"
    }
    set found {}
    set last_time ""
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        set time [lindex $fields 0]
        set value [expr {[lindex $fields $a] - [lindex $fields $b]}]
        if {$last_time ne "" && $last_value < 0 && $value >= 0} {
            lappend found [expr {$last_time + ($time - $last_time) * (-$last_value) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    close $handle
    return $found
}

# Mean frequency of the crossings between two times
proc frequency {times from to} {
    set inside {}
    foreach time $times {
        if {$time >= $from && $time <= $to} {
            lappend inside $time
        }
    }
    if {[llength $inside] < 5} {
        sim::fail "too few oscillator periods between [expr {$from * 1e9}] and [expr {$to * 1e9}] ns"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# Oscillator with its loads, stepped through (code, vctrl) pairs
proc oscillator_deck {name steps step} {
    global dir vdd
    set deck [deck_start "oscillator for the lock point"]
    append deck "\nvsupply vdd 0 {vdd}\n"
    append deck "[logic_levels "" 0]\n"

    # Step the bank bits and vctrl as the logic and a held filter would
    set sources {}
    foreach bit {4 3 2 1 0} {
        dict set sources bank$bit {}
    }
    dict set sources vctrl {}
    set time 0
    foreach {code vctrl_value} $steps {
        foreach bit {4 3 2 1 0} {
            set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
            dict lappend sources bank$bit [format "%.5gn %g %.5gn %g" [expr {$time * 1e9}] $level \
                [expr {($time + $step - 20e-12) * 1e9}] $level]
        }
        dict lappend sources vctrl [format "%.5gn %g %.5gn %g" [expr {$time * 1e9}] $vctrl_value \
            [expr {($time + $step - 20e-12) * 1e9}] $vctrl_value]
        set time [expr {$time + $step}]
    }
    foreach bit {4 3 2 1 0} {
        regsub "vbank$bit bank$bit 0 \\S+\n" $deck "" deck
        append deck "vbank$bit bank$bit 0 pwl([join [dict get $sources bank$bit] " "])\n"
    }
    append deck "vcontrol vctrl 0 pwl([join [dict get $sources vctrl] " "])\n"

    append deck "xbias en_bias ib_gm_low ib_gm_high ib_divbuf ib_outbuf iref_cp vdd 0 bias\n"
    append deck "xvco a_p a_n b_p b_n vctrl bank4 bank3 bank2 bank1 bank0 en_low en_high ib_gm_low ib_gm_high vdd 0 vco\n"
    append deck "xdivbuf a_p a_n b_p b_n band ib_divbuf div_p div_n vdd 0 div_buffer\n"
    append deck "xout a_p a_n b_p b_n band ib_outbuf clk_out clk_out_b vdd 0 out_buffer\n"
    append deck "cout clk_out 0 100f\ncout_b clk_out_b 0 100f\ncdiv_p div_p 0 10f\ncdiv_n div_n 0 10f\n"
    append deck "[kick {}]\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran $::step [format %.4gn [expr {$time * 1e9}]]\n"
    append deck "let osc_p = v(b_p)\nlet osc_n = v(b_n)\n"
    append deck "wrdata [file join $dir $name.dat] osc_p osc_n\n.endc\n.end\n"
    sim::run $name $deck

    # Frequency of each step after it settles
    set times [crossings [file join $dir $name.dat] osc_p osc_n]
    set found {}
    for {set index 0} {$index < [llength $steps] / 2} {incr index} {
        lappend found [frequency $times [expr {$index * $step + 1.2e-9}] [expr {($index + 1) * $step - 0.1e-9}]]
    }
    return $found
}

# Start both sections a little away from rest, so no kick source is needed.
# The coil is a short at DC, so the offset sets its current at the start:
# keep it small.
proc kick {prefix} {
    global behavioural
    if {"vco" in $behavioural} {
        return ""
    }
    set lines {}
    foreach section {a b} {
        lappend lines "v(${prefix}${section}_p)={vdd+0.002} v(${prefix}${section}_n)={vdd-0.002}"
    }
    return ".ic [join $lines " "]"
}

# Start the phase detector with both flip-flops cleared, as it is between
# edges in lock. Its latches are bistable, so the operating point may
# otherwise leave dn asserted and drain vctrl until the first reference edge.
proc idle_detector {prefix} {
    global behavioural
    if {"pfd" in $behavioural} {
        return ""
    }
    set lines {}
    foreach flop {xup xdn} {
        lappend lines "v(${prefix}${flop}.net5)=0 v(${prefix}${flop}.net2)={vdd}"
    }
    return ".ic [join $lines " "]"
}

# Pick the code the bank search ends on
# A coarse sweep finds where the target lies, and a fine one picks the code
# nearest to it at the preset, as the search does, and gives the gain there.
set started [clock seconds]
set code_step 3e-9
set coarse {0 0 10 20 31}
set steps {}
foreach code $coarse {
    lappend steps $code $preset
}
set frequencies [lrange [oscillator_deck code_coarse $steps $code_step] 1 end]
set guess [lindex $coarse end]
foreach code [lrange $coarse 1 end-1] next [lrange $coarse 2 end] \
        upper [lrange $frequencies 0 end-1] lower [lrange $frequencies 1 end] {
    puts [format "code %2d at preset: %.1f MHz" $code [expr {$upper / 1e6}]]
    if {$upper >= $target && $lower < $target} {
        set guess [expr {round($code + ($next - $code) * ($upper - $target) / ($upper - $lower))}]
    }
}
set guess [expr {min(max($guess, 1), 30)}]

set delta 0.05
set steps [list [expr {$guess - 1}] $preset [expr {$guess - 1}] $preset $guess $preset [expr {$guess + 1}] $preset \
    $guess [expr {$preset - $delta}] $guess [expr {$preset + $delta}]]
lassign [oscillator_deck code_fine $steps $code_step] -> below centre above low_frequency high_frequency
set best_code $guess
set best_distance 1e30
foreach code [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] frequency [list $below $centre $above] {
    puts [format "code %2d at preset: %.1f MHz" $code [expr {$frequency / 1e6}]]
    if {abs($frequency - $target) < $best_distance} {
        set best_distance [expr {abs($frequency - $target)}]
        set best_code $code
        set best_frequency $frequency
    }
}
sim::figure tran_bank_code $best_code %d

# Estimate vctrl for 7.5 GHz from the gain at the guess
set slope [expr {($high_frequency - $low_frequency) / (2 * $delta)}]
if {$slope <= 0} {
    sim::fail "oscillator gain is not positive at code $guess"
}
set lock_vctrl [expr {$preset + ($target - $best_frequency) / $slope}]
puts [format "Kvco %.0f MHz/V, lock vctrl %.4f V" [expr {$slope / 1e6}] $lock_vctrl]

# Whole PLL with its logic outputs tied at the chosen code
proc pll_deck {title code} {
    set deck [deck_start $title]
    append deck "\nvsupply vdd 0 {vdd}\n"
    append deck "[logic_levels "" $code]\n"
    append deck "vloop_open loop_open 0 0\n"
    append deck "xpll ref_pin band bank4 bank3 bank2 bank1 bank0 icp2 icp1 icp0 en_bias en_low en_high"
    append deck " loop_open vctrl clk_out clk_out_b clk_half fb_half vdd 0 pll\n"
    append deck "cout clk_out 0 100f\ncout_b clk_out_b 0 100f\n"
    append deck "cclk_half clk_half 0 5f\ncfb_half fb_half 0 5f\n"
    append deck "rsource ref_source ref_pin 50\n"
    return $deck
}

# Reference edges: a PWL with 40 ps ramps behind the source resistance
proc reference_source {edges stop} {
    global vdd reference_period
    set ramp 40e-12
    set points [list "0 0"]
    foreach edge $edges {
        set rise [expr {max($edge - $ramp / 2, 1e-12)}]
        set fall [expr {$rise + $reference_period / 2}]
        foreach {time level} [list $rise 0 [expr {$rise + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0] {
            lappend points [format "%.6gp %g" [expr {$time * 1e12}] $level]
        }
    }
    return "vreference ref_source 0 pwl([join $points " "])"
}

# Rising edges of a rail-to-rail column
proc edges {path column} {
    global vdd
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

# Run the loop open with vctrl held, for the phase of the feedback
proc phase_run {name code vctrl_value stop} {
    global dir
    set deck [pll_deck "feedback phase with vctrl held" $code]
    append deck "vhold vctrl 0 $vctrl_value\n"
    append deck "vreference ref_source 0 0\n"
    append deck "[kick xpll.]\n"
    append deck ".ic v(xpll.xfilter.vzero)=$vctrl_value\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran $::step [format %.4gn [expr {$stop * 1e9}]]\n"
    append deck "let fb = v(xpll.fb)\n"
    append deck "wrdata [file join $dir $name.dat] fb\n.endc\n.end\n"
    sim::run $name $deck
    return [edges [file join $dir $name.dat] fb]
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

# Refine vctrl on the oscillator alone, then correct it once on the whole PLL
# The trapezoidal rule shortens the period by about 0.1% at 50 steps a cycle,
# and by less where fast edges in the divider cut the steps, so the whole PLL
# runs a few 1e-4 faster than the oscillator alone at the same vctrl. One run
# of the whole PLL with vctrl held measures that offset and the feedback phase.
for {set attempt 1} {$attempt <= 3} {incr attempt} {
    set frequency [lindex [oscillator_deck refine_$attempt [list $best_code $lock_vctrl $best_code $lock_vctrl] 5e-9] 1]
    set error [expr {$frequency / $target - 1}]
    puts [format "oscillator %d: vctrl %.5f V, %.3f MHz, error %.2e" $attempt $lock_vctrl [expr {$frequency / 1e6}] $error]
    if {abs($error) < 1e-4} {
        break
    }
    set lock_vctrl [expr {$lock_vctrl - $error * $target / $slope}]
}
if {abs($error) >= 1e-4} {
    sim::fail "the oscillator stays [format %.2e $error] off 7.5 GHz after three corrections"
}

set phase_stop [expr {$warmup + 3 * $reference_period}]
lassign [fit_phase [phase_run phase $best_code $lock_vctrl $phase_stop]] first_edge period
set error [expr {$period / $reference_period - 1}]
puts [format "whole PLL: vctrl %.5f V, feedback period %.5f ns, error %.2e" $lock_vctrl [expr {$period * 1e9}] $error]
if {abs($error) > 2e-3} {
    sim::fail "the whole PLL runs [format %.2e $error] off the oscillator alone"
}
set lock_vctrl [expr {$lock_vctrl + $error * $target / $slope}]
sim::figure tran_lock_vctrl_v $lock_vctrl %.5f

# Move the first edge by what the corrected frequency gains from the start
set first_edge [expr {$first_edge * $reference_period / $period}]
set offset [expr {$first_edge - floor($first_edge / $reference_period) * $reference_period}]

# Reference edges: aligned before the window, 20 ps early from its first cycle
# The first counted cycle starts at the feedback edge before it, so that edge
# must come after the tank has reached its amplitude, or the periods counted
# in it would include the start-up.
set first [expr {int(ceil(($settled - $offset) / $reference_period)) + 1}]
set reference_edges {}
for {set cycle 0} {$cycle <= $first + $cycles + 1} {incr cycle} {
    set edge [expr {$offset + $cycle * $reference_period}]
    if {$cycle >= $first} {
        set edge [expr {$edge - $step_error}]
    }
    lappend reference_edges $edge
}
set window_start [expr {[lindex $reference_edges $first] - 1e-9}]
set stop [expr {[lindex $reference_edges end] + 0.5e-9}]
puts [format "window starts at %.4f ns" [expr {$window_start * 1e9}]]

# Close the loop from lock with the phase step
set deck [pll_deck "40 reference cycles from lock with a phase step" $best_code]
append deck "[reference_source $reference_edges $stop]\n"
append deck "[kick xpll.]\n"
append deck ".ic v(vctrl)=$lock_vctrl v(xpll.xfilter.vzero)=$lock_vctrl\n"
append deck "[idle_detector xpll.xpfd.]\n"
append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
append deck "tran $::step [format %.4gn [expr {$stop * 1e9}]]\n"
append deck "let ref = v(ref_pin)\nlet fb = v(xpll.fb)\nlet osc_p = v(xpll.b_p)\nlet osc_n = v(xpll.b_n)\n"
append deck "let vzero = v(xpll.xfilter.vzero)\nlet supply = -i(vsupply)\n"
append deck "wrdata [file join $dir loop.dat] ref fb osc_p osc_n vctrl vzero supply\n.endc\n.end\n"
sim::run loop $deck

# Measure the held cycles, sign and power
set command [list python3 -m model.measure loop --table [file join $dir loop.dat] --vdd $vdd \
    --ratio $ratio --c1 $filter_c1 --c2 $filter_c2 --cycles $cycles \
    --start-ns [format %.4f [expr {$window_start * 1e9}]]]
if {[catch {exec -ignorestderr {*}$command 2>@1} output]} {
    sim::fail "measurement failed: $output"
}
puts $output
puts [format "loop bench took %d s" [expr {[clock seconds] - $started}]]
