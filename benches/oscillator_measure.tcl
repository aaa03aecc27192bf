# Oscillator waveform measures

namespace eval osc {}

# Read a wrdata table with a header line into a dict of column lists
proc osc::read_table {path} {
    if {![file readable $path]} {
        sim::fail "no waveform file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [llength $lines] < 3} {
        sim::fail "waveform file $path is empty or has no header"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            sim::fail "garbled line in $path: $line"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                sim::fail "garbled value in $path: $value"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# Times where a signal rises through zero, linearly interpolated
proc osc::rising_crossings {times values} {
    set crossings {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < 0 && $value >= 0} {
            lappend crossings [expr {$previous_time + ($time - $previous_time) * (-$previous) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $crossings
}

# Mean frequency of the rising crossings that fall between start and stop
proc osc::window_frequency {crossings start stop} {
    set inside {}
    foreach time $crossings {
        if {$time >= $start && $time <= $stop} {
            lappend inside $time
        }
    }
    if {[llength $inside] < 3} {
        return ""
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# Largest magnitude of a signal between start and stop
proc osc::window_peak {times values start stop} {
    set peak ""
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            set magnitude [expr {abs($value)}]
            if {$peak eq "" || $magnitude > $peak} {
                set peak $magnitude
            }
        }
    }
    return $peak
}

# Overlap of two tuning ranges as a percentage of a reference frequency,
# negative for a gap
proc osc::overlap_pct {low_a high_a low_b high_b reference} {
    set top [expr {min($high_a, $high_b)}]
    set bottom [expr {max($low_a, $low_b)}]
    return [expr {100.0 * ($top - $bottom) / $reference}]
}

# True when a range [low, high] touches the channel [bottom, top]
proc osc::touches {low high bottom top} {
    return [expr {$high >= $bottom && $low <= $top}]
}

# Frequency of the largest value in a sampled curve, refined by a parabola
proc osc::peak_frequency {frequencies values start stop} {
    set best -1
    set index 0
    foreach frequency $frequencies value $values {
        if {$frequency >= $start && $frequency <= $stop} {
            if {$best < 0 || $value > [lindex $values $best]} {
                set best $index
            }
        }
        incr index
    }
    if {$best < 1 || $best >= [llength $values] - 1} {
        return ""
    }
    set left [lindex $values [expr {$best - 1}]]
    set middle [lindex $values $best]
    set right [lindex $values [expr {$best + 1}]]
    set step [expr {[lindex $frequencies [expr {$best + 1}]] - [lindex $frequencies $best]}]
    set curvature [expr {$left - 2.0 * $middle + $right}]
    if {$curvature >= 0} {
        return ""
    }
    set frequency [lindex $frequencies $best]
    if {$frequency <= $start || $frequency >= $stop} {
        return ""
    }
    return [expr {$frequency + 0.5 * $step * ($left - $right) / $curvature}]
}

# Frequencies where the imaginary part of an admittance rises through zero
# (parallel resonances), each with the real part there
proc osc::parallel_resonances {frequencies real_parts imaginary_parts} {
    set found {}
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set before [lindex $imaginary_parts [expr {$index - 1}]]
        set after [lindex $imaginary_parts $index]
        if {$before < 0 && $after >= 0} {
            set fraction [expr {-$before / ($after - $before)}]
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set g0 [lindex $real_parts [expr {$index - 1}]]
            set g1 [lindex $real_parts $index]
            lappend found [list [expr {$f0 + $fraction * ($f1 - $f0)}] [expr {$g0 + $fraction * ($g1 - $g0)}]]
        }
    }
    return $found
}

# Least magnitude of an admittance, with a conductance added back, between
# two frequencies
proc osc::least_admittance {frequencies real_parts imaginary_parts added start stop} {
    set least ""
    foreach frequency $frequencies real $real_parts imaginary $imaginary_parts {
        if {$frequency >= $start && $frequency <= $stop} {
            set magnitude [expr {hypot($real + $added, $imaginary)}]
            if {$least eq "" || $magnitude < $least} {
                set least $magnitude
            }
        }
    }
    return $least
}

# Check the measures on signals with known answers before they are trusted
proc osc::self_test {} {
    set times {}
    set values {}
    set frequency 7.5e9
    for {set index 0} {$index < 4000} {incr index} {
        set time [expr {$index * 2.5e-12}]
        lappend times $time
        lappend values [expr {0.3 * sin(2 * acos(-1) * $frequency * $time + 0.4)}]
    }
    set crossings [osc::rising_crossings $times $values]
    set measured [osc::window_frequency $crossings 2e-9 9e-9]
    if {$measured eq "" || abs($measured / $frequency - 1) > 1e-4} {
        sim::fail "frequency measure self-test gave '$measured' for 7.5 GHz"
    }
    set inverted {}
    foreach value $values {
        lappend inverted [expr {-$value}]
    }
    set shifted [lindex [osc::rising_crossings $times $inverted] 0]
    if {abs($shifted - [lindex $crossings 0]) < 0.25 / $frequency} {
        sim::fail "crossing self-test does not tell a rising edge from a falling one"
    }
    set peak [osc::window_peak $times $values 2e-9 9e-9]
    if {abs($peak - 0.3) > 0.003} {
        sim::fail "peak measure self-test gave $peak for 0.3"
    }
    if {[osc::window_frequency $crossings 9e-9 9.2e-9] ne ""} {
        sim::fail "frequency measure self-test accepted a window with too few cycles"
    }
    if {abs([osc::overlap_pct 100 110 105 120 100] - 5.0) > 1e-9
        || abs([osc::overlap_pct 105 120 100 110 100] - 5.0) > 1e-9
        || abs([osc::overlap_pct 100 104 105 120 100] + 1.0) > 1e-9} {
        sim::fail "overlap self-test failed"
    }
    set curve_f {}
    set curve_v {}
    for {set index 0} {$index <= 100} {incr index} {
        set f [expr {3e9 + $index * 10e6}]
        lappend curve_f $f
        lappend curve_v [expr {1.0 / (1 + pow(($f - 3.4237e9) / 50e6, 2))}]
    }
    set peak_f [osc::peak_frequency $curve_f $curve_v 3e9 4e9]
    if {$peak_f eq "" || abs($peak_f - 3.4237e9) > 2e6} {
        sim::fail "peak frequency self-test gave '$peak_f' for 3.4237 GHz"
    }
    set admittance_f {}
    set admittance_r {}
    set admittance_i {}
    for {set index 0} {$index <= 100} {incr index} {
        set f [expr {3e9 + $index * 20e6}]
        lappend admittance_f $f
        lappend admittance_r -0.001
        lappend admittance_i [expr {0.004 * ($f / 4e9 - 4e9 / $f)}]
    }
    set least [osc::least_admittance $admittance_f $admittance_r $admittance_i 0.003 3e9 5e9]
    if {$least eq "" || abs($least - 0.002) > 1e-6} {
        sim::fail "admittance self-test gave '$least' for 2 mS"
    }
    puts "measure self-test passed"
}
