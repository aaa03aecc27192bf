# Oscillator start-up testbench

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] oscillator_measure.tcl]

namespace eval startup {}

# Sample a waveform on a uniform grid by linear interpolation
proc startup::resample {times values start step count} {
    set samples {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $k * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        if {$time < $t0 || $time > $t1} {
            sim::fail "resample: time [format %.4g $time] lies outside the waveform"
        }
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend samples [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $samples
}

# Blackman-Harris window applied to the samples, with the window's sum
proc startup::windowed {samples} {
    set count [llength $samples]
    set pi [expr {acos(-1)}]
    set weighted {}
    set gain 0.0
    set k 0
    foreach value $samples {
        set x [expr {2 * $pi * $k / ($count - 1)}]
        set window [expr {0.35875 - 0.48829 * cos($x) + 0.14128 * cos(2 * $x) - 0.01168 * cos(3 * $x)}]
        lappend weighted [expr {$window * $value}]
        set gain [expr {$gain + $window}]
        incr k
    }
    return [list $weighted $gain]
}

# Sinusoid amplitude at one frequency of windowed samples
proc startup::windowed_amplitude {weighted gain step frequency} {
    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach value $weighted {
        set phase [expr {2 * $pi * $frequency * $k * $step}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
        incr k
    }
    return [expr {2.0 * hypot($real, $imaginary) / $gain}]
}

# Sinusoid amplitude at one frequency, Blackman-Harris window
proc startup::line_amplitude {samples step frequency} {
    lassign [startup::windowed $samples] weighted gain
    return [startup::windowed_amplitude $weighted $gain $step $frequency]
}

# Largest line in a band of frequencies, scanned at a quarter of the
# resolution, leaving out the window's main lobe around the given harmonics
proc startup::largest_line {samples step low high {excluded {}} {guard 5}} {
    set resolution [expr {1.0 / ([llength $samples] * $step)}]
    lassign [startup::windowed $samples] weighted gain
    set largest 0.0
    set at ""
    for {set frequency $low} {$frequency <= $high} {set frequency [expr {$frequency + $resolution / 4}]} {
        set skip 0
        foreach harmonic $excluded {
            if {abs($frequency - $harmonic) < $guard * $resolution} {
                set skip 1
            }
        }
        if {$skip} {
            continue
        }
        set amplitude [startup::windowed_amplitude $weighted $gain $step $frequency]
        if {$amplitude > $largest} {
            set largest $amplitude
            set at $frequency
        }
    }
    return [list $largest $at]
}

# Peak of each cycle between rising crossings
proc startup::cycle_peaks {times values crossings} {
    set peaks {}
    set index 0
    set count [llength $times]
    foreach start [lrange $crossings 0 end-1] stop [lrange $crossings 1 end] {
        set peak 0.0
        while {$index < $count && [lindex $times $index] < $start} {
            incr index
        }
        while {$index < $count && [lindex $times $index] <= $stop} {
            set peak [expr {max($peak, abs([lindex $values $index]))}]
            incr index
        }
        lappend peaks $peak
    }
    return $peaks
}

# Append samples to a waveform, with the crossings and cycle peaks that the
# new samples add, as cycle_peaks gives them for the whole waveform
proc startup::extend {wave times values} {
    set known [llength [dict get $wave times]]
    dict lappend wave times {*}$times
    dict lappend wave values {*}$values
    set all_times [dict get $wave times]
    set all_values [dict get $wave values]
    set from [expr {max($known - 1, 0)}]
    set added [osc::rising_crossings [lrange $all_times $from end] [lrange $all_values $from end]]
    if {[llength $added] == 0} {
        return $wave
    }

    # Start at the sample before the last known crossing, which opens the
    # first new cycle
    set old [llength [dict get $wave crossings]]
    set closed [expr {max($old - 1, 0)}]
    dict lappend wave crossings {*}$added
    set crossings [dict get $wave crossings]
    set index $from
    if {$old > 0} {
        while {$index > 0 && [lindex $all_times $index] >= [lindex $crossings $closed]} {
            incr index -1
        }
    }
    dict lappend wave peaks {*}[startup::cycle_peaks [lrange $all_times $index end] [lrange $all_values $index end] \
        [lrange $crossings $closed end]]
    return $wave
}

# Settled when the last cycles' peaks spread by less than the tolerance and
# their two halves agree to half of it
proc startup::settled {peaks cycles tolerance} {
    if {[llength $peaks] < $cycles} {
        return 0
    }
    set last [lrange $peaks end-[expr {$cycles - 1}] end]
    set mean [expr {[tcl::mathop::+ {*}$last] / double($cycles)}]
    if {$mean <= 0} {
        return 0
    }
    set spread [expr {([tcl::mathfunc::max {*}$last] - [tcl::mathfunc::min {*}$last]) / $mean}]
    set half [expr {$cycles / 2}]
    set first [expr {[tcl::mathop::+ {*}[lrange $last 0 [expr {$half - 1}]]] / double($half)}]
    set second [expr {[tcl::mathop::+ {*}[lrange $last $half end]] / double($cycles - $half)}]
    return [expr {$spread < $tolerance && abs($second / $first - 1) < $tolerance / 2}]
}

# Wanted line over the unwanted one, in dB
proc startup::rejection_db {wanted unwanted} {
    if {$wanted <= 0} {
        sim::fail "no wanted line to compare"
    }
    return [expr {20 * log10($wanted / max($unwanted, 1e-12))}]
}

proc startup::self_test {} {
    set step 2.5e-12
    set samples {}
    for {set k 0} {$k < 8000} {incr k} {
        set time [expr {$k * $step}]
        lappend samples [expr {0.4 * sin(2 * acos(-1) * 4.1e9 * $time) + 0.004 * sin(2 * acos(-1) * 7.3e9 * $time + 1)}]
    }
    set wanted [startup::line_amplitude $samples $step 4.1e9]
    lassign [startup::largest_line $samples $step 7.0e9 7.6e9] unwanted at
    if {abs($wanted - 0.4) > 0.004 || abs($unwanted - 0.004) > 0.0004 || abs($at / 7.3e9 - 1) > 0.002} {
        sim::fail "spectrum self-test gave $wanted and $unwanted at $at"
    }
    if {abs([startup::rejection_db $wanted $unwanted] - 40) > 0.5} {
        sim::fail "rejection self-test failed"
    }
    puts "start-up measure self-test passed"
}

if {[info exists startup_library]} {
    return
}

sim::setup $argv {--seed 1 --code 31}
startup::self_test

# Mismatch for design runs, as signoff gives it to sample runs
if {![info exists ::env(SIGNOFF_HEADER)]} {
    set seed [sim::option --seed]
    set text [sim::read $sim::header]
    foreach library {cornerMOSlv cornerMOShv} {
        regsub "($library.lib mos_\\w+)" $text {\1_mismatch} text
    }
    foreach library {cornerRES cornerCAP cornerHBT} {
        regsub "($library.lib \\w+)" $text {\1_mismatch} text
    }
    append text ".option seed=$seed\n"
    sim::write $sim::header $text
    puts "mismatch sample with seed $seed"
}

set code [sim::option --code]
set bands {
    low  {section a other b enable en_low other_window {5.5e9 9.5e9} step 3e-12}
    high {section b other a enable en_high other_window {3.0e9 5.5e9} step 2.5e-12}
}

# Power-up ramp, record and settling test in cycles of the wanted mode,
# pause between tests, longest run
set ramp 10e-9
set record_cycles 160
set settle_cycles 40
set check_cycles 20
set longest_cycles 2560
set tolerance 0.02
set start_level 0.05
set buffer_load 15f

# Supply, enables and bank code ramp up together, as from the control logic
proc deck {band analysis {ramping 1}} {
    global bands code ramp buffer_load
    set enable [dict get $bands $band enable]
    set lines [list "* oscillator start-up, $band band" [sim::includes vco]]
    if {$ramping} {
        lappend lines "vdd vdd 0 PWL(0 0 $ramp {vdd})" "vlogic logic 0 PWL(0 0 $ramp {vdd})"
        lappend lines "vpreset preset 0 PWL(0 0 $ramp 0.6)"
    } else {
        lappend lines "vdd vdd 0 {vdd}" "vlogic logic 0 {vdd}" "vpreset preset 0 0.6"
    }
    foreach name {en_bias en_low en_high} {
        set level [expr {$name eq "en_low" || $name eq "en_high" ? ($name eq $enable) : 1}]
        lappend lines "r$name [expr {$level ? "logic" : "0"}] $name 200"
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "rbank$bit [expr {($code >> $bit) & 1 ? "logic" : "0"}] bank$bit 200"
    }

    # Pump preset on vctrl through its switch
    lappend lines "rpreset preset vctrl 2k"
    lappend lines "xbias en_bias ib_low ib_high ib_divbuf ib_outbuf iref_cp vdd 0 bias"
    foreach name {ib_divbuf ib_outbuf} {
        lappend lines "xload_$name $name $name 0 0 sg13_lv_nmos w=10u l=0.5u ng=2"
    }
    lappend lines "xload_iref_cp iref_cp iref_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1"
    lappend lines "xosc a_p a_n b_p b_n vctrl bank4 bank3 bank2 bank1 bank0 en_low en_high ib_low ib_high vdd 0 vco"

    # Divider and output buffer inputs on every tank node
    foreach name {a_p a_n b_p b_n} {
        lappend lines "cdiv_$name $name 0 $buffer_load" "cout_$name $name 0 $buffer_load"
    }
    lappend lines {*}$analysis ".end"
    return [join $lines \n]\n
}

# Unwanted mode: impedance peak at the other section, bias settled
proc unwanted_frequency {band} {
    global bands
    set other [dict get $bands $band other]
    set analysis [list "i${other}p 0 ${other}_p dc 0 ac 0.5" "i${other}n ${other}_n 0 dc 0 ac 0.5" ".control"]
    lappend analysis "ac lin 2001 2.5e9 10e9" "let z = mag(v(${other}_p)-v(${other}_n))"
    lappend analysis "set wr_singlescale" "set wr_vecnames" "wrdata ac_$band.dat z" ".endc"
    sim::run ac_$band [deck $band $analysis 0]
    set table [osc::read_table [file join $sim::dir ac_$band.dat]]
    set frequency [osc::peak_frequency [dict get $table frequency] [dict get $table z] {*}[dict get $bands $band other_window]]
    if {$frequency eq ""} {
        sim::fail "$band band: no impedance peak of the other mode"
    }
    return $frequency
}

# Start from rest and run until the amplitude has settled
proc start_band {band} {
    global bands record_cycles settle_cycles check_cycles longest_cycles tolerance start_level
    set step [dict get $bands $band step]
    set section [dict get $bands $band section]
    set other [dict get $bands $band other]
    set unwanted [unwanted_frequency $band]
    puts "$band band: unwanted mode near [format %.1f [expr {$unwanted / 1e6}]] MHz"

    # The bias takes about 40 ns at slow and the lower varactor group's gate
    # bias settles with a time constant near 35 ns, so the run pauses every
    # few cycles and stops once the amplitude has settled
    set nominal [expr {$band eq "low" ? 4.0e9 : 7.5e9}]
    set stop [expr {60e-9 + $longest_cycles / $nominal}]
    set chunk [expr {int(round($check_cycles / $nominal / $step))}]
    set give_up [expr {60e-9 + 4 * $record_cycles / $nominal}]
    set name start_$band
    sim::open_session $name [deck $band [list ".option method=trap klu" ".save v(a_p) v(a_n) v(b_p) v(b_n) i(vdd)"]]
    sim::send "set wr_singlescale"
    sim::send "set wr_vecnames"
    set points $chunk
    sim::send "stop after $points"
    sim::send "tran [sim::time $step] [sim::time $stop] 0 [sim::time $step]"

    # Grow the waveform and its cycle peaks with each pause
    set wave [dict create times {} values {} crossings {} peaks {}]
    set first ""
    set settled 0
    while {1} {
        set count [expr {int([sim::ask "length(time)"])}]
        set known [llength [dict get $wave times]]
        sim::send "setplot new"
        sim::send "let part_time = tran1.time\[$known,[expr {$count - 1}]\]"
        sim::send "let part_wanted = tran1.v(${section}_p)\[$known,[expr {$count - 1}]\] - tran1.v(${section}_n)\[$known,[expr {$count - 1}]\]"
        sim::send "setscale part_time"
        sim::send "wrdata $name.part.dat part_wanted"
        sim::send "destroy"
        sim::send "setplot tran1"
        set part [osc::read_table [file join $sim::dir $name.part.dat]]
        set wave [startup::extend $wave [dict get $part part_time] [dict get $part part_wanted]]
        set times [dict get $wave times]
        set crossings [dict get $wave crossings]
        set peaks [dict get $wave peaks]
        if {$first eq ""} {
            set index 0
            foreach peak $peaks {
                if {$peak > $start_level} {
                    set first $index
                    puts "$band band: cycle $index reaches [format %.3f $start_level] V at [format %.1f [expr {[lindex $crossings $index] * 1e9}]] ns"
                    break
                }
                incr index
            }
        }
        if {$first ne ""} {
            set running [lrange $peaks $first end]
            if {[llength $running] >= $record_cycles && [startup::settled $running $settle_cycles $tolerance]} {
                set settled 1
                break
            }
        }
        set reached [lindex $times end]
        if {$reached > $stop - $step / 2 || ($first eq "" && $reached > $give_up)} {
            break
        }
        incr points $chunk
        sim::send "stop after $points"
        sim::send "resume"
    }
    set end_time [lindex $times end]
    sim::send "let vda = v(a_p)-v(a_n)"
    sim::send "let vdb = v(b_p)-v(b_n)"
    sim::send "wrdata $name.dat vda vdb"
    set measures [list "meas tran supply avg i(vdd) from=[sim::time [expr {$end_time - 10e-9}]] to=[sim::time $end_time]"]
    foreach node {a_p a_n b_p b_n} {
        lappend measures "meas tran node_$node max v($node)"
    }
    foreach measure $measures {
        sim::send $measure
    }
    set values [sim::values [sim::close_session]]
    file delete [file join $sim::dir $name.part.dat]

    if {$first eq ""} {
        puts "$band band did not start: the largest cycle peak is [format %.4f [tcl::mathfunc::max 0 {*}$peaks]] V"
        return [list rejection 0]
    }
    if {!$settled} {
        sim::fail "$band band: amplitude still moving after [llength $running] cycles"
    }
    puts "$band band settled after [llength $running] cycles, at [format %.1f [expr {$end_time * 1e9}]] ns"

    # Same measures on the whole waveform as written
    set table [osc::read_table [file join $sim::dir $name.dat]]
    set times [dict get $table time]
    set wanted_wave [dict get $table vd$section]
    set other_wave [dict get $table vd$other]
    set crossings [osc::rising_crossings $times $wanted_wave]
    set peaks [startup::cycle_peaks $times $wanted_wave $crossings]
    if {![startup::settled [lrange $peaks $first end] $settle_cycles $tolerance]} {
        sim::fail "$band band: the written waveform does not give the settled amplitude seen in the run"
    }

    # Spectrum of the last cycles of both sections
    set end_time [lindex $crossings end]
    set frequency [expr {($record_cycles) / ($end_time - [lindex $crossings end-$record_cycles])}]
    set start_time [lindex $crossings end-$record_cycles]
    set count [expr {int(($end_time - $start_time) / $step)}]
    set wanted_samples [startup::resample $times $wanted_wave $start_time $step $count]
    set other_samples [startup::resample $times $other_wave $start_time $step $count]
    lassign [startup::largest_line $wanted_samples $step [expr {$frequency * 0.99}] [expr {$frequency * 1.01}]] wanted_line wanted_at
    set harmonics [list [expr {2 * $wanted_at}] [expr {3 * $wanted_at}] [expr {$wanted_at / 2}]]
    set low [expr {$unwanted * 0.97}]
    set high [expr {$unwanted * 1.03}]
    lassign [startup::largest_line $wanted_samples $step $low $high $harmonics] line_here at_here
    lassign [startup::largest_line $other_samples $step $low $high $harmonics] line_there at_there
    set unwanted_line [expr {max($line_here, $line_there)}]

    sim::figure ${band}_start_amplitude_v $wanted_line %.4f
    sim::figure ${band}_start_frequency_mhz [expr {$wanted_at / 1e6}] %.2f
    sim::figure ${band}_start_unwanted_line_v $unwanted_line %.3g
    sim::figure ${band}_start_cycles_to_rise $first %d
    sim::figure ${band}_start_cycles_run [llength $peaks] %d
    set node_peak 0
    foreach name {a_p a_n b_p b_n} {
        set node_peak [expr {max($node_peak, [sim::value $values node_$name])}]
    }
    sim::figure ${band}_start_node_peak_v $node_peak %.4f
    sim::figure ${band}_start_supply_ma [expr {-[sim::value $values supply] * 1e3}] %.4f
    return [list rejection [startup::rejection_db $wanted_line $unwanted_line]]
}

foreach band {low high} {
    set result [start_band $band]
    sim::figure ${band}_rejection_db [dict get $result rejection] %.2f
}
