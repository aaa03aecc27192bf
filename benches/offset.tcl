# Static phase offset bench

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] pump_fixture.tcl]
sim::setup $argv {--cycles 48}

# The high band's pump code, and the filter started at the offset's vctrl
set code 1
set vctrl 0.6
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
# replica have settled (about 45 cycles at slow on the drawn pump, whose
# dummy node creeps by 0.4 ps of offset a cycle at 28 cycles),
# and the zero lies on the line through their mean charges over the last
# two cycles, which also cancels the halvers' even-odd pattern. The same
# line four cycles earlier shows what settling is left.
#
# The pump bench reads its error before the kit buffers, which delay the
# slower fb edge more than the ref edge (by 17, 28 and 9 ps at typ, slow
# and fast), so its figures sit that much below these. The loop bench's
# detector run holds vctrl by a source at the lock point, and a held vctrl
# puts the zero 4 to 5 ps lower than the filter does, because the filter
# lets vctrl move with each pulse's charge while the dummy node cannot
# follow. Its lock point at slow (0.635 V) costs another 3 ps.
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
    return [format %.6gn [expr {$seconds * 1e9}]]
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

# Measure the pump currents with up, then dn, held on
set deck "* pump currents at the offset's code and vctrl
$includes
[pump_supplies $code]
xbias en_bias 0 0 0 0 iref vdd 0 bias
vup up 0 0
vup_b up_b 0 {vdd}
vdn dn 0 0
vdn_b dn_b 0 {vdd}
vhold vctrl 0 $vctrl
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
set currents [sim::values [sim::run offset_currents $deck]]
set icp_up [sim::value $currents icp_up]
set icp_dn [sim::value $currents icp_dn]
if {$icp_up <= 0 || $icp_dn <= 0} {
    sim::fail "pump currents up [format %.3g $icp_up] A and dn [format %.3g $icp_dn] A are not both positive"
}
set icp [expr {0.5 * ($icp_up + $icp_dn)}]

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
[pump_supplies $code]
[pump_copy lead {0 0 0} $vctrl]
[deck_end [expr {1e-9 + 3 * $period}] $measures]"
set lead [sim::feedback_lead [sim::values [sim::run offset_lead $deck]] $period]

# Run both probe copies until the pump has settled
set copies {}
set text ""
foreach error $probe_errors {
    set tag [string map {- m} e[expr {round($error * 1e12)}]]
    lappend copies $tag $error
    append text [pump_copy $tag [lrepeat $cycles [expr {$error - $lead}]] $vctrl]
}
set last_edge [expr {1e-9 + ($cycles - 1) * $period}]
set stop [expr {$last_edge + $period - 1e-9}]
set measures {}
foreach {tag error} $copies {
    lappend measures "let iprobe_$tag = v(vctrl_$tag) - v(vfilter_$tag)"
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
}
set deck "* static phase offset, phase detector and pump into the loop filter
$includes
[pump_supplies $code]
$text
[deck_end $stop $measures]"
set values [sim::values [sim::run offset_probes $deck]]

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
        sim::fail "the net charge does not rise with a late feedback edge in the $pair cycles"
    }
    return [list [expr {$e0 - $q0 / $slope}] $slope $e0 $q0 $e1 $q1]
}

lassign [pair_zero $values $copies last] offset slope e0 q0 e1 q1
lassign [pair_zero $values $copies early] early_offset - - early_q0 - early_q1
if {$offset < $e0 - 30e-12 || $offset > $e1 + 30e-12} {
    sim::fail "the offset, [format %.1f [expr {$offset * 1e12}]] ps, lies more than 30 ps outside the probe errors"
}
set fraction [expr {($offset - $e0) / ($e1 - $e0)}]
proc at_offset {low high} {
    global fraction
    return [expr {$low + ($high - $low) * $fraction}]
}
lassign $copies low_tag - high_tag -

# Reset pulse: both switches on together in the last cycle
set pulses {}
foreach tag [list $low_tag $high_tag] {
    set pulse [expr {min([sim::value $values upb_rise_$tag], [sim::value $values dn_fall_$tag]) \
        - max([sim::value $values upb_fall_$tag], [sim::value $values dn_rise_$tag])}]
    if {$pulse <= 0} {
        sim::fail "the output switches of copy $tag never conduct together"
    }
    lappend pulses $pulse
}
set reset_pulse [at_offset {*}$pulses]
set mismatch [expr {($icp_up - $icp_dn) / $icp}]

sim::figure static_offset_ps [expr {$offset * 1e12}] %.2f
sim::figure offset_drift_ps [expr {($offset - $early_offset) * 1e12}] %.2f
sim::figure probe_error_low_ps [expr {$e0 * 1e12}] %.2f
sim::figure probe_error_high_ps [expr {$e1 * 1e12}] %.2f
sim::figure charge_low_fc [expr {$q0 * 1e15}] %.3f
sim::figure charge_high_fc [expr {$q1 * 1e15}] %.3f
sim::figure charge_drift_low_fc [expr {($q0 - $early_q0) * 1e15 / 4}] %.4f
sim::figure charge_drift_high_fc [expr {($q1 - $early_q1) * 1e15 / 4}] %.4f
sim::figure detector_gain [expr {$slope / $icp}] %.3f
sim::figure icp_up_ua [expr {$icp_up * 1e6}] %.2f
sim::figure icp_dn_ua [expr {$icp_dn * 1e6}] %.2f
sim::figure reset_pulse_ps [expr {$reset_pulse * 1e12}] %.1f
sim::figure mismatch_reset_ps [expr {$mismatch * $reset_pulse * 1e12}] %.2f
sim::figure vctrl_end_v [at_offset [sim::value $values vctrl_end_$low_tag] [sim::value $values vctrl_end_$high_tag]] %.4f
if {$has_vdum} {
    set vdum_error [at_offset [expr {[sim::value $values vdum_end_$low_tag] - [sim::value $values vctrl_end_$low_tag]}] \
        [expr {[sim::value $values vdum_end_$high_tag] - [sim::value $values vctrl_end_$high_tag]}]]
    sim::figure vdum_error_mv [expr {$vdum_error * 1e3}] %.2f
} else {
    puts "vdum - vctrl not read: the pump netlist has no net vdum"
}

# Fail when the pump has not settled
if {abs($offset - $early_offset) > $drift_limit} {
    sim::fail "the offset still moves by [format %.2f [expr {($offset - $early_offset) * 1e12}]] ps over four cycles; run more --cycles"
}
