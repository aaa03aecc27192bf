# Clock halver bench

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib counts.tcl]
sim::setup $argv

set mid [expr {[sim::vdd] / 2.0}]

# Clock halver alone behind a kit inverter, 100 MHz up
set points {100 300 600 800}
set control ""
set index 0
foreach mhz $points {
    set period [expr {1e-6 / $mhz}]
    append control "
alterparam per=$period
reset
tran [expr {$period / 50}] [expr {10 * $period}] 0 [expr {$period / 50}]
wrdata halver$index v(hout)
echo \"halver $index\"
"
    incr index
}
set deck "* clock halver range
[sim::includes stdcells]
.param per=10n
Vh vh 0 {vdd}
Vin src 0 pulse(0 {vdd} 0 50p 50p {per/2-50p} {per})
Rin src drive 100
Xdrive hin drive vh 0 sg13g2_inv_1
Xhalf hin hout vh 0 clock_halver
Cw hout 0 5f
Xload q qn hout vh vh vh 0 sg13g2_dfrbp_1
.option method=gear klu
.control
set wr_singlescale
$control
.endc
.end
"
set log [sim::run halver_range $deck]
set working {}
set index 0
foreach mhz $points {
    set path [file join $sim::dir halver$index]
    if {![file readable $path]} {
        sim::fail "no waveform $path"
    }
    set period [expr {1e-6 / $mhz}]
    set edges [sim::crossings $path 1 $mid [expr {2 * $period}]]
    set errors [miscounts $edges [expr {$mhz * 1e6}] 2 [expr {8 * $period}]]
    puts [format "  halver at %4d MHz  miscounts %d" $mhz $errors]
    if {$errors == 0} {
        lappend working $mhz
    }
    incr index
}
if {[llength $working] == 0} {
    sim::figure halver_fmin_mhz 0 %.0f
    sim::figure halver_fmax_mhz 0 %.0f
} else {
    sim::figure halver_fmin_mhz [lindex $working 0] %.0f
    set top 0
    foreach mhz $points {
        if {[lsearch -exact $working $mhz] < 0} {
            break
        }
        set top $mhz
    }
    sim::figure halver_fmax_mhz $top %.0f
}

# Isolation of the fb halver: the last 2/3 cell drives fb into the phase
# detector, the halver and the wire, as in the loop, and the delay from the
# cell's clock to fb is compared between the halver's two states
set isolation_stop 30e-9
set deck "* fb halver isolation
[sim::includes stdcells]
Vh vh 0 pwl(0 0 0.3n {vdd})
Vck src 0 pulse(0 {vdd} 0.3n 30p 30p 0.97n 2n)
Rck src drive 100
Xdrive ck drive vh 0 sg13g2_inv_2
Xcell ck 0 vh mod fb vh 0 div23
Cmod mod 0 2f
Cw fb 0 10f
Vref ref_src 0 pulse(0 {vdd} 0.1n 40p 40p 1.96n 4n)
Rref ref_src ref 50
Xpfd ref fb up up_b dn dn_b vh 0 pfd
Cup up 0 5f
Cupb up_b 0 5f
Cdn dn 0 5f
Cdnb dn_b 0 5f
Xhalf fb fb_half vh 0 clock_halver
Cw2 fb_half 0 5f
Xsync q qn fb_half vh vh vh 0 sg13g2_dfrbp_1
.option method=trap klu
.control
set wr_singlescale
tran 1p $isolation_stop 0 1p uic
wrdata isolation v(ck) v(fb) v(fb_half)
.endc
.end
"
sim::run isolation $deck
set path [file join $sim::dir isolation]
set clock_edges [sim::crossings $path 1 $mid 6e-9]
set fb_edges [sim::crossings $path 2 $mid 6e-9]
set delays {}
foreach edge $fb_edges {
    set before {}
    foreach clock $clock_edges {
        if {$clock < $edge} {
            set before $clock
        }
    }
    if {$before eq ""} {
        continue
    }
    lappend delays [expr {$edge - $before}]
}
set half_edges [sim::crossings $path 3 $mid 6e-9]
if {[llength $delays] < 6 || [llength $half_edges] < 2} {
    sim::fail "isolation run gave [llength $delays] fb edges and [llength $half_edges] fb_half edges"
}
set sums {0 0}
set counts {0 0}
set index 0
foreach delay $delays {
    set parity [expr {$index % 2}]
    lset sums $parity [expr {[lindex $sums $parity] + $delay}]
    lset counts $parity [expr {[lindex $counts $parity] + 1}]
    incr index
}
set even [expr {[lindex $sums 0] / [lindex $counts 0]}]
set odd [expr {[lindex $sums 1] / [lindex $counts 1]}]
puts [format "  fb delay %.3f ps on even edges, %.3f ps on odd edges" [expr {$even * 1e12}] [expr {$odd * 1e12}]]
sim::figure halver_state_delay_ps [expr {abs($even - $odd) * 1e12}] %.3f
