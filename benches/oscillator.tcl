# Oscillator tuning bench

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] oscillator_measure.tcl]

sim::setup $argv
osc::self_test

# Band settings: the section that oscillates, channel, time step
set bands {
    low  {section a other b enable en_low centre 4000e6 bottom 3900e6 top 4100e6 step 5e-12}
    high {section b other a enable en_high centre 7500e6 bottom 7312.5e6 top 7687.5e6 step 2.5e-12}
}
set codes 32
set first_window 4e-9
set window 2e-9
set measure_span 1.2e-9
set edge 40e-12
set vctrl_points {0.3 0.6 0.9}
set kvco_points {0.55 0.6 0.65}

# Visit the codes in chains that only ever turn bits on. A bit that turns
# off leaves its switch nodes to recharge through the weak pull-up for tens
# of ns, far longer than a window.
set chains {
    {0 1 3 7 15 31} {16 17 19 23} {8 9 11 27} {24 25} {4 5 13 29}
    {20 21} {12 28} {2 6 14 30} {18 22} {10 26}
}

# Stand-in for the div_buffer and out_buffer inputs, 15 fF each on every tank node
set buffer_load 30f

# Window k runs from start to end
proc window_bounds {k} {
    global first_window window
    if {$k == 0} {
        return [list 0 $first_window]
    }
    set start [expr {$first_window + ($k - 1) * $window}]
    return [list $start [expr {$start + $window}]]
}

# PWL points for a list of per-window levels
proc pwl_points {levels} {
    global edge
    set points [list 0 [lindex $levels 0]]
    set previous [lindex $levels 0]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set level [lindex $levels $k]
        if {$level != $previous} {
            set time [lindex [window_bounds $k] 0]
            lappend points [sim::time $time] $previous [sim::time [expr {$time + $edge}]] $level
            set previous $level
        }
    }
    lappend points 1 $previous
    return $points
}

# Device terminal pairs whose voltage is checked for the LV limit
proc lv_pairs {} {
    set pairs {}
    foreach {section tank} {a low b high} {
        set p ${section}_p
        set n ${section}_n
        set tail xosc.xgm_$tank.tail
        set gate xosc.xgm_$tank.gate
        lappend pairs [list $p $n] [list $p $tail] [list $n $tail] [list $p 0] [list $n 0] [list $tail 0]
        lappend pairs [list $gate $tail] [list $p vctrl] [list $n vctrl] [list vctrl 0]
        lappend pairs [list xosc.xtank_$tank.gate_p vctrl] [list xosc.xtank_$tank.gate_n vctrl]
        lappend pairs [list xosc.xtank_$tank.gate_p 0] [list xosc.xtank_$tank.gate_n 0]
        for {set bit 0} {$bit < 5} {incr bit} {
            set x xosc.xtank_$tank.x$bit
            set y xosc.xtank_$tank.y$bit
            lappend pairs [list $x $y] [list $x bank$bit] [list $y bank$bit] [list $x 0] [list $y 0] [list $x vdd] [list $y vdd]
        }
    }
    return $pairs
}

proc node {name} {
    if {$name eq "0"} {
        return 0
    }
    return "v($name)"
}

# Common part of every deck
proc circuit {band bank_lines vctrl_source} {
    global bands buffer_load
    set enable [dict get $bands $band enable]
    set lines [list "* oscillator, $band band" [sim::includes vco]]
    lappend lines "vdd vdd 0 {vdd}" "vvctrl vctrl 0 $vctrl_source"
    lappend lines {*}$bank_lines
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "rbank$bit bank${bit}_drive bank$bit 200"
    }
    foreach name {en_low en_high} {
        set level [expr {$name eq $enable ? 1 : 0}]
        lappend lines "v$name ${name}_drive 0 {$level*vdd}" "r$name ${name}_drive $name 200"
    }
    lappend lines "ven_bias en_bias_drive 0 {vdd}" "ren_bias en_bias_drive en_bias 200"
    lappend lines "xbias en_bias ib_low ib_high ib_divbuf ib_outbuf iref_cp vdd 0 bias"

    # Buffer tails and the pump reference, each into its consumer's diode
    foreach name {ib_divbuf ib_outbuf} {
        lappend lines "xload_$name $name $name 0 0 sg13_lv_nmos w=10u l=0.5u ng=2"
    }
    lappend lines "xload_iref_cp iref_cp iref_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1"
    lappend lines "xosc a_p a_n b_p b_n vctrl bank4 bank3 bank2 bank1 bank0 en_low en_high ib_low ib_high vdd 0 vco"
    foreach name {a_p a_n b_p b_n} {
        lappend lines "cload_$name $name 0 $buffer_load"
    }
    return $lines
}

# Transients through chains of (code, vctrl) windows, one ngspice run
proc transient {band name chains} {
    global bands first_window window measure_span
    set step [dict get $bands $band step]

    set bank_lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bank_lines "vbank${bit}_level bank${bit}_level 0 PWL(0 0 1 0)" "ebank$bit bank${bit}_drive 0 bank${bit}_level 0 {vdd}"
    }
    set lines [circuit $band $bank_lines "PWL(0 0.6 1 0.6)"]
    set saved {v(a_p) v(a_n) v(b_p) v(b_n) i(vdd)}
    foreach pair [lv_pairs] {
        foreach net $pair {
            if {$net ne "0" && [lsearch -exact $saved "v($net)"] < 0} {
                lappend saved "v($net)"
            }
        }
    }
    lappend lines ".save [join $saved { }]"
    lappend lines ".ic v(a_p)={vdd+0.002} v(a_n)={vdd-0.002} v(b_p)={vdd+0.002} v(b_n)={vdd-0.002}"
    lappend lines ".option method=gear klu"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"

    # Steady windows are the measured spans, so bank switching is left out
    set first_start [expr {$first_window - $measure_span}]
    set fraction [expr {1.0 - $measure_span / $window}]
    set pairs [lv_pairs]
    set index 0
    foreach chain $chains {
        for {set bit 0} {$bit < 5} {incr bit} {
            set levels {}
            foreach setting $chain {
                lappend levels [expr {([lindex $setting 0] >> $bit) & 1}]
            }
            lappend lines "alter @vbank${bit}_level\[pwl\] = \[ [pwl_points $levels] \]"
        }
        set levels {}
        foreach setting $chain {
            lappend levels [lindex $setting 1]
        }
        lappend lines "alter @vvctrl\[pwl\] = \[ [pwl_points $levels] \]"
        set stop [lindex [window_bounds [expr {[llength $chain] - 1}]] 1]
        lappend lines [format "tran %g %g 0 %g" $step $stop $step]
        lappend lines "let vda = v(a_p)-v(a_n)" "let vdb = v(b_p)-v(b_n)" "wrdata ${name}_$index.dat vda vdb"
        lappend lines "meas tran supply_$index avg i(vdd) from=2n to=[sim::time $stop]"
        lappend lines "let phase = (time - $first_window)/$window" "let fraction = phase - floor(phase)"
        lappend lines "let steady = (fraction gt $fraction) * (time gt $first_window) + (time gt $first_start) * (time lt $first_window)"
        lappend lines "let starting = (time gt 1e-9) * (time lt $first_start)"
        lappend lines "let running = time gt $first_start"
        set pair_index 0
        foreach pair $pairs {
            set difference "abs([node [lindex $pair 0]]-[node [lindex $pair 1]])"
            lappend lines "let lv_${index}_$pair_index = vecmax($difference * steady)" "print lv_${index}_$pair_index"
            lappend lines "let lvs_${index}_$pair_index = vecmax($difference * running)" "print lvs_${index}_$pair_index"
            lappend lines "let lvu_${index}_$pair_index = vecmax($difference * starting)" "print lvu_${index}_$pair_index"
            incr pair_index
        }
        lappend lines "destroy all"
        incr index
    }
    lappend lines ".endc" ".end"
    set log [sim::run $name [join $lines \n]\n]
    set values [sim::values $log]

    set section [dict get $bands $band section]
    set other [dict get $bands $band other]
    set results {}
    set lv_max 0
    set lv_switching 0
    set lv_startup 0
    set supplies {}
    for {set index 0} {$index < [llength $chains]} {incr index} {
        for {set k 0} {$k < [llength $pairs]} {incr k} {
            set lv_max [expr {max($lv_max, [sim::value $values lv_${index}_$k])}]
            set lv_switching [expr {max($lv_switching, [sim::value $values lvs_${index}_$k])}]
            set lv_startup [expr {max($lv_startup, [sim::value $values lvu_${index}_$k])}]
        }
        lappend supplies [expr {-[sim::value $values supply_$index]}]

        set table [osc::read_table [file join $sim::dir ${name}_$index.dat]]
        set times [dict get $table time]
        set crossings [osc::rising_crossings $times [dict get $table vd$section]]
        set chain [lindex $chains $index]
        for {set k 0} {$k < [llength $chain]} {incr k} {
            lassign [window_bounds $k] start stop
            set from [expr {$stop - $measure_span}]
            set frequency [osc::window_frequency $crossings $from $stop]
            if {$frequency eq ""} {
                sim::fail "$name: no oscillation in window $k of chain $index ([lindex $chain $k])"
            }
            set amplitude [osc::window_peak $times [dict get $table vd$section] $from $stop]
            set other_amplitude [osc::window_peak $times [dict get $table vd$other] $from $stop]
            lappend results [list {*}[lindex $chain $k] $frequency $amplitude $other_amplitude]
        }
    }
    set supply [expr {[tcl::mathop::+ {*}$supplies] / [llength $supplies]}]
    return [list results $results lv_max $lv_max lv_switching $lv_switching lv_startup $lv_startup supply $supply]
}

# Small-signal sweeps read only near the modes, on the points of one 5 MHz
# grid from 2.5 to 10 GHz
set grid_start 2.5e9
set grid_step 5e6
set grid_points 1501

# First and last grid index that cover start to stop, with one point beyond
# each end
proc grid_indices {start stop} {
    global grid_start grid_step grid_points
    set first [expr {max(0, int(floor(($start - $grid_start) / $grid_step)) - 1)}]
    set last [expr {min($grid_points - 1, int(ceil(($stop - $grid_start) / $grid_step)) + 1)}]
    return [list $first $last]
}

# Sweep over grid indices first to last, for ac or sp
proc grid_sweep {first last} {
    global grid_start grid_step
    return [format "lin %d %.10g %.10g" [expr {$last - $first + 1}] \
        [expr {$grid_start + $first * $grid_step}] [expr {$grid_start + $last * $grid_step}]]
}

# Rows of a table whose frequency lies on grid indices first to last
proc table_rows {table first last} {
    global grid_start grid_step
    set low [expr {$grid_start + ($first - 0.5) * $grid_step}]
    set high [expr {$grid_start + ($last + 0.5) * $grid_step}]
    set rows [dict create]
    foreach name [dict keys $table] {
        dict set rows $name {}
    }
    set index 0
    foreach frequency [dict get $table frequency] {
        if {$frequency > $low && $frequency < $high} {
            foreach name [dict keys $table] {
                dict lappend rows $name [lindex [dict get $table $name] $index]
            }
        }
        incr index
    }
    return $rows
}

# Circuit of the small-signal decks at one vctrl, with the code set by
# parameters. Port 1 is the enabled section and port 2 the other one; both
# are 0 V at DC and a tank node pair rests at the same DC level, so the
# ports leave the operating point as it was.
proc impedance_circuit {band vctrl} {
    global bands
    set section [dict get $bands $band section]
    set other [dict get $bands $band other]
    set bank_lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bank_lines "vbank$bit bank${bit}_drive 0 dc {bit$bit*vdd}"
    }
    set lines [circuit $band $bank_lines "dc $vctrl ac 0"]
    lappend lines ".param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0"
    lappend lines "vport_own ${section}_p ${section}_n dc 0 ac 0 portnum 1 z0 50"
    lappend lines "vport_other ${other}_p ${other}_n dc 0 ac 0 portnum 2 z0 50"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    return $lines
}

# Bank code by parameters; reset also clears every alter
proc set_code {code} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "alterparam bit$bit=[expr {($code >> $bit) & 1}]"
    }
    lappend lines "reset"
    return $lines
}

# One S-parameter sweep a code, from its own operating point, over the
# other mode's window and within 12% of the code's running frequency: the
# other port's impedance (half of Z22, as a 0.5 A drive gives it), the
# enabled port's admittance (twice 1/Z11) and the pair's gm. One sweep
# solves both ports on one operating point and one factorisation a point.
proc impedance {band vctrl window running} {
    global bands codes
    set tank $band
    set lines [impedance_circuit $band $vctrl]
    set sweeps [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        set tag [format %02d $code]
        set own [grid_indices [expr {0.88 * [dict get $running $code]}] [expr {1.12 * [dict get $running $code]}]]
        set span [grid_indices {*}$window]
        set first [expr {min([lindex $own 0], [lindex $span 0])}]
        set last [expr {max([lindex $own 1], [lindex $span 1])}]
        dict set sweeps $code [list $first $last {*}$own]
        lappend lines {*}[set_code $code] "sp [grid_sweep $first $last]"
        lappend lines "let gm_$tag = @n.xosc.xgm_$tank.xm1.nsg13_lv_nmos\[gm\]" "print gm_$tag"
        lappend lines "let z = 0.5*mag(Z_2_2)" "let y = 2/Z_1_1" "let yr = real(y)" "let yi = imag(y)"
        lappend lines "wrdata ac_${band}_$tag.dat z yr yi"
    }

    # Small-signal load on vctrl and the tail at the middle code and the
    # preset, both from the operating point of one AC run
    lappend lines {*}[set_code 16]
    lappend lines "alter vvctrl ac = 1"
    lappend lines "ac lin 1 1e6 1e6" "let vctrl_cap = -imag(i(vvctrl))/(2*pi*1e6)" "print vctrl_cap"
    lappend lines "let tail = @n.xosc.xgm_$tank.xm3.nsg13_lv_nmos\[ids\] + @n.xosc.xgm_$tank.xm9.nsg13_lv_nmos\[ids\]" "print tail"
    lappend lines ".endc" ".end"
    set log [sim::run ac_$band [join $lines \n]\n]
    return [list [sim::values $log] $sweeps]
}

foreach band {low high} {
    set centre [dict get $bands $band centre]
    set bottom [dict get $bands $band bottom]
    set top [dict get $bands $band top]

    # Sweep every code at each vctrl
    set frequency [dict create]
    set amplitude [dict create]
    set other_amplitude [dict create]
    set lv_max 0
    set lv_switching 0
    set lv_startup 0
    set supply 0
    foreach vctrl $vctrl_points {
        set run_chains {}
        foreach chain $chains {
            set settings {}
            foreach code $chain {
                lappend settings [list $code $vctrl]
            }
            lappend run_chains $settings
        }
        set run [transient $band ${band}_vc[string map {. {}} $vctrl] $run_chains]
        set lv_max [expr {max($lv_max, [dict get $run lv_max])}]
        set lv_switching [expr {max($lv_switching, [dict get $run lv_switching])}]
        set lv_startup [expr {max($lv_startup, [dict get $run lv_startup])}]
        if {$vctrl == 0.6} {
            set supply [dict get $run supply]
        }
        foreach result [dict get $run results] {
            lassign $result code setting_vctrl f peak other_peak
            dict set frequency $code $vctrl $f
            dict set amplitude $code $vctrl $peak
            dict set other_amplitude $code $vctrl $other_peak
        }
    }

    # Band edges, steps and reach
    set fmin ""
    set fmax ""
    set step_max 0
    set reach_up ""
    set reach_down ""
    for {set code 0} {$code < $codes} {incr code} {
        foreach vctrl $vctrl_points {
            set f [dict get $frequency $code $vctrl]
            set fmin [expr {$fmin eq "" ? $f : min($fmin, $f)}]
            set fmax [expr {$fmax eq "" ? $f : max($fmax, $f)}]
        }
        set preset [dict get $frequency $code 0.6]
        set up [expr {100.0 * ([dict get $frequency $code 0.9] / $preset - 1)}]
        set down [expr {100.0 * (1 - [dict get $frequency $code 0.3] / $preset)}]
        set reach_up [expr {$reach_up eq "" ? $up : min($reach_up, $up)}]
        set reach_down [expr {$reach_down eq "" ? $down : min($reach_down, $down)}]
        if {$code > 0} {
            set before [dict get $frequency [expr {$code - 1}] 0.6]
            set step_max [expr {max($step_max, 100.0 * abs($preset - $before) / $before)}]
        }
    }

    # Least overlap of neighbouring codes that reach into the channel
    set overlap ""
    for {set code 1} {$code < $codes} {incr code} {
        set ranges {}
        foreach neighbour [list [expr {$code - 1}] $code] {
            set values {}
            foreach vctrl $vctrl_points {
                lappend values [dict get $frequency $neighbour $vctrl]
            }
            lappend ranges [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
        }
        lassign $ranges low_a high_a low_b high_b
        if {[osc::touches $low_a $high_a $bottom $top] || [osc::touches $low_b $high_b $bottom $top]} {
            set value [osc::overlap_pct $low_a $high_a $low_b $high_b $centre]
            set overlap [expr {$overlap eq "" ? $value : min($overlap, $value)}]
        }
    }
    if {$overlap eq ""} {
        set overlap -100
        puts "no code reaches the $band channel"
    }

    sim::figure ${band}_fmin_mhz [expr {$fmin / 1e6}] %.2f
    sim::figure ${band}_fmax_mhz [expr {$fmax / 1e6}] %.2f
    sim::figure ${band}_overlap_pct $overlap %.3f
    sim::figure ${band}_step_max_pct $step_max %.3f
    sim::figure ${band}_reach_up_min_pct $reach_up %.3f
    sim::figure ${band}_reach_down_min_pct $reach_down %.3f

    # Codes next to the channel centre at the preset
    set above ""
    set below ""
    for {set code 0} {$code < $codes} {incr code} {
        set f [dict get $frequency $code 0.6]
        if {$f >= $centre && ($above eq "" || $f < [dict get $frequency $above 0.6])} {
            set above $code
        }
        if {$f < $centre && ($below eq "" || $f > [dict get $frequency $below 0.6])} {
            set below $code
        }
    }
    set kvco_codes {}
    foreach code [list $above $below] {
        if {$code ne ""} {
            lappend kvco_codes $code
        }
    }
    if {$kvco_codes eq ""} {
        sim::fail "$band band: no code at the preset"
    }
    set nearest_code [lindex $kvco_codes 0]
    foreach code $kvco_codes {
        if {abs([dict get $frequency $code 0.6] - $centre) < abs([dict get $frequency $nearest_code 0.6] - $centre)} {
            set nearest_code $code
        }
    }
    set kvco_chains {}
    foreach code $kvco_codes {
        set settings {}
        foreach vctrl $kvco_points {
            lappend settings [list $code $vctrl]
        }
        lappend kvco_chains $settings
    }
    set run [transient $band ${band}_kvco $kvco_chains]
    set results [dict get $run results]
    set kvco_values {}
    set index 0
    foreach code $kvco_codes {
        set f_low [lindex $results $index 2]
        set f_high [lindex $results [expr {$index + 2}] 2]
        set kvco [expr {($f_high - $f_low) / ([lindex $kvco_points 2] - [lindex $kvco_points 0]) / 1e6}]
        sim::figure ${band}_kvco_code[format %02d $code]_mhz_per_v $kvco %.1f
        lappend kvco_values $kvco
        incr index 3
    }
    sim::figure ${band}_kvco_mhz_per_v [expr {[tcl::mathop::+ {*}$kvco_values] / [llength $kvco_values]}] %.1f
    sim::figure ${band}_code_nearest_centre $nearest_code %d

    # Start-up ratio: the pair's gm over the conductance it must cancel at a
    # parallel resonance of the port, which is the real part of the port
    # admittance there with that gm added back. The unwanted ratio is the gm
    # over the least magnitude of that admittance within 8% of the other
    # mode, which bounds it from above whether or not the port shows a
    # resonance there.
    set other_window [expr {$band eq "low" ? {5.5e9 9.5e9} : {3.0e9 5.5e9}}]
    set presets [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        dict set presets $code [dict get $frequency $code 0.6]
    }
    lassign [impedance $band 0.6 $other_window $presets] values sweeps
    set wanted_min ""
    set wanted_max ""
    set unwanted_max 0
    for {set code 0} {$code < $codes} {incr code} {
        set tag [format %02d $code]
        set gm [sim::value $values gm_$tag]
        set table [osc::read_table [file join $sim::dir ac_${band}_$tag.dat]]
        lassign [dict get $sweeps $code] first last own_first own_last
        set other_peak [osc::peak_frequency [dict get $table frequency] [dict get $table z] {*}$other_window]
        if {$other_peak eq ""} {
            sim::fail "$band code $code: no impedance peak of the other mode"
        }
        set own [table_rows $table $own_first $own_last]
        set resonances [osc::parallel_resonances [dict get $own frequency] [dict get $own yr] [dict get $own yi]]
        set running [dict get $frequency $code 0.6]
        set nearest ""
        foreach resonance $resonances {
            if {$nearest eq "" || abs([lindex $resonance 0] - $running) < abs([lindex $nearest 0] - $running)} {
                set nearest $resonance
            }
        }
        if {$nearest eq "" || abs([lindex $nearest 0] / $running - 1) > 0.1} {
            sim::fail "$band code $code: no parallel resonance near the running frequency"
        }
        set ratio [expr {$gm / ([lindex $nearest 1] + $gm)}]
        set wanted_min [expr {$wanted_min eq "" ? $ratio : min($wanted_min, $ratio)}]
        set wanted_max [expr {$wanted_max eq "" ? $ratio : max($wanted_max, $ratio)}]

        # Check that the sweep holds the whole span about the other mode
        lassign [grid_indices [expr {0.92 * $other_peak}] [expr {1.08 * $other_peak}]] cross_first cross_last
        if {$cross_first < $first || $cross_last > $last} {
            sim::fail "$band code $code: the sweep does not cover 8% about the other mode at [format %.1f [expr {$other_peak / 1e6}]] MHz"
        }
        set least [osc::least_admittance [dict get $table frequency] [dict get $table yr] [dict get $table yi] $gm \
            [expr {0.92 * $other_peak}] [expr {1.08 * $other_peak}]]
        if {$least eq ""} {
            sim::fail "$band code $code: no admittance near the other mode"
        }
        set unwanted_max [expr {max($unwanted_max, $least > 0 ? $gm / $least : 1e3)}]
        set wanted_name [expr {$band eq "low" ? "mode_low" : "mode_high"}]
        set other_name [expr {$band eq "low" ? "mode_high" : "mode_low"}]
        sim::figure ${band}_code${tag}_${wanted_name}_mhz [expr {$running / 1e6}] %.2f
        sim::figure ${band}_code${tag}_${other_name}_mhz [expr {$other_peak / 1e6}] %.2f
        sim::figure ${band}_code${tag}_vc03_mhz [expr {[dict get $frequency $code 0.3] / 1e6}] %.2f
        sim::figure ${band}_code${tag}_vc09_mhz [expr {[dict get $frequency $code 0.9] / 1e6}] %.2f
    }
    sim::figure ${band}_gm_wanted_ratio_min $wanted_min %.3f
    sim::figure ${band}_gm_wanted_ratio_max $wanted_max %.3f
    sim::figure ${band}_gm_unwanted_ratio_max $unwanted_max %.3f
    sim::figure ${band}_tail_ma [expr {[sim::value $values tail] * 1e3}] %.4f
    if {$band eq "high"} {
        sim::figure vctrl_cap_pf [expr {[sim::value $values vctrl_cap] * 1e12}] %.4f
    } else {
        sim::figure vctrl_cap_low_band_pf [expr {[sim::value $values vctrl_cap] * 1e12}] %.4f
    }

    # Amplitude over the codes at the preset, and device stress
    set amplitudes {}
    set others {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend amplitudes [dict get $amplitude $code 0.6]
        lappend others [dict get $other_amplitude $code 0.6]
    }
    sim::figure ${band}_amp_code00_v [dict get $amplitude 0 0.6] %.4f
    sim::figure ${band}_amp_code31_v [dict get $amplitude 31 0.6] %.4f
    sim::figure ${band}_amp_diff_min_v [tcl::mathfunc::min {*}$amplitudes] %.4f
    sim::figure ${band}_amp_diff_max_v [tcl::mathfunc::max {*}$amplitudes] %.4f
    sim::figure ${band}_amp_other_section_max_v [tcl::mathfunc::max {*}$others] %.4f
    sim::figure ${band}_lv_vmax_v $lv_max %.4f
    sim::figure ${band}_lv_vmax_switching_v $lv_switching %.4f
    sim::figure ${band}_lv_vmax_startup_v $lv_startup %.4f
    sim::figure ${band}_supply_ma [expr {$supply * 1e3}] %.4f
}
