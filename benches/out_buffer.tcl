# Output buffer testbench

source [file join [file dirname [info script]] lib sim.tcl]
sim::setup $argv

set tank_ohm 150
set swings {0.8 1.2}
set load 100f
set cycles 8

# Build the common part: supplies, bias cell, buffer and loads
proc fixture {band} {
    global load
    set text "[sim::includes]\n"
    append text "vsupply vdd 0 {vdd}\n"
    append text "vbias_supply vdd_bias 0 {vdd}\n"
    append text "vband band 0 [expr {$band eq "high" ? "{vdd}" : 0}]\n"
    append text "xbias vdd_bias bias_gm_low bias_gm_high bias_divbuf ibias bias_iref vdd_bias 0 bias\n"
    foreach name {bias_gm_low bias_gm_high bias_divbuf} {
        append text "x$name $name $name 0 0 sg13_lv_nmos w=10u l=0.5u ng=2\n"
    }
    append text "xbias_iref bias_iref bias_iref 0 0 sg13_lv_nmos w=4u l=0.5u ng=1\n"
    append text "xbuffer low_p low_n high_p high_n band ibias clk_out clk_out_b vdd 0 out_buffer\n"
    append text "cload_p clk_out 0 $load\n"
    append text "cload_n clk_out_b 0 $load\n"
    return $text
}

# Drive the selected section with a differential sine around vdd behind the tank impedance
proc transient {band frequency swing_diff} {
    global cycles tank_ohm
    set period [expr {1.0 / $frequency}]
    set amplitude [expr {$swing_diff / 4.0}]
    set stop [expr {80 * $period}]
    set start [expr {$stop - ($cycles + 2) * $period}]
    set text "* out_buffer $band band at [expr {$frequency / 1e9}] GHz, $swing_diff Vpp\n[fixture $band]\n"
    foreach section {low high} {
        foreach side {p n} sign {{} -} {
            set node ${section}_$side
            append text "rtank_$node source_$node $node $tank_ohm\n"
            if {$section eq $band} {
                append text "vtank_$node source_$node 0 SIN({vdd} $sign$amplitude $frequency)\n"
            } else {
                append text "vtank_$node source_$node 0 {vdd}\n"
            }
        }
    }
    append text ".option method=gear reltol=1e-4\n"
    append text ".tran [expr {$period / 100}] $stop 0 [expr {$period / 50}]\n"
    append text ".meas tran supply_current avg i(vsupply) from=$start to=$stop\n"
    append text ".meas tran vdd_value avg v(vdd) from=$start to=$stop\n"
    foreach output {clk_out clk_out_b} {
        append text ".meas tran ${output}_max max v($output) from=$start to=$stop\n"
        append text ".meas tran ${output}_min min v($output) from=$start to=$stop\n"
        for {set k 1} {$k <= $cycles + 1} {incr k} {
            append text ".meas tran ${output}_rise$k when v($output)='vdd/2' rise=$k td=$start\n"
            append text ".meas tran ${output}_fall$k when v($output)='vdd/2' fall=$k td=$start\n"
        }
    }
    append text ".meas tran cml_swing pp v(xbuffer.cml_n) from=$start to=$stop\n"
    append text ".end\n"
    return $text
}

# Duty cycle of every whole cycle, from each rise to the next fall
proc duties {values output} {
    global cycles
    set rises {}
    set falls {}
    for {set k 1} {$k <= $cycles + 1} {incr k} {
        lappend rises [sim::value $values ${output}_rise$k]
        lappend falls [sim::value $values ${output}_fall$k]
    }
    set result {}
    for {set k 0} {$k < $cycles} {incr k} {
        set rise [lindex $rises $k]
        set period [expr {[lindex $rises $k+1] - $rise}]
        set fall ""
        foreach time $falls {
            if {$time > $rise} {
                set fall $time
                break
            }
        }
        if {$fall eq "" || $fall > [lindex $rises $k+1]} {
            sim::fail "$output has no fall inside cycle [expr {$k + 1}]"
        }
        lappend result [expr {100.0 * ($fall - $rise) / $period}]
    }
    return $result
}

# Run both bands at the smallest and largest tank swing
foreach {band frequency} {low 4.0e9 high 7.5e9} {
    set all {}
    set swing 1e9
    set cml 1e9
    set power 0
    foreach swing_diff $swings {
        set name ${band}_[string map {. p} $swing_diff]
        set values [sim::values [sim::run $name [transient $band $frequency $swing_diff]]]
        foreach output {clk_out clk_out_b} {
            set list [duties $values $output]
            set all [concat $all $list]
            puts "$band band, $swing_diff Vpp: $output duty [format %.2f [tcl::mathfunc::min {*}$list]] to [format %.2f [tcl::mathfunc::max {*}$list]] %"
            set swing [expr {min($swing, [sim::value $values ${output}_max] - [sim::value $values ${output}_min])}]
        }
        set cml [expr {min($cml, [sim::value $values cml_swing])}]
        set power [expr {max($power, -[sim::value $values supply_current] * [sim::value $values vdd_value] * 1e3)}]
    }
    sim::figure duty_${band}_min_pct [tcl::mathfunc::min {*}$all] %.2f
    sim::figure duty_${band}_max_pct [tcl::mathfunc::max {*}$all] %.2f
    sim::figure swing_${band}_v $swing %.3f
    sim::figure cml_swing_${band}_v $cml %.3f
    sim::figure out_buffer_power_${band}_mw $power %.3f
    if {$band eq "high"} {
        sim::figure out_buffer_power_mw $power %.3f
    }
}

# Small-signal input capacitance of each tank node, selected and idle
foreach band {low high} {
    set text "* out_buffer input capacitance, $band band\n[fixture $band]\n"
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
