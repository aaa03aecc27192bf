# Output buffer testbench

source [file join [file dirname [info script]] lib sim.tcl]
sim::setup $argv

# Band settings: the tank section that oscillates, its enable, the carrier
# and the largest time step
set bands {
    low  {section a other b enable en_low band 0 target 4.0e9 step 2.5e-12}
    high {section b other a enable en_high band 1 target 7.5e9 step 1.25e-12}
}
set load 100f
set preset 0.6
set search_codes {0 3 7 15 31}
set start_window 6e-9
set search_window 2e-9
set settle 4e-9
set cycles 12
set vdd [sim::vdd]

# Oscillator, both buffers and their loads, with the bank stepped through
# windows. Each code of a chain only turns bits on, because a bit that turns
# off leaves its switch nodes recharging for tens of ns.
proc deck {band title codes windows} {
    global bands load preset vdd
    set settings [dict get $bands $band]
    set lines [list "* out_buffer, $band band, $title" [sim::includes vco]]

    # Supplies, and logic levels through the logic's output resistance
    lappend lines "vsupply vdd 0 {vdd}" "vbuffer vdd_buffer 0 {vdd}"
    set levels [dict create band [dict get $settings band] en_bias 1]
    foreach name {en_low en_high} {
        dict set levels $name [expr {$name eq [dict get $settings enable]}]
    }
    dict for {name level} $levels {
        lappend lines "v$name ${name}_drive 0 [expr {$level ? "{vdd}" : 0}]" "r$name ${name}_drive $name 200"
    }
    lappend lines "vcontrol vctrl 0 $preset"

    # Bank bits, one level a window, through the logic's output resistance
    foreach bit {4 3 2 1 0} {
        set points {}
        set time 0
        foreach code $codes length $windows {
            set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
            lappend points [sim::time $time] $level [sim::time [expr {$time + $length - 20e-12}]] $level
            set time [expr {$time + $length}]
        }
        lappend lines "vbank$bit bank${bit}_drive 0 PWL([join $points " "])" "rbank$bit bank${bit}_drive bank$bit 200"
    }

    # Blocks as the PLL top connects them
    lappend lines "xbias en_bias ib_gm_low ib_gm_high ib_divbuf ib_outbuf iref_cp vdd 0 bias"
    lappend lines "xiref iref_cp iref_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1"
    lappend lines "xvco a_p a_n b_p b_n vctrl bank4 bank3 bank2 bank1 bank0 en_low en_high ib_gm_low ib_gm_high vdd 0 vco"
    lappend lines "xdivbuf a_p a_n b_p b_n band ib_divbuf div_p div_n vdd 0 div_buffer"
    lappend lines "cdiv_p div_p 0 10f" "cdiv_n div_n 0 10f"
    lappend lines "xbuffer a_p a_n b_p b_n band ib_outbuf clk_out clk_out_b vdd_buffer 0 out_buffer"
    lappend lines "cload_p clk_out 0 $load" "cload_n clk_out_b 0 $load"

    # Start both sections a little away from rest
    lappend lines ".ic v(a_p)={vdd+0.002} v(a_n)={vdd-0.002} v(b_p)={vdd+0.002} v(b_n)={vdd-0.002}"
    lappend lines ".option method=gear reltol=1e-4"
    lappend lines ".save v(a_p) v(a_n) v(b_p) v(b_n) v(clk_out) v(clk_out_b) i(vbuffer)"
    set stop [tcl::mathop::+ {*}$windows]
    set step [dict get $settings step]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran [sim::time $step] [sim::time $stop] 0 [sim::time $step]"
    lappend lines "let tank = v([dict get $settings section]_p) - v([dict get $settings section]_n)"
    lappend lines "let idle = v([dict get $settings other]_p) - v([dict get $settings other]_n)"
    lappend lines "let out = v(clk_out)" "let out_b = v(clk_out_b)" "let current = -i(vbuffer)"
    lappend lines "wrdata $title.dat tank idle out out_b current" ".endc" ".end"
    return [join $lines \n]\n
}

# Columns of a wrdata table by name
proc read_table {path} {
    set handle [open $path r]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            continue
        }
        foreach name $names value $fields {
            dict lappend table $name $value
        }
    }
    close $handle
    if {![dict exists $table time] || [llength [dict get $table time]] < 10} {
        sim::fail "$path holds no waveform"
    }
    return $table
}

# Interpolated crossings of a level, rising or falling, between two times
proc crossings {times values level direction from to} {
    set found {}
    set last_time ""
    foreach time $times value $values {
        if {$last_time ne "" && $time > $from && $last_time < $to} {
            set up [expr {$last_value < $level && $value >= $level}]
            set down [expr {$last_value >= $level && $value < $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set crossing [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
                if {$crossing >= $from && $crossing <= $to} {
                    lappend found $crossing
                }
            }
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# Mean frequency of the rising zero crossings in a span
proc frequency {times values from to} {
    set edges [crossings $times $values 0 rise $from $to]
    if {[llength $edges] < 4} {
        sim::fail "the oscillator does not run between [expr {$from * 1e9}] and [expr {$to * 1e9}] ns"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Largest magnitude in a span
proc peak {times values from to} {
    set result 0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set result [expr {max($result, abs($value))}]
        }
    }
    return $result
}

# Mean of a column over a span, trapezoidal
proc mean {times values from to} {
    set area 0
    set last_time ""
    foreach time $times value $values {
        if {$last_time ne "" && $time > $from && $last_time < $to} {
            set left [expr {max($last_time, $from)}]
            set right [expr {min($time, $to)}]
            set area [expr {$area + ($right - $left) * ($last_value + $value) / 2}]
        }
        set last_time $time
        set last_value $value
    }
    return [expr {$area / ($to - $from)}]
}

# Per-cycle duty, high level and low level of one output, each cycle from a
# rise to the next
proc cycles_of {times values from to} {
    global vdd
    set rises [crossings $times $values [expr {$vdd / 2}] rise $from $to]
    set falls [crossings $times $values [expr {$vdd / 2}] fall $from $to]
    if {[llength $rises] < 3} {
        sim::fail "fewer than two whole output cycles between [expr {$from * 1e9}] and [expr {$to * 1e9}] ns"
    }
    set result {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall ""
        foreach time $falls {
            if {$time > $rise} {
                set fall $time
                break
            }
        }
        if {$fall eq "" || $fall > $next} {
            sim::fail "no fall between the rises at [expr {$rise * 1e9}] and [expr {$next * 1e9}] ns"
        }
        set high -1e9
        set low 1e9
        foreach time $times value $values {
            if {$time >= $rise && $time <= $next} {
                set high [expr {max($high, $value)}]
                set low [expr {min($low, $value)}]
            }
        }
        lappend result [list [expr {100.0 * ($fall - $rise) / ($next - $rise)}] $high $low $rise $next]
    }
    return $result
}

foreach band {low high} {
    set target [dict get $bands $band target]

    # Find the code nearest the carrier at the preset, interpolating 1/f^2,
    # which is linear in the bank capacitance
    set windows [list $start_window]
    foreach code [lrange $search_codes 1 end] {
        lappend windows $search_window
    }
    sim::run ${band}_search [deck $band ${band}_search $search_codes $windows]
    set table [read_table [file join $sim::dir ${band}_search.dat]]
    set times [dict get $table time]
    set stop 0
    set found {}
    foreach code $search_codes length $windows {
        set stop [expr {$stop + $length}]
        set f [frequency $times [dict get $table tank] [expr {$stop - 1.2e-9}] $stop]
        puts [format "%s band, code %2d at the preset: %.1f MHz" $band $code [expr {$f / 1e6}]]
        lappend found $code $f
    }
    set chosen ""
    set best 1e30
    foreach {code_a f_a} [lrange $found 0 end-2] {code_b f_b} [lrange $found 2 end] {
        if {$code_a eq "" || $code_b eq ""} {
            continue
        }
        for {set code $code_a} {$code <= $code_b} {incr code} {
            set inverse [expr {1 / ($f_a * $f_a) + ($code - $code_a) * (1 / ($f_b * $f_b) - 1 / ($f_a * $f_a)) / ($code_b - $code_a)}]
            set distance [expr {abs(1 / sqrt($inverse) - $target)}]
            if {$distance < $best} {
                set best $distance
                set chosen $code
            }
        }
    }

    # Run at the chosen code from a running oscillator
    set length [expr {$settle + ($cycles + 2.5) / $target}]
    set name ${band}_code$chosen
    sim::run $name [deck $band $name [list 0 $chosen] [list $start_window $length]]
    set table [read_table [file join $sim::dir $name.dat]]
    set times [dict get $table time]
    set stop [expr {$start_window + $length}]
    set from [expr {$start_window + $settle}]
    set f [frequency $times [dict get $table tank] $from $stop]
    if {abs($f / $target - 1) > 0.025} {
        sim::fail [format "code %d runs at %.1f MHz, outside the channel" $chosen [expr {$f / 1e6}]]
    }

    # Tank swing that drives the buffer, the active section's and the idle one's
    set tank [peak $times [dict get $table tank] $from $stop]
    set idle [peak $times [dict get $table idle] $from $stop]
    set earlier [peak $times [dict get $table tank] [expr {$from - 1e-9}] $from]

    # Levels and duty of both outputs over whole cycles
    set duties {}
    set highs {}
    set lows {}
    foreach output {out out_b} {
        set list [cycles_of $times [dict get $table $output] $from $stop]
        foreach cycle $list {
            lassign $cycle duty high low
            lappend duties $duty
            lappend highs $high
            lappend lows $low
        }
        set span_from [lindex $list 0 3]
        set span_to [lindex $list end 4]
        puts [format "%s band, %s: %d cycles, duty %.2f to %.2f %%" $band $output [llength $list] \
            [tcl::mathfunc::min {*}[lmap c $list {lindex $c 0}]] [tcl::mathfunc::max {*}[lmap c $list {lindex $c 0}]]]
    }
    set power [expr {[mean $times [dict get $table current] $span_from $span_to] * $vdd * 1e3}]

    sim::figure ${band}_code $chosen %d
    sim::figure ${band}_frequency_mhz [expr {$f / 1e6}] %.1f
    sim::figure ${band}_tank_diff_v $tank %.4f
    sim::figure ${band}_tank_diff_before_v $earlier %.4f
    sim::figure ${band}_idle_section_diff_v $idle %.4f
    sim::figure ${band}_top_pct [expr {100.0 * [tcl::mathfunc::min {*}$highs] / $vdd}] %.2f
    sim::figure ${band}_bottom_pct [expr {100.0 * [tcl::mathfunc::max {*}$lows] / $vdd}] %.2f
    sim::figure ${band}_duty_min_pct [tcl::mathfunc::min {*}$duties] %.2f
    sim::figure ${band}_duty_max_pct [tcl::mathfunc::max {*}$duties] %.2f
    sim::figure ${band}_power_mw $power %.3f
}

# Small-signal input capacitance of each tank node, selected and idle
foreach band {low high} {
    set text "* out_buffer input capacitance, $band band\n[sim::includes]\n"
    append text "vsupply vdd 0 {vdd}\n"
    append text "vband band 0 [expr {$band eq "high" ? "{vdd}" : 0}]\n"
    append text "xbias vdd ib_gm_low ib_gm_high ib_divbuf ib_outbuf iref_cp vdd 0 bias\n"
    foreach name {ib_gm_low ib_gm_high ib_divbuf} {
        append text "x$name $name $name 0 0 sg13_lv_nmos w=10u l=0.5u ng=2\n"
    }
    append text "xiref iref_cp iref_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1\n"
    append text "xbuffer low_p low_n high_p high_n band ib_outbuf clk_out clk_out_b vdd 0 out_buffer\n"
    append text "cload_p clk_out 0 $load\ncload_n clk_out_b 0 $load\n"
    foreach node {low_p low_n high_p high_n} {
        append text "vtank_$node $node 0 dc {vdd} ac [expr {[string match *_p $node] ? 1 : 0}]\n"
    }

    # Solve the bias point with gmin stepping first, as the plain solve does not converge here
    append text ".option noopiter\n"
    append text ".control\n"
    append text "ac lin 8 4e9 7.5e9\n"
    append text "let current_low = i(vtank_low_p)\n"
    append text "let current_high = i(vtank_high_p)\n"
    append text "let cin_low_4g = -imag(current_low\[0\]) / (2 * pi * 4e9)\n"
    append text "let cin_high_7g5 = -imag(current_high\[7\]) / (2 * pi * 7.5e9)\n"
    append text "print cin_low_4g cin_high_7g5\n"
    append text ".endc\n"
    append text ".end\n"
    set values [sim::values [sim::run cin_$band $text]]
    set state [dict create low [expr {$band eq "low" ? "selected" : "idle"}] high [expr {$band eq "high" ? "selected" : "idle"}]]
    sim::figure cin_low_[dict get $state low]_ff [expr {[sim::value $values cin_low_4g] * 1e15}] %.2f
    sim::figure cin_high_[dict get $state high]_ff [expr {[sim::value $values cin_high_7g5] * 1e15}] %.2f
}
