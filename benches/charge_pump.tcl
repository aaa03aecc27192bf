# Charge pump bench

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] pump_fixture.tcl]
sim::setup $argv {--settle 2}

# The loop runs the low band (4.0 GHz) at code 0 and the high band (7.5 GHz)
# at code 1. vctrl is read through a mean over half an oscillator period.
set codes {0 1}
set half_period {0 125 1 66.7}
set levels {0.3 0.6 0.9}
set period 4e-9
set first_edge 2e-9
set ramp 40e-12
set step 20e-12
set gain_step 10e-12
set held 3
set settle [sim::option --settle]
if {![string is integer -strict $settle] || $settle < 1} {
    sim::fail "--settle must be a whole number of cycles, at least 1"
}
set vdd [sim::vdd]
if {[info exists ::env(PYTHONPATH)] && $::env(PYTHONPATH) ne ""} {
    set ::env(PYTHONPATH) "$sim::root:$::env(PYTHONPATH)"
} else {
    set ::env(PYTHONPATH) $sim::root
}

set includes "[sim::includes stdcells]
[fixture_includes {loop_filter bias lock_window clock_halver}]
.include \"[file join $sim::root spice pump_fixture.spice]\""

# Find the pump's inner nets by the names both its schematic and its drawn
# netlist give them
set pump_body [subckt_text [sim::read $sim::netlist] charge_pump]
if {$pump_body eq ""} {
    sim::fail "the netlist has no charge_pump subcircuit"
}
foreach net {sp sn vdum vrep vbp} {
    if {![regexp -nocase "\[\\s\]$net\[\\s\]" $pump_body]} {
        sim::fail "the charge_pump netlist has no net $net"
    }
}

proc tag {code level} {
    return c${code}v[string map {. {}} [format %.1f $level]]
}

proc nano {seconds} {
    return [sim::time $seconds]
}

proc pico {seconds} {
    return [sim::time $seconds]
}

proc python {what args} {
    puts "running $what"
    flush stdout
    if {[catch {exec -ignorestderr python3 -m model.pump {*}$args 2>@1} output]} {
        sim::fail "$what failed: $output"
    }
    return [sim::values $output]
}

# Code bits as source lines, one node set for each code
proc code_sources {} {
    global codes
    set lines {}
    foreach code $codes {
        foreach bit {2 1 0} {
            lappend lines "vicp${bit}_c$code icp${bit}_c$code 0 [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]"
        }
    }
    return [join $lines \n]
}

# A clock edge source: a rising edge at each parameter expression, held for
# half the period, with the fixture's ramps
proc edge_source {name node edges high low} {
    set points [list "0 $low"]
    foreach edge $edges {
        lappend points "{$edge} $low" "{$edge+ramp} $high" "{$edge+period/2} $high" "{$edge+period/2+ramp} $low"
    }
    return "$name $node 0 pwl([join $points " "])"
}

# Reference edges, and the feedback edges of one copy, whose offset is the
# parameter offset_TAG and, from cycle FROM on, also step_TAG
proc reference_edges {cycles} {
    set edges {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend edges "first_edge+$k*period"
    }
    return $edges
}

proc feedback_edges {tag cycles from} {
    set edges {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend edges "first_edge+$k*period+offset_$tag[expr {$k >= $from ? "+step_$tag" : ""}]"
    }
    return $edges
}

# Sources of every transient deck
proc shared_sources {cycles} {
    return "vdd vdd 0 {vdd}
ven en_bias 0 {vdd}
vlo loop_open 0 0
vclear lock_clear 0 pwl(0 {vdd} 0.5n {vdd} 0.54n 0)
[code_sources]
[edge_source vref ref_source [reference_edges $cycles] {{vdd}} 0]"
}

# One fixture copy with its feedback source; the feedback source is inverted,
# as the kit inverter in the fixture turns it round
proc fixture_copy {tag code cycles from} {
    return "[edge_source vfb_$tag fb_source_$tag [feedback_edges $tag $cycles $from] 0 {{vdd}}]
xfix_$tag ref_source fb_source_$tag lock_clear icp2_c$code icp1_c$code icp0_c$code loop_open en_bias
+ ref_pfd_$tag fb_pfd_$tag up_$tag up_b_$tag dn_$tag dn_b_$tag vctrl_$tag flag_$tag vdd vdd vdd vdd 0 pump_fixture"
}

# Start a copy with the filter at LEVEL and the detector as the lead run
# left it, both flip-flops cleared
proc copy_start {tag level} {
    global detector_state
    set lines [list ".ic v(vctrl_$tag)=$level v(xfix_$tag.xlf.vzero)=$level"]
    dict for {node value} $detector_state {
        lappend lines ".ic v(xfix_$tag.xpfd.$node)=[format %.6g $value]"
    }
    return [join $lines \n]
}

proc transient {stop} {
    return "* Merge breakpoints closer than 0.1 ps; two such stopped a slow-corner run
.option method=trap klu minbreak=0.1p
.control
tran 1p [nano $stop] 0 20p"
}

# DC currents, static errors and the filter
set dc_lines {}
set dc_prints {}
lappend dc_lines "op" "let vsupply = v(vdd)" "set supply = \$&vsupply"
foreach code $codes {
    foreach bit {2 1 0} {
        lappend dc_lines "alter vicp$bit dc = [expr {($code >> $bit) & 1 ? "\$supply" : 0}]"
    }

    # Sweep with up on, then with dn on, then idle
    lappend dc_lines "alter vup dc = \$supply" "alter vup_b dc = 0" "dc vhold 0.3 0.9 0.05" \
        "let iup = vhold#branch" "set iup_c$code = ( \$&iup )"
    lappend dc_lines "alter vup dc = 0" "alter vup_b dc = \$supply" "alter vdn dc = \$supply" "alter vdn_b dc = 0" \
        "dc vhold 0.3 0.9 0.05" "let idn = -vhold#branch" "set idn_c$code = ( \$&idn )"
    lappend dc_lines "alter vdn dc = 0" "alter vdn_b dc = \$supply" "dc vhold 0.3 0.9 0.3" \
        "let vdum_error = v(xcp.vdum) - v(vctrl)" "let vrep_error = v(xcp.vrep) - v(vctrl)" \
        "set vdum_c$code = ( \$&vdum_error )" "set vrep_c$code = ( \$&vrep_error )"
    foreach name {iup idn vdum vrep} {
        lappend dc_prints "echo ${name}_c${code}_list = \$${name}_c$code"
    }
}
lappend dc_lines "ac lin 1 10meg 10meg" \
    "let z_current = vfilter#branch" \
    "let z_node = v(xlf.vzero)" \
    "let omega = 2 * pi * 10e6" \
    "let filter_r = real(1 - z_node) / real(-z_current)" \
    "let filter_c2 = (imag(-z_current) + imag(z_node) / filter_r) / omega" \
    "let filter_c1 = imag((1 - z_node) / z_node) / (filter_r * omega)"
foreach name {filter_r filter_c1 filter_c2} {
    lappend dc_lines "set $name = \$&$name"
    lappend dc_prints "echo $name = \$$name"
}

# The loads on vctrl, as the fixture has them
set loads {}
foreach line [split [sim::read [file join $sim::root spice pump_fixture.spice]] \n] {
    if {[regexp {^(cwire_vctrl|xvco_load)\s} $line]} {
        lappend loads [regsub -all {\mvss\M} [regsub -all {\mvctrl\M} $line filter] 0]
    }
}
if {[llength $loads] != 2} {
    sim::fail "the fixture's vctrl wire and oscillator load were not found"
}

set deck "* pump DC currents, static errors and the filter
$includes

vdd vdd 0 {vdd}
ven en_bias 0 {vdd}
vlo loop_open 0 0
vup up 0 0
vup_b up_b 0 {vdd}
vdn dn 0 0
vdn_b dn_b 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0
vhold vctrl 0 0.6
xbias en_bias 0 0 0 0 iref vdd 0 bias
xcp up up_b dn dn_b vctrl icp2 icp1 icp0 loop_open iref vdd 0 charge_pump

* filter with the fixture's loads
vfilter filter 0 dc 0 ac 1
xlf filter 0 loop_filter
[join $loads \n]

.control
[join $dc_lines \n]
[join $dc_prints \n]
.endc
.end
"
set dc_log [sim::run pump_dc $deck]
set dc [sim::values $dc_log]

# Lists of the sweep points, 0.3 to 0.9 V in 50 mV steps
proc dc_list {log name count} {
    if {![regexp -line "^\\s*${name}_list\\s*=\\s*\\(?(\[^)\]*)\\)?\\s*$" $log -> text]} {
        sim::fail "no $name in the DC run"
    }
    set values [regexp -all -inline {\S+} $text]
    if {[llength $values] != $count} {
        sim::fail "$name has [llength $values] points, $count expected"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            sim::fail "$name holds '$value'"
        }
    }
    return $values
}

set c1 [sim::value $dc filter_c1]
set c2 [expr {[sim::value $dc filter_c2]}]
foreach code $codes {
    set iup [dc_list $dc_log iup_c$code 13]
    set idn [dc_list $dc_log idn_c$code 13]
    set vdum_static [dc_list $dc_log vdum_c$code 3]
    set vrep_static [dc_list $dc_log vrep_c$code 3]
    set worst 0
    foreach up $iup dn $idn {
        if {$up <= 0 || $dn <= 0} {
            sim::fail "the pump's up or dn current at code $code is not positive"
        }
        set worst [expr {max($worst, abs($up - $dn) / (0.5 * ($up + $dn)))}]
    }
    foreach level $levels index {0 6 12} static {0 1 2} {
        set up [lindex $iup $index]
        set dn [lindex $idn $index]
        set name [tag $code $level]
        dict set icp $name [expr {0.5 * ($up + $dn)}]
        sim::figure icp_up_${name}_ua [expr {$up * 1e6}] %.2f
        sim::figure icp_dn_${name}_ua [expr {$dn * 1e6}] %.2f
        sim::figure vdum_static_${name}_mv [expr {[lindex $vdum_static $static] * 1e3}] %.3f
        sim::figure vrep_static_${name}_mv [expr {[lindex $vrep_static $static] * 1e3}] %.3f
    }
    set up [lindex $iup 6]
    set dn [lindex $idn 6]
    dict set mismatch $code [expr {($up - $dn) / (0.5 * ($up + $dn))}]
    sim::figure mismatch_c${code}_pct [expr {100 * [dict get $mismatch $code]}] %.3f
    sim::figure mismatch_range_c${code}_pct [expr {100 * $worst}] %.3f
}
sim::figure filter_c1_pf [expr {$c1 * 1e12}] %.3f
sim::figure vctrl_load_pf [expr {$c2 * 1e12}] %.4f

# Dummy node and replica after vctrl steps of 5 mV, with the pump idle
set step_lines {}
set pairs {}
set columns {}
foreach code $codes {
    foreach level $levels {
        set name [tag $code $level]
        set high [expr {$level + 0.005}]
        lappend step_lines "vhold_$name vctrl_$name 0 pwl(0 $level 10n $level 10.1n $high 210n $high 210.1n $level)" \
            "xbias_$name en_bias 0 0 0 0 iref_$name vdd 0 bias" \
            "xcp_$name 0 vdd 0 vdd vctrl_$name icp2_c$code icp1_c$code icp0_c$code loop_open iref_$name vdd 0 charge_pump"
        lappend columns "let ${name}_vctrl = v(vctrl_$name)" "let ${name}_vdum = v(xcp_$name.vdum)" \
            "let ${name}_vrep = v(xcp_$name.vrep)"
        lappend pairs ${name}_vdum:${name}_vctrl ${name}_vrep:${name}_vctrl
    }
}
set table [file join $sim::dir pump_step.dat]
set names {}
foreach line $columns {
    lappend names [lindex $line 1]
}
set deck "* dummy node and replica after vctrl steps
$includes

vdd vdd 0 {vdd}
ven en_bias 0 {vdd}
vlo loop_open 0 0
[code_sources]
[join $step_lines \n]

.option method=trap klu
.control
tran 10p 410n 0 500p
[join $columns \n]
set wr_singlescale
set wr_vecnames
wrdata $table [join $names " "]
.endc
.end
"
sim::run pump_step $deck
set settling [python "the step measurement" settle --table $table --pairs [join $pairs ,] --steps 10,210]
foreach code $codes {
    foreach level $levels {
        set name [tag $code $level]
        foreach node {vdum vrep} {
            set time [sim::value $settling ${name}_${node}_settle_ns]
            sim::figure ${node}_settle_${name}_ns $time %.2f
            if {![sim::value $settling ${name}_${node}_settled]} {
                puts "$node at code $code and vctrl $level V is not within 0.1 mV 200 ns after the step, so its figure is the run's bound"
            }
        }
    }
}

# Feedback path's lead, and the detector's state with both flip-flops
# cleared and both inputs low, from a short run of one copy. The fixture's
# flip-flops are bistable, so the copies of the later runs start from this
# state rather than from an operating point of their own.
set cycles 3
set stop [expr {$first_edge + ($cycles - 1) * $period + 0.85 * $period}]
set measures {}
foreach node {ref fb} {
    foreach count {1 2} {
        lappend measures "meas tran ${node}$count when v(${node}_pfd_lead)=[expr {$vdd / 2}] rise=$count from=[nano [expr {$first_edge + $period - $period / 4}]]"
    }
}
set raw [file join $sim::dir pump_lead.raw]
set deck "* feedback lead and the detector's cleared state
$includes

.param period=[nano $period] first_edge=[nano $first_edge] ramp=[pico $ramp]
.param offset_lead=0 step_lead=0
[shared_sources $cycles]
[fixture_copy lead 1 $cycles $cycles]
.ic v(vctrl_lead)=0.6 v(xfix_lead.xlf.vzero)=0.6

[transient $stop]
[join $measures \n]

* Run again, keeping only the last 0.1 ns, for a small state file
tran 1p [nano $stop] [nano [expr {$stop - 0.1e-9}]] 20p
set filetype=ascii
write $raw
.endc
.end
"
set lead [sim::feedback_lead [sim::values [sim::run pump_lead $deck]] $period]
set detector_state [python "the detector state" state --raw $raw --prefix xfix_lead.xpfd.]

# Run one fixture copy in a deck of its own and measure its cycles
# Copies share no deck, because every copy's edges would cut the time
# steps of every other copy.
proc run_copy {name code level offset size cycles from first detail {against ""}} {
    global includes period first_edge ramp vdd c1 c2 half_period
    set vectors [list ref v(ref_pfd_$name) fb v(fb_pfd_$name) vctrl v(vctrl_$name) vzero v(xfix_$name.xlf.vzero)]
    if {$detail} {
        lappend vectors upb v(up_b_$name) dn v(dn_$name) sp v(xfix_$name.xcp.sp) sn v(xfix_$name.xcp.sn) \
            vdum v(xfix_$name.xcp.vdum)
    }
    set columns {}
    set names {}
    foreach {column vector} $vectors {
        lappend columns "let ${name}_$column = $vector"
        lappend names ${name}_$column
    }
    set table [file join $sim::dir pump_$name.dat]
    set deck "* pump copy $name
$includes

.param period=[nano $period] first_edge=[nano $first_edge] ramp=[pico $ramp]
.param offset_$name=[pico $offset] step_$name=[pico $size]
[shared_sources $cycles]
[fixture_copy $name $code $cycles $from]
[copy_start $name $level]

[transient [expr {$first_edge + ($cycles - 0.5) * $period + 0.1e-9}]]
[join $columns \n]
set wr_singlescale
set wr_vecnames
wrdata $table [join $names " "]
.endc
.end
"
    sim::run pump_$name $deck
    set options [list cycles --table $table --tags $name --vdd $vdd --c1 $c1 --c2 $c2 \
        --period [expr {$period * 1e9}] --half [dict get $half_period $code] --cycles $cycles --first $first]
    if {$detail} {
        lappend options --detail $name
    }
    if {$against ne ""} {
        lappend options --step-cycle $from --against [file join $sim::dir pump_$against.dat] --against-tag $against
    }
    return [python "the cycle measurement of $name" {*}$options]
}

# Mean error and charge of cycles 2 and 3 of a four-cycle copy
proc estimate_point {figures name} {
    set error 0.0
    set charge 0.0
    foreach k {2 3} {
        set error [expr {$error + 0.5e-12 * [sim::value $figures ${name}_error_ps_$k]}]
        set charge [expr {$charge + 0.5e-15 * [sim::value $figures ${name}_charge_fc_$k]}]
    }
    return [list $error $charge]
}

# Static offset at each code and vctrl, estimated
# Four cycles at the lead's zero error give each copy's charge, and the DC
# current gives a first zero. The detector's gain is below one, so when
# that zero lies more than 3 ps away, four cycles there give a second point
# and the zero is read on the line through both. A gain of 0.75 leaves at
# most 1 ps from one point.
set cycles 4
foreach code $codes {
    foreach level $levels {
        set name [tag $code $level]
        set current [dict get $icp $name]
        set offset [expr {-$lead}]
        lassign [estimate_point [run_copy ${name}lead $code $level $offset 0 $cycles $cycles 2 0] ${name}lead] error charge
        set path_lead [expr {$error - $offset}]
        set zero [expr {$error - $charge / $current}]
        if {abs($zero - $error) > 3e-12} {
            set offset [expr {$zero - $path_lead}]
            lassign [estimate_point [run_copy ${name}next $code $level $offset 0 $cycles $cycles 2 0] ${name}next] \
                next_error next_charge
            set slope [expr {abs($next_error - $error) > 1e-12 ? ($next_charge - $charge) / ($next_error - $error) : 0}]
            if {$slope <= 0} {
                set slope $current
            }
            set zero [expr {$next_error - $next_charge / $slope}]
            set path_lead [expr {$next_error - $offset}]
        }
        dict set guess $name $zero
        dict set source_lead $name $path_lead
    }
}

# Cycles from the estimated offset
# Every copy settles for the same cycles at the estimated offset. The step
# copies then move their feedback edge and hold it for three cycles, and the
# gain copies for the two cycles that the gain reads; the equilibrium copy
# stays.
set cycles [expr {$settle + $held}]
set copies {}
foreach code $codes {
    foreach level $levels {
        set steps [list eq 0 $cycles]
        if {$code == 1 || $level == 0.6} {
            lappend steps p20 $step $cycles m20 [expr {-$step}] $cycles
        }
        if {$level == 0.6} {
            lappend steps p10 $gain_step [expr {$settle + 2}] m10 [expr {-$gain_step}] [expr {$settle + 2}]
        }
        foreach {kind size length} $steps {
            lappend copies [list [tag $code $level]$kind $code $level $kind $size $length]
        }
    }
}
set figures [dict create]
foreach copy $copies {
    lassign $copy name code level kind size length
    set base [tag $code $level]
    set offset [expr {[dict get $guess $base] - [dict get $source_lead $base]}]
    set figures [dict merge $figures [run_copy $name $code $level $offset $size $length $settle $settle \
        [expr {$kind eq "eq"}] [expr {$kind eq "eq" ? "" : "${base}eq"}]]]
}

# Mean error and charge of a copy over the first two step cycles, which
# cancels the halvers' even-odd pattern
proc pair_point {name} {
    global figures settle
    set error 0.0
    set charge 0.0
    foreach k [list $settle [expr {$settle + 1}]] {
        set error [expr {$error + 0.5e-12 * [sim::value $figures ${name}_error_ps_$k]}]
        set charge [expr {$charge + 0.5e-15 * [sim::value $figures ${name}_charge_fc_$k]}]
    }
    return [list $error $charge]
}

proc slope_fit {names} {
    set points {}
    foreach name $names {
        lappend points {*}[pair_point $name]
    }
    lassign [sim::line_fit $points] mean_error mean_charge slope
    if {$slope eq ""} {
        sim::fail "the errors of [join $names ", "] do not differ"
    }
    if {$slope <= 0} {
        puts "the net charge of [join $names ", "] does not rise with a late feedback edge, so it has no static offset"
        return [list $slope ""]
    }
    return [list $slope [expr {$mean_error - $mean_charge / $slope}]]
}

# Detector gain at vctrl 0.6 V: charge per second of error over the DC current
set gains {}
foreach code $codes {
    set base [tag $code 0.6]
    lassign [slope_fit [list ${base}eq ${base}p10 ${base}m10 ${base}p20 ${base}m20]] slope offset
    dict set slopes $code $slope
    set gain [expr {$slope / [dict get $icp $base]}]
    lappend gains $gain
    sim::figure detector_gain_c$code $gain %.4f
}
sim::figure detector_gain [tcl::mathfunc::min {*}$gains] %.4f

# Static offset at each code and vctrl, from the line through the copies
# there, or from the equilibrium copy and the gain at 0.6 V
foreach code $codes {
    foreach level $levels {
        set base [tag $code $level]
        set names {}
        foreach copy $copies {
            lassign $copy name copy_code copy_level
            if {$copy_code == $code && $copy_level == $level} {
                lappend names $name
            }
        }
        lassign [pair_point ${base}eq] error charge
        if {[llength $names] > 1} {
            lassign [slope_fit $names] - offset
        } elseif {[dict get $slopes $code] > 0} {
            set offset [expr {$error - $charge / [dict get $slopes $code]}]
        } else {
            set offset ""
        }

        # Fall back on the first estimate, and say so
        if {$offset eq ""} {
            puts "static offset at code $code and vctrl $level V: the first estimate"
            set offset [dict get $guess $base]
        }
        sim::figure static_offset_${base}_ps [expr {$offset * 1e12}] %.2f
        sim::figure offset_residual_${base}_ps [expr {($error - $offset) * 1e12}] %.2f
        dict set static_offset $base $offset
    }
}

# Feedthrough, switch node and dummy node excursions, reset pulse, each the
# worst of the equilibrium copy's cycles after settling
proc worst {name quantity} {
    global figures settle cycles
    set values {}
    for {set k $settle} {$k < $cycles} {incr k} {
        lappend values [sim::value $figures ${name}_${quantity}_$k]
    }
    return [tcl::mathfunc::max {*}$values]
}

proc average {name quantity} {
    global figures settle cycles
    set total 0.0
    for {set k $settle} {$k < $cycles} {incr k} {
        set total [expr {$total + [sim::value $figures ${name}_${quantity}_$k]}]
    }
    return [expr {$total / ($cycles - $settle)}]
}

set feedthrough_row {}
foreach code $codes {
    foreach level $levels {
        set base [tag $code $level]
        set value [worst ${base}eq feedthrough_mv]
        sim::figure pump_feedthrough_${base}_mv $value %.4f
        if {$level == 0.6} {
            lappend feedthrough_row $value
        }
        foreach quantity {sp sn vdum} {
            sim::figure ${quantity}_excursion_${base}_mv [worst ${base}eq ${quantity}_mv] %.3f
        }
        set pulse [average ${base}eq reset_ps]
        sim::figure reset_pulse_${base}_ps $pulse %.1f
        if {$level == 0.6} {
            sim::figure mismatch_reset_c${code}_ps [expr {abs([dict get $mismatch $code]) * $pulse}] %.3f
        }
        set drift [expr {([sim::value $figures ${base}eq_charge_fc_[expr {$cycles - 1}]] \
            - [sim::value $figures ${base}eq_charge_fc_$settle]) / ($cycles - 1 - $settle)}]
        sim::figure charge_drift_${base}_fc $drift %.4f
    }
}
sim::figure pump_feedthrough_mv [tcl::mathfunc::max {*}$feedthrough_row] %.4f

# Step sign: the first move of vctrl and the net charge of the three held
# cycles both take the sign of the step about the static offset. The first
# move is read against the unstepped copy at the same code and level, so the
# pump's dip at every pulse's start cancels; the raw move, read against the
# step cycle's own start, is printed beside it.
set right 1
foreach copy $copies {
    lassign $copy name code level kind size
    if {$kind ni {p20 m20}} {
        continue
    }
    set base [tag $code $level]
    set charge 0.0
    for {set k $settle} {$k < $cycles} {incr k} {
        set charge [expr {$charge + [sim::value $figures ${name}_charge_fc_$k]}]
    }
    set error [expr {[lindex [pair_point $name] 0] - [dict get $static_offset $base]}]
    set move [sim::value $figures ${name}_first_move]
    set wanted [expr {$size > 0 ? 1 : -1}]
    set case [expr {$error * $wanted > 0 && $charge * $wanted > 0 && $move * $wanted > 0}]
    set raw [sim::value $figures ${name}_first_move_raw]
    puts [format "step %s: error %+.1f ps about the offset, first move %+d (raw %+d), net charge %+.3f fC, %s" \
        $name [expr {$error * 1e12}] $move $raw $charge [expr {$case ? "right" : "wrong"}]]
    sim::figure step_charge_${name}_fc $charge %.3f
    sim::figure step_move_$name $move %d
    sim::figure step_move_raw_$name $raw %d
    if {[dict exists $figures ${name}_first_move_ps]} {
        sim::figure step_move_${name}_ps [dict get $figures ${name}_first_move_ps] %.1f
    }
    set right [expr {$right && $case}]
}
sim::figure pump_step_sign $right %d
