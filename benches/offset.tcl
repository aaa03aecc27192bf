# Static phase offset bench

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] pump_fixture.tcl]
sim::setup $argv {--cycles 16 --levels 0.6}

# Codes and filter starts: each band's code at 0.6 V for the rows. The ends
# of the vctrl window are a design run (--levels 0.3,0.6,0.9), since no row
# reads them.
set all_points {
    1 0.6 ""
    0 0.6 _code0
    1 0.3 _03
    1 0.9 _09
    0 0.3 _code0_03
    0 0.9 _code0_09
}
set levels [split [sim::option --levels] ,]
if {"0.6" ni $levels} {
    sim::fail "--levels must hold 0.6, where the rows are read"
}
set points {}
foreach {code vctrl suffix} $all_points {
    if {$vctrl in $levels} {
        lappend points $code $vctrl $suffix
    }
}
if {[llength $points] != 6 * [llength $levels]} {
    sim::fail "--levels takes 0.3, 0.6 and 0.9 only"
}
set row_suffixes {"" _code0}
set period 4e-9
set cycles [sim::option --cycles]
if {![string is integer -strict $cycles] || $cycles < 12} {
    sim::fail "--cycles must be an integer of at least 12"
}
set vdd [sim::vdd]
set half [expr {$vdd / 2}]

# The offset is the input error, fb after ref at the detector inputs where
# the loop bench reads its errors, at which the net charge of a reference
# cycle into the filter is zero. A loop settles exactly there, because any
# other error moves vzero every cycle and with it the oscillator's phase.
# Two copies run at errors either side of zero until the dummy node and the
# replica have settled, and the zero lies on the line through their mean
# charges over the last two cycles, which also cancels the halvers'
# even-odd pattern. The same line four cycles earlier shows what settling
# is left.
set probe_errors {-15e-12 15e-12}
set drift_limit 1e-12

# Decks start from the run's netlist and the fixture's other cells
set includes "[sim::includes stdcells]\n[fixture_includes {loop_filter bias lock_window clock_halver}]"

# Read the pump's dummy node only where the netlist names it
set pump_body [subckt_text [sim::read $sim::netlist] charge_pump]
if {$pump_body eq ""} {
    sim::fail "the netlist has no charge_pump subcircuit"
}
set has_vdum [regexp -nocase {\mvdum\M} $pump_body]

proc nano {seconds} {
    return [sim::time $seconds]
}

proc deck_end {stop measures} {
    return "
* Merge breakpoints closer than 0.1 ps; two such stopped a slow-corner run
.option method=trap klu minbreak=0.1p
.control
tran 1p [nano $stop] 0 10p
[join $measures \n]
.endc
.end
"
}
# Measure the pump currents at 0.6 V with up, then dn, held on
proc pump_currents {code} {
    global includes
    set deck "* pump currents at code $code and vctrl 0.6 V
$includes
[pump_supplies $code]
xbias en_bias 0 0 0 0 iref vdd 0 bias
vup up 0 0
vup_b up_b 0 {vdd}
vdn dn 0 0
vdn_b dn_b 0 {vdd}
vhold vctrl 0 0.6
xcp up up_b dn dn_b vctrl icp2 icp1 icp0 loop_open iref vddcp 0 charge_pump
.control
op
let vsupply = v(vdd)
set supply = \$&vsupply
alter vup dc = \$supply
alter vup_b dc = 0
op
let icp = vhold#branch
set icp_up = \$&icp
alter vup dc = 0
alter vup_b dc = \$supply
alter vdn dc = \$supply
alter vdn_b dc = 0
op
let icp = -vhold#branch
set icp_dn = \$&icp
echo icp_up = \$icp_up
echo icp_dn = \$icp_dn
.endc
.end
"
    set currents [sim::values [sim::run offset_currents_code$code $deck]]
    set icp_up [sim::value $currents icp_up]
    set icp_dn [sim::value $currents icp_dn]
    if {$icp_up <= 0 || $icp_dn <= 0} {
        sim::fail "pump currents up [format %.3g $icp_up] A and dn [format %.3g $icp_dn] A at code $code are not both positive"
    }
    return [list $icp_up $icp_dn]
}

# Measure the feedback path's lead at the detector inputs
# The feedback passes a kit inverter that the reference does not, and the
# kit buffers delay the two edges by different amounts, so the lead moves
# by more than 40 ps over the corners. Three cycles at no source offset give
# it, as the mean of the last two.
set measures {}
foreach node {ref fb} {
    foreach count {1 2} {
        lappend measures "meas tran ${node}$count when v(${node}_pfd_lead)=$half rise=$count from=[nano [expr {1e-9 + $period - 0.5e-9}]]"
    }
}
set deck "* feedback path lead at the detector inputs
$includes
[pump_supplies 1]
[pump_copy lead {0 0 0} 0.6]
[deck_end [expr {1e-9 + 3 * $period}] $measures]"
set lead [sim::feedback_lead [sim::values [sim::run offset_lead $deck]] $period]

# Run each probe copy in its own deck until the pump has settled
# Copies in one deck cut each other's time steps at every edge, which cost
# several times the work of the same copies run one after another.
set last_edge [expr {1e-9 + ($cycles - 1) * $period}]
set stop [expr {$last_edge + $period - 1e-9}]
proc probe_run {code starts} {
    global probe_errors cycles lead period last_edge stop half includes has_vdum
    set copies {}
    set values [dict create]
    foreach vctrl $starts {
        foreach error $probe_errors {
            set tag [string map {- m . p} v${vctrl}_e[expr {round($error * 1e12)}]]
            dict lappend copies $vctrl $tag $error
            set measures [list "let iprobe_$tag = v(vctrl_$tag) - v(vfilter_$tag)"]
            foreach {pair first} [list last [expr {$cycles - 2}] early [expr {$cycles - 6}]] {
                set from [expr {1e-9 + $first * $period - 1e-9}]
                lappend measures "meas tran charge_${pair}_$tag integ iprobe_$tag from=[nano $from] to=[nano [expr {$from + 2 * $period}]]"
                foreach node {ref fb} {
                    foreach count {1 2} {
                        lappend measures "meas tran ${node}${count}_${pair}_$tag when v(${node}_pfd_$tag)=$half rise=$count from=[nano $from]"
                    }
                }
            }

            # Switch gates in the last cycle, for the reset pulse
            set from [nano [expr {$last_edge - 0.5e-9}]]
            lappend measures "meas tran upb_fall_$tag when v(up_b_$tag)=$half fall=1 from=$from" \
                "meas tran upb_rise_$tag when v(up_b_$tag)=$half rise=1 from=$from" \
                "meas tran dn_rise_$tag when v(dn_$tag)=$half rise=1 from=$from" \
                "meas tran dn_fall_$tag when v(dn_$tag)=$half fall=1 from=$from"

            # State at the end of the last cycle, with both switches idle
            set at [nano [expr {$stop - 0.1e-9}]]
            lappend measures "meas tran vctrl_end_$tag find v(vctrl_$tag) at=$at"
            if {$has_vdum} {
                lappend measures "meas tran vdum_end_$tag find v(xcp_$tag.vdum) at=$at"
            }
            set deck "* static phase offset at code $code, vctrl $vctrl V, phase detector and pump into the loop filter
$includes
[pump_supplies $code]
[pump_copy $tag [lrepeat $cycles [expr {$error - $lead}]] $vctrl]
[deck_end $stop $measures]"
            set values [dict merge $values [sim::values [sim::run offset_code${code}_$tag $deck]]]
        }
    }
    return [list $copies $values]
}

# Mean error and charge of each copy over a pair of cycles
proc pair_point {values tag pair} {
    set error 0.0
    foreach count {1 2} {
        set error [expr {$error + 0.5 * ([sim::value $values fb${count}_${pair}_$tag] - [sim::value $values ref${count}_${pair}_$tag])}]
    }
    return [list $error [expr {0.5 * [sim::value $values charge_${pair}_$tag]}]]
}

# Zero of the charge on the line through both copies
proc pair_zero {values copies pair} {
    lassign $copies low_tag - high_tag -
    lassign [pair_point $values $low_tag $pair] e0 q0
    lassign [pair_point $values $high_tag $pair] e1 q1
    if {$e1 - $e0 < 5e-12} {
        sim::fail "the probe errors of the $pair cycles, [format %.1f [expr {$e0 * 1e12}]] and [format %.1f [expr {$e1 * 1e12}]] ps, lie too close"
    }
    set slope [expr {($q1 - $q0) / ($e1 - $e0)}]
    if {$slope <= 0} {
        sim::fail "the net charge does not rise with a late feedback edge in the $pair cycles of $low_tag"
    }
    return [list [expr {$e0 - $q0 / $slope}] $slope $e0 $q0 $e1 $q1]
}

# Read one code and vctrl: the offset and the figures beside it
proc point_figures {values copies icp_up icp_dn suffix} {
    global has_vdum drift_limit row_suffixes
    lassign [pair_zero $values $copies last] offset slope e0 q0 e1 q1
    lassign [pair_zero $values $copies early] early_offset - - early_q0 - early_q1
    if {$offset < $e0 - 30e-12 || $offset > $e1 + 30e-12} {
        sim::fail "the offset$suffix, [format %.1f [expr {$offset * 1e12}]] ps, lies more than 30 ps outside the probe errors"
    }
    set fraction [expr {($offset - $e0) / ($e1 - $e0)}]
    lassign $copies low_tag - high_tag -
    set icp [expr {0.5 * ($icp_up + $icp_dn)}]

    # Take the reset pulse while both switches conduct in the last cycle
    set pulses {}
    foreach tag [list $low_tag $high_tag] {
        set pulse [expr {min([sim::value $values upb_rise_$tag], [sim::value $values dn_fall_$tag]) \
            - max([sim::value $values upb_fall_$tag], [sim::value $values dn_rise_$tag])}]
        if {$pulse <= 0} {
            sim::fail "the output switches of copy $tag never conduct together"
        }
        lappend pulses $pulse
    }
    lassign $pulses low high
    set reset_pulse [expr {$low + ($high - $low) * $fraction}]
    set drift [expr {$offset - $early_offset}]

    sim::figure static_offset${suffix}_ps [expr {$offset * 1e12}] %.2f
    sim::figure offset_drift${suffix}_ps [expr {$drift * 1e12}] %.2f
    sim::figure detector_gain$suffix [expr {$slope / $icp}] %.3f
    sim::figure reset_pulse${suffix}_ps [expr {$reset_pulse * 1e12}] %.1f
    if {[lsearch -exact $row_suffixes $suffix] >= 0} {
        sim::figure probe_error_low${suffix}_ps [expr {$e0 * 1e12}] %.2f
        sim::figure probe_error_high${suffix}_ps [expr {$e1 * 1e12}] %.2f
        sim::figure charge_drift_low${suffix}_fc [expr {($q0 - $early_q0) * 1e15 / 4}] %.4f
        sim::figure charge_drift_high${suffix}_fc [expr {($q1 - $early_q1) * 1e15 / 4}] %.4f
        sim::figure icp_up${suffix}_ua [expr {$icp_up * 1e6}] %.2f
        sim::figure icp_dn${suffix}_ua [expr {$icp_dn * 1e6}] %.2f
        sim::figure mismatch_reset${suffix}_ps [expr {($icp_up - $icp_dn) / $icp * $reset_pulse * 1e12}] %.2f
        set vctrl_end [expr {[sim::value $values vctrl_end_$low_tag] * (1 - $fraction) + [sim::value $values vctrl_end_$high_tag] * $fraction}]
        sim::figure vctrl_end${suffix}_v $vctrl_end %.4f
        if {$has_vdum} {
            set low_error [expr {[sim::value $values vdum_end_$low_tag] - [sim::value $values vctrl_end_$low_tag]}]
            set high_error [expr {[sim::value $values vdum_end_$high_tag] - [sim::value $values vctrl_end_$high_tag]}]
            sim::figure vdum_error${suffix}_mv [expr {1e3 * ($low_error + ($high_error - $low_error) * $fraction)}] %.2f
        } else {
            puts "vdum - vctrl not read: the pump netlist has no net vdum"
        }
    }
    return $drift
}

# Run each code and read every point
set unsettled {}
foreach code {1 0} {
    lassign [pump_currents $code] icp_up icp_dn
    set starts {}
    foreach {point_code vctrl suffix} $points {
        if {$point_code == $code} {
            lappend starts $vctrl
        }
    }
    lassign [probe_run $code $starts] copies values
    foreach {point_code vctrl suffix} $points {
        if {$point_code != $code} {
            continue
        }
        set drift [point_figures $values [dict get $copies $vctrl] $icp_up $icp_dn $suffix]
        if {abs($drift) > $drift_limit} {
            set message "the offset at code $code and vctrl $vctrl V still moves by [format %.2f [expr {$drift * 1e12}]] ps over four cycles"
            if {[lsearch -exact $row_suffixes $suffix] >= 0} {
                lappend unsettled $message
            } else {
                puts "printed only: $message"
            }
        }
    }
}

# Fail when a row's point has not settled
if {[llength $unsettled]} {
    sim::fail "[join $unsettled {; }]; run more --cycles"
}
