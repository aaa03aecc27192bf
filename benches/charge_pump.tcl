# Charge pump bench

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] pump_fixture.tcl]
sim::setup $argv

set default_code 3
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
vc1 icp1 0 {vdd}
vc0 icp0 0 {vdd}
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

# Build a transient deck with the PFD in front, phase offset in ps (positive: ref leads)
proc charge_deck {offset} {
    global default_code
    set fb_delay [expr {1e-9 + $offset * 1e-12}]
    return [string map [list @INCLUDES@ [sim::includes stdcells] @FIXTURE@ [pump_fixture $fb_delay $default_code]] {* pump charge per cycle
@INCLUDES@

@FIXTURE@

.option method=gear
.tran 1p 13n 0 2p

.control
run
meas tran charge integ i(vctrl) from=8.8n to=12.8n
meas tran pump_supply avg i(vddcp) from=8.8n to=12.8n
meas tran supply_voltage avg v(vdd) from=8.8n to=12.8n
meas tran vrep_max max v(xcp.vrep) from=8.8n to=12.8n
meas tran vrep_min min v(xcp.vrep) from=8.8n to=12.8n
meas tran vdum_max max v(xcp.vdum) from=8.8n to=12.8n
meas tran vdum_min min v(xcp.vdum) from=8.8n to=12.8n
.endc
.end
}]
}

# Net charge per reference cycle
foreach offset {0 20 -20} {
    set values [sim::values [sim::run cp_charge_$offset [charge_deck $offset]]]
    set name [string map {- m} $offset]
    set charge($offset) [expr {[sim::value $values charge] * 1e15}]
    sim::figure charge_${name}_fc $charge($offset) %.3f
    if {$offset == 0} {
        sim::figure vrep_ripple_mv [expr {1e3 * ([sim::value $values vrep_max] - [sim::value $values vrep_min])}] %.2f
        sim::figure vdum_ripple_mv [expr {1e3 * ([sim::value $values vdum_max] - [sim::value $values vdum_min])}] %.2f
        sim::figure pump_power_switching_uw [expr {-1e6 * [sim::value $values pump_supply] * [sim::value $values supply_voltage]}] %.1f
    }
}

# Charge of a 20 ps error against the static pump current
set expected [expr {0.5 * ([sim::value $sweep iup_mid_c$default_code] + [sim::value $sweep idn_mid_c$default_code]) * 20e-12 * 1e9}]
sim::figure charge_20ps_expected_fc $expected %.3f
sim::figure charge_20ps_gain [expr {($charge(20) - $charge(-20)) / (2 * $expected)}] %.3f
sim::figure static_offset_ps [expr {$charge(0) / $expected * 20}] %.2f
