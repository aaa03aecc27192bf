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
set warmup 8e-9
set cycles 40
set pump_code {0 1 1}
set filter_c1 49e-12
set filter_c2 1.6e-12
set vdd [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : 0}]

# Read the supply of the corner from its header
if {$vdd == 0} {
    regexp {\.param vdd=([0-9.]+)} [sim::read $sim::header] -> vdd
}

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
    lappend lines ".option method=gear reltol=1e-4"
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

# Oscillator with its loads, bank code or vctrl stepped
proc oscillator_deck {name code_steps vctrl_value step} {
    global dir vdd
    set deck [deck_start "oscillator for the lock point"]
    append deck "\nvsupply vdd 0 {vdd}\n"
    append deck "[logic_levels "" 0]\n"
    if {[llength $code_steps] > 1} {
        foreach bit {4 3 2 1 0} {
            set points {}
            set time 0
            foreach code $code_steps {
                set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
                lappend points [format "%.5gn %g" [expr {$time * 1e9}] $level]
                lappend points [format "%.5gn %g" [expr {($time + $step - 20e-12) * 1e9}] $level]
                set time [expr {$time + $step}]
            }
            regsub "vbank$bit bank$bit 0 \\S+\n" $deck "vbank$bit bank$bit 0 pwl([join $points " "])\n" deck
        }
    }
    append deck "vcontrol vctrl 0 $vctrl_value\n"
    append deck "xbias en_bias ib_gm_low ib_gm_high ib_divbuf ib_outbuf iref_cp vdd 0 bias\n"
    append deck "xvco a_p a_n b_p b_n vctrl bank4 bank3 bank2 bank1 bank0 en_low en_high ib_gm_low ib_gm_high vdd 0 vco\n"
    append deck "xdivbuf a_p a_n b_p b_n band ib_divbuf div_clk vdd 0 div_buffer\n"
    append deck "xout a_p a_n b_p b_n band ib_outbuf clk_out clk_out_b vdd 0 out_buffer\n"
    append deck "cout clk_out 0 100f\ncout_b clk_out_b 0 100f\n"
    append deck "[kick {}]\n"
    set stop [expr {[llength $code_steps] * $step}]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran 2p [format %.4gn [expr {$stop * 1e9}]]\n"
    append deck "let osc_p = v(b_p)\nlet osc_n = v(b_n)\n"
    append deck "wrdata [file join $dir $name.dat] osc_p osc_n\n.endc\n.end\n"
    sim::run $name $deck
    return [crossings [file join $dir $name.dat] osc_p osc_n]
}

# Start the high section away from rest, so no kick source is needed
proc kick {prefix} {
    global behavioural
    if {"vco" in $behavioural} {
        return ""
    }
    return ".ic v(${prefix}b_p)={vdd+0.3} v(${prefix}b_n)={vdd-0.3}"
}

# Pick the code the bank search ends on
set started [clock seconds]
set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}
set code_step 4e-9
set times [oscillator_deck code_sweep $codes $preset $code_step]
set best_code -1
set best_distance 1e30
foreach code $codes {
    set from [expr {$code * $code_step + 1.5e-9}]
    set to [expr {($code + 1) * $code_step - 0.1e-9}]
    set frequency [frequency $times $from $to]
    puts [format "code %2d at preset: %.1f MHz" $code [expr {$frequency / 1e6}]]
    set distance [expr {abs($frequency - $target)}]
    if {$distance < $best_distance} {
        set best_distance $distance
        set best_code $code
    }
}
sim::figure tran_bank_code $best_code %d

# Find vctrl for 7.5 GHz at that code
set low_vctrl [expr {$preset - 0.05}]
set high_vctrl [expr {$preset + 0.05}]
set low_frequency [frequency [oscillator_deck vctrl_low [list $best_code] $low_vctrl 20e-9] 8e-9 20e-9]
set high_frequency [frequency [oscillator_deck vctrl_high [list $best_code] $high_vctrl 20e-9] 8e-9 20e-9]
set slope [expr {($high_frequency - $low_frequency) / ($high_vctrl - $low_vctrl)}]
if {$slope <= 0} {
    sim::fail "oscillator gain is not positive at code $best_code"
}
set lock_vctrl [expr {$low_vctrl + ($target - $low_frequency) / $slope}]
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
    append deck "tran 2p [format %.4gn [expr {$stop * 1e9}]]\n"
    append deck "let fb = v(xpll.fb)\n"
    append deck "wrdata [file join $dir $name.dat] fb\n.endc\n.end\n"
    sim::run $name $deck
    return [edges [file join $dir $name.dat] fb]
}

# Fit the phase of the feedback to a 4 ns grid after the warm-up
proc fit_phase {fb_edges} {
    global reference_period warmup
    set offsets {}
    set count 0
    set previous ""
    foreach edge $fb_edges {
        if {$edge > $warmup} {
            lappend offsets [expr {fmod($edge, $reference_period)}]
            if {$previous ne ""} {
                lappend periods [expr {$edge - $previous}]
            }
            set previous $edge
        }
    }
    if {[llength $offsets] < 3} {
        sim::fail "too few feedback edges after the warm-up"
    }
    set mean_period [expr {([lindex $fb_edges end] - $previous + [tcl::mathop::+ {*}$periods]) / [llength $periods]}]
    return [list [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}] $mean_period]
}

# Hold vctrl at the estimate and correct it once from the feedback period
set phase_stop [expr {$warmup + 5 * $reference_period}]
for {set attempt 1} {$attempt <= 3} {incr attempt} {
    set fb_edges [phase_run phase_$attempt $best_code $lock_vctrl $phase_stop]
    lassign [fit_phase $fb_edges] offset period
    set error [expr {$period / $reference_period - 1}]
    puts [format "attempt %d: vctrl %.5f V, feedback period %.4f ns, error %.2e" $attempt $lock_vctrl [expr {$period * 1e9}] $error]
    if {abs($error) < 5e-5} {
        break
    }
    set lock_vctrl [expr {$lock_vctrl + $error * $target / $slope}]
}
if {abs($error) >= 5e-5} {
    sim::fail "the feedback period stays [format %.2e $error] off after three corrections"
}
sim::figure tran_lock_vctrl_v $lock_vctrl %.5f

# Reference edges: aligned before the window, 20 ps early from its first cycle
set first [expr {int(ceil(($warmup - $offset) / $reference_period))}]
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

# Close the loop from lock with the phase step
set deck [pll_deck "40 reference cycles from lock with a phase step" $best_code]
append deck "[reference_source $reference_edges $stop]\n"
append deck "[kick xpll.]\n"
append deck ".ic v(vctrl)=$lock_vctrl v(xpll.xfilter.vzero)=$lock_vctrl\n"
append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
append deck "tran 2p [format %.4gn [expr {$stop * 1e9}]]\n"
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
