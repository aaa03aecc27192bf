# Charge pump bench

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] pump_fixture.tcl]
sim::setup $argv {--cycles 24}

# The loop runs the low band at code 0 and the high band at code 1
set default_code 0
set high_code 1
set sweep_points 13

# Pump with bench sources on every input, vctrl held by a source
set pump_sources {
vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}
iref vddcp iref 20u
vup up 0 0
vupb up_b 0 {vdd}
vdn dn 0 0
vdnb dn_b 0 {vdd}
vlo loop_open 0 0
vc2 icp2 0 0
vc1 icp1 0 0
vc0 icp0 0 0
vctrl vctrl 0 dc 0.6 ac 1
xcp up up_b dn dn_b vctrl icp2 icp1 icp0 loop_open iref vddcp 0 charge_pump
}

# Build the control lines of the DC sweeps, two plots a code
proc sweep_control {} {
    set lines {}
    lappend lines "op" "let vsup = v(vdd)" "set supply = \$&vsup" \
        "let pump_power_uw = -1e6 * vddcp#branch * vsup" "set pump_power = \$&pump_power_uw"
    lappend lines "ac lin 1 1meg 1meg" \
        "let vctrl_cap_ff = abs(imag(vctrl#branch)) / (2 * pi * 1e6) * 1e15" "set vctrl_cap = \$&vctrl_cap_ff"
    set prints {}
    set plot 0
    for {set code 0} {$code < 8} {incr code} {
        foreach bit {0 1 2} {
            if {($code >> $bit) & 1} {
                lappend lines "alter vc$bit dc = \$supply"
            } else {
                lappend lines "alter vc$bit dc = 0"
            }
        }

        # Sweep with up on, then with dn on
        lappend lines "alter vup dc = \$supply" "alter vupb dc = 0" "alter vdn dc = 0" "alter vdnb dc = \$supply"
        lappend lines "dc vctrl 0.3 0.9 0.05"
        lappend lines "alter vup dc = 0" "alter vupb dc = \$supply" "alter vdn dc = \$supply" "alter vdnb dc = 0"
        lappend lines "dc vctrl 0.3 0.9 0.05"
        set up_plot dc[incr plot]
        set dn_plot dc[incr plot]
        lappend lines "let iup = 1e6 * $up_plot.vctrl#branch" "let idn = -1e6 * $dn_plot.vctrl#branch" \
            "let mismatch = 200 * (iup - idn) / (iup + idn)"
        lappend lines "let mismatch_c$code = vecmax(abs(mismatch))" \
            "let iup_mid_c$code = iup\[6\]" "let idn_mid_c$code = idn\[6\]" \
            "let iup_low_c$code = iup\[0\]" "let iup_high_c$code = iup\[12\]" \
            "let idn_low_c$code = idn\[0\]" "let idn_high_c$code = idn\[12\]"
        lappend prints "setplot $dn_plot" \
            "print mismatch_c$code iup_mid_c$code idn_mid_c$code iup_low_c$code iup_high_c$code idn_low_c$code idn_high_c$code"
    }

    # Loop filter values from one frequency
    lappend lines "ac lin 1 10meg 10meg" \
        "let z_current = vfilter#branch" \
        "let z_node = v(xlf.vzero)" \
        "let omega = 2 * pi * 10e6" \
        "let filter_r = real(1 - z_node) / real(-z_current)" \
        "let filter_c2 = (imag(-z_current) + imag(z_node) / filter_r) / omega" \
        "let filter_c1 = imag((1 - z_node) / z_node) / (filter_r * omega)" \
        "let filter_r_kohm = filter_r / 1e3" \
        "let filter_c1_pf = filter_c1 * 1e12" \
        "let filter_c2_pf = filter_c2 * 1e12"
    foreach name {filter_r_kohm filter_c1_pf filter_c2_pf} {
        lappend lines "set $name = \$&$name"
    }
    foreach name {pump_power vctrl_cap filter_r_kohm filter_c1_pf filter_c2_pf} {
        lappend prints "echo $name = \$$name"
    }

    # Print after the last analysis, so that no solver note splits a line
    return [join [concat $lines $prints] \n]
}

set deck "* charge pump sweeps
[sim::includes stdcells]
$pump_sources
* loop filter alone, for its values
vfilter filter 0 dc 0 ac 1
xlf filter 0 loop_filter

.control
[sweep_control]
.endc
.end
"
set sweep [sim::values [sim::run cp_sweeps $deck]]

# Code table at vctrl 0.6 V and the worst mismatch
set worst 0
for {set code 0} {$code < 8} {incr code} {
    set up [sim::value $sweep iup_mid_c$code]
    set dn [sim::value $sweep idn_mid_c$code]
    sim::figure icp_code${code}_ua [expr {0.5 * ($up + $dn)}] %.1f
    sim::figure match_code${code}_pct [sim::value $sweep mismatch_c$code] %.2f
    set worst [expr {max($worst, [sim::value $sweep mismatch_c$code])}]
}
sim::figure match_worst_pct $worst %.2f
sim::figure icp_up_ua [sim::value $sweep iup_mid_c$default_code] %.1f
sim::figure icp_dn_ua [sim::value $sweep idn_mid_c$default_code] %.1f
foreach key {iup_low iup_high idn_low idn_high} {
    sim::figure ${key}_ua [sim::value $sweep ${key}_c$default_code] %.1f
}
sim::figure vctrl_cap_ff [sim::value $sweep vctrl_cap] %.1f
sim::figure pump_power_uw [sim::value $sweep pump_power] %.1f
sim::figure filter_r_kohm [sim::value $sweep filter_r_kohm] %.3f
sim::figure filter_c1_pf [sim::value $sweep filter_c1_pf] %.2f
sim::figure filter_c2_pf [sim::value $sweep filter_c2_pf] %.3f

# Loop open: preset with the filter as its load, and the pump's leakage at the preset
set deck "* charge pump with the loop open
[sim::includes stdcells]
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
iref vddo iref 20u
irefu vdd irefu 20u
irefd vdd irefd 20u
von on 0 {vdd}
voff off 0 0
xopen off on off on free on on off on iref vddo 0 charge_pump
xlf free 0 loop_filter

* leakage with up or dn asserted, vctrl held at the preset
eup heldu 0 free 0 1
edn heldd 0 free 0 1
xup on off off on heldu off on on on irefu vdd 0 charge_pump
xdn off on on off heldd off on on on irefd vdd 0 charge_pump

.control
op
let preset_v = v(free)
let open_power_uw = -1e6 * vddo#branch * v(vdd)
let leak_up_na = 1e9 * eup#branch
let leak_dn_na = 1e9 * edn#branch
print preset_v open_power_uw leak_up_na leak_dn_na
.endc
.end
"
set open [sim::values [sim::run cp_open $deck]]
sim::figure preset_v [sim::value $open preset_v] %.4f
sim::figure open_power_uw [sim::value $open open_power_uw] %.1f
sim::figure leak_open_na [expr {max(abs([sim::value $open leak_up_na]), abs([sim::value $open leak_dn_na]))}] %.2f

# Build a transient deck of the phase detector, pump and filter
# Positive offsets delay the feedback. The table holds the PFD inputs, the
# output switch gates, the pump current into the filter and the dummy node.
proc charge_deck {name offset vctrl_start code cycles} {
    set offsets [lrepeat $cycles [expr {$offset * 1e-12}]]
    set table [file join $sim::dir $name.dat]
    set stop [expr {1 + 4 * $cycles}]
    set last [expr {$stop - 8.2}]
    return [string map [list @INCLUDES@ [sim::includes stdcells] @FIXTURE@ [pump_fixture $offsets $code $vctrl_start] \
        @TABLE@ $table @STOP@ ${stop}n @FROM@ ${last}n @TO@ [expr {$stop - 0.2}]n] {* pump charge per cycle
@INCLUDES@

@FIXTURE@

* Merge breakpoints closer than 0.1 ps; two such stopped a slow-corner run
.option method=gear minbreak=0.1p
.tran 1p @STOP@ 0 2p

.control
run
meas tran pump_supply avg i(vddcp) from=@FROM@ to=@TO@
meas tran supply_voltage avg v(vdd) from=@FROM@ to=@TO@
meas tran vdum_max max v(xcp.vdum) from=@FROM@ to=@TO@
meas tran vdum_min min v(xcp.vdum) from=@FROM@ to=@TO@
set wr_singlescale
set wr_vecnames
let iprobe = v(vctrl) - v(vfilter)
let vdum_error = v(xcp.vdum) - v(vctrl)
wrdata @TABLE@ ref fb up_b dn iprobe vdum_error
.endc
.end
}]
}

# Read a wrdata table into a dict of columns
proc read_table {path} {
    set handle [open $path r]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    while {[gets $handle line] >= 0} {
        foreach name $names value [regexp -all -inline {\S+} $line] {
            dict lappend columns $name $value
        }
    }
    close $handle
    return $columns
}

# Crossings of a column through a level, rising or falling, after a time
proc cross {columns name level direction start} {
    set found {}
    set last_time ""
    foreach time [dict get $columns time] value [dict get $columns $name] {
        if {$last_time ne "" && $time > $start} {
            if {($direction eq "rise" && $last_value < $level && $value >= $level)
                    || ($direction eq "fall" && $last_value > $level && $value <= $level)} {
                lappend found [expr {$last_time + ($time - $last_time) * ($level - $last_value) / ($value - $last_value)}]
            }
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# Charge into the filter over one window, and its largest excursion
proc window_charge {columns from to} {
    set charge 0
    set peak 0
    set last_time ""
    foreach time [dict get $columns time] current [dict get $columns iprobe] {
        if {$last_time ne "" && $time > $from && $last_time < $to} {
            set charge [expr {$charge + 0.5 * ($current + $last_current) * ($time - $last_time)}]
            set peak [expr {max($peak, abs($charge))}]
        }
        set last_time $time
        set last_current $current
    }
    return [list $charge $peak]
}

# Value of a column at a time
proc sample {columns name at} {
    set last_time ""
    foreach time [dict get $columns time] value [dict get $columns $name] {
        if {$time >= $at} {
            if {$last_time eq ""} {
                return $value
            }
            return [expr {$last_value + ($value - $last_value) * ($at - $last_time) / ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $last_value
}

# Run one offset at one vctrl for a number of cycles; returns the input error
# (fb minus ref) and the charge, in ps and fC. The halvers on ref and fb
# change the input edges on alternate cycles, so both are means over the last
# two cycles. The drift is the change of that mean from the two cycles
# before, per cycle, and the dummy node error is read just before the last
# reference edge.
proc charge_run {offset vctrl_start code cycles} {
    global vdd
    set name [string map {- m . p} "cp_charge_c${code}_${offset}_${vctrl_start}_$cycles"]
    set values [sim::values [sim::run $name [charge_deck $name $offset $vctrl_start $code $cycles]]]
    set columns [read_table [file join $sim::dir $name.dat]]
    set half [expr {$vdd / 2}]
    set first [expr {1e-9 + 4e-9 * ($cycles - 2) - 0.5e-9}]
    set ref_edges [lrange [cross $columns ref $half rise $first] 0 1]
    set fb_edges [lrange [cross $columns fb $half rise $first] 0 1]
    if {[llength $ref_edges] < 2 || [llength $fb_edges] < 2} {
        sim::fail "$name has too few reference or feedback edges in its last two cycles"
    }
    set result [dict create error 0 charge 0 peak 0 up_on 0 dn_on 0 skew 0]
    foreach ref_edge $ref_edges fb_edge $fb_edges {
        lassign [window_charge $columns [expr {$ref_edge - 1e-9}] [expr {$ref_edge + 3e-9}]] charge peak
        set start [expr {$ref_edge - 0.5e-9}]
        set upb_fall [lindex [cross $columns up_b $half fall $start] 0]
        set upb_rise [lindex [cross $columns up_b $half rise $start] 0]
        set dn_rise [lindex [cross $columns dn $half rise $start] 0]
        set dn_fall [lindex [cross $columns dn $half fall $start] 0]
        foreach {key value} [list error [expr {($fb_edge - $ref_edge) * 1e12}] charge [expr {$charge * 1e15}] \
                peak [expr {$peak * 1e15}] up_on [expr {($upb_rise - $upb_fall) * 1e12}] \
                dn_on [expr {($dn_fall - $dn_rise) * 1e12}] skew [expr {($upb_fall - $dn_rise) * 1e12}]] {
            dict set result $key [expr {[dict get $result $key] + 0.5 * $value}]
        }
        lappend charges [expr {$charge * 1e15}]
    }
    dict set result even_odd [expr {[lindex $charges 1] - [lindex $charges 0]}]
    set earlier 0
    foreach ref_edge $ref_edges {
        set earlier [expr {$earlier + 0.5e15 * [lindex [window_charge $columns [expr {$ref_edge - 9e-9}] [expr {$ref_edge - 5e-9}]] 0]}]
    }
    dict set result drift [expr {0.5 * ([dict get $result charge] - $earlier)}]
    dict set result vdum_error [expr {1e3 * [sample $columns vdum_error [expr {[lindex $ref_edges 1] - 0.2e-9}]]}]
    dict set result power [expr {-1e6 * [sim::value $values pump_supply] * [sim::value $values supply_voltage]}]
    dict set result vdum_ripple [expr {1e3 * ([sim::value $values vdum_max] - [sim::value $values vdum_min])}]
    return $result
}

set vdd [sim::vdd]

# Static offset: the input error at which the net charge is zero, with the
# charge read once the dummy node has settled. The dummy buffer and the
# replica settle over about 20 cycles, so a short run at zero input offset
# only finds the feedback path's delay and a first guess, and one long run
# near that guess gives the offset. Near its zero the charge changes by the
# pump current for each picosecond of error, so the offset is the run's
# error less its charge over the current from the sweep.
set short_cycles 3
set settle_cycles [sim::option --cycles]
proc pump_current {code point} {
    global sweep
    return [expr {0.5 * ([sim::value $sweep iup_${point}_c$code] + [sim::value $sweep idn_${point}_c$code])}]
}
proc settled_offset {run code point} {
    return [expr {[dict get $run error] - 1e3 * [dict get $run charge] / [pump_current $code $point]}]
}
set short [charge_run 0 0.6 $default_code $short_cycles]
set guess [format %.1f [expr {-[dict get $short error] - 1e3 * [dict get $short charge] / [pump_current $default_code mid]}]]
puts [format "short run: %.1f ps gives %.3f fC, first guess %.1f ps" [dict get $short error] [dict get $short charge] $guess]

set runs [dict create]
foreach {code vctrl_start point suffix} [list $default_code 0.6 mid "" $high_code 0.6 mid _code$high_code \
        $default_code 0.3 low _03 $default_code 0.9 high _09] {
    set run [charge_run $guess $vctrl_start $code $settle_cycles]
    set offset [settled_offset $run $code $point]
    puts [format "code %d at vctrl %.1f V: %.1f ps gives %.3f fC after %d cycles, drift %.3f fC a cycle, vdum %+.2f mV" \
        $code $vctrl_start [dict get $run error] [dict get $run charge] $settle_cycles [dict get $run drift] \
        [dict get $run vdum_error]]
    sim::figure static_offset${suffix}_ps $offset %.2f
    sim::figure charge_drift${suffix}_fc [dict get $run drift] %.3f
    sim::figure vdum_error${suffix}_mv [dict get $run vdum_error] %.2f
    dict set runs $suffix $run
    if {$suffix eq ""} {
        set guess [format %.1f [expr {$guess + $offset - [dict get $run error]}]]
    }
}
set locked [dict get $runs ""]
set high [dict get $runs _code$high_code]

# Switch timing and the charge doublet at the lock point
sim::figure charge_lock_fc [dict get $locked charge] %.3f
sim::figure charge_peak_fc [dict get $locked peak] %.2f
sim::figure up_on_ps [dict get $locked up_on] %.1f
sim::figure dn_on_ps [dict get $locked dn_on] %.1f
sim::figure switch_skew_ps [dict get $locked skew] %.1f
sim::figure switch_skew_code${high_code}_ps [dict get $high skew] %.1f
sim::figure vdum_ripple_mv [dict get $locked vdum_ripple] %.2f
sim::figure charge_even_odd_fc [dict get $locked even_odd] %.3f
sim::figure pump_power_switching_uw [dict get $locked power] %.1f

# Mismatch at 0.6 V times the reset pulse, at both loop codes
foreach code [list $default_code $high_code] run [list $locked $high] suffix [list "" _code$high_code] \
        match_name [list match_loop_code_pct match_loop_code${high_code}_pct] {
    set up [sim::value $sweep iup_mid_c$code]
    set dn [sim::value $sweep idn_mid_c$code]
    set mismatch [expr {abs($up - $dn) / (0.5 * ($up + $dn))}]
    set reset_pulse [expr {0.5 * ([dict get $run up_on] + [dict get $run dn_on])}]
    sim::figure $match_name [expr {100 * $mismatch}] %.2f
    sim::figure reset_pulse${suffix}_ps $reset_pulse %.1f
    sim::figure mismatch_reset${suffix}_ps [expr {$mismatch * $reset_pulse}] %.2f
}
