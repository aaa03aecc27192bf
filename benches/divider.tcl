# Divider chain bench

source [file join [file dirname [info script]] lib sim.tcl]
sim::setup $argv

set vdd_value [sim::vdd]
set mid [expr {$vdd_value / 2.0}]

# Tank amplitude per side and the bias cell's current at each corner
set corner_stimulus {
    typ       {high 0.23  low 0.28  ibias 50u}
    slow      {high 0.16  low 0.196 ibias 59u}
    fast      {high 0.23  low 0.28  ibias 48u}
    slow_cold {high 0.16  low 0.196 ibias 32u}
    fast_hot  {high 0.23  low 0.28  ibias 82u}
}
if {![dict exists $corner_stimulus $sim::corner]} {
    sim::fail "no tank stimulus for corner $sim::corner"
}
set stimulus [dict get $corner_stimulus $sim::corner]

# Cases: name, input GHz, N, counted in count_errors
set cases {
    low_3900    3.9    16 1
    low_4100    4.1    16 1
    high_7312   7.3125 30 1
    high_7688   7.6875 30 1
    wrong_low_7500  7.5 16 0
    wrong_low_8500  8.5 16 0
    wrong_high_3500 3.5 30 0
    wrong_high_4400 4.4 30 0
    over_8100   8.1    30 0
    over_8600   8.6    30 0
}

# Periods that miss ratio input periods, missing periods included
proc miscounts {times frequency ratio window} {
    set expected [expr {int(floor($window * $frequency / $ratio + 1e-6)) - 1}]
    set good 0
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {abs(($b - $a) * $frequency - $ratio) < 0.25} {
            incr good
        }
    }
    return [expr {max(0, $expected - $good) + max(0, [llength $times] - 1 - $good)}]
}

# Run every case as one deck with its own tran, each from its operating point.
# The warm-up lets the master latch leave its balance point and the chain settle.
set warmup 2e-9
proc window {ghz n} {
    return [expr {4.0 * $n / ($ghz * 1e9)}]
}
set control ""
set index 0
foreach {name ghz n counted} $cases {
    set f [expr {$ghz * 1e9}]
    set high [expr {$n == 30}]
    set stop [expr {$warmup + [window $ghz $n]}]
    set step [format %.4g [expr {min(2.6e-12, 1.0 / (50 * $f))}]]
    append control "
alterparam fin=$f
alterparam ahigh=[expr {$high ? [dict get $stimulus high] : 0}]
alterparam alow=[expr {$high ? 0 : [dict get $stimulus low]}]
alterparam band=[expr {$high ? 1 : 0}]
reset
tran $step $stop 0 $step
meas tran ibuf AVG i(vbuf) FROM=$warmup
meas tran idiv AVG i(vdiv) FROM=$warmup
meas tran ihalf AVG i(vhalf) FROM=$warmup
wrdata case$index v(fb) v(fb_half) v(clk_p)
echo \"case $index \$&ibuf \$&idiv \$&ihalf\"
"
    incr index
}

# Tank stand-in: the oscillator's swing per side behind 120 ohm on the selected section
set deck "* divider chain bench
[sim::includes stdcells divider]
.param fin=4e9 ahigh=0 alow=0.2 band=0 rtank=120
Vbuf vbuf 0 {vdd}
Vdiv vdiv 0 {vdd}
Vhalf vhalf 0 {vdd}
Vband bandin 0 {band*vdd}
Vp p 0 {band*vdd}
Vhp shp 0 sin({vdd} {ahigh} {fin} 0 0 0)
Vhn shn 0 sin({vdd} {ahigh} {fin} 0 0 180)
Vlp slp 0 sin({vdd} {alow} {fin} 0 0 0)
Vln sln 0 sin({vdd} {alow} {fin} 0 0 180)
Rhp shp high_p {rtank}
Rhn shn high_n {rtank}
Rlp slp low_p {rtank}
Rln sln low_n {rtank}
Ibias vbuf ibias [dict get $stimulus ibias]
Xbuf low_p low_n high_p high_n bandin ibias clk_p clk_n vbuf 0 div_buffer
Cw0p clk_p 0 5f
Cw0n clk_n 0 5f
Xdiv clk_p clk_n p p p fb vdiv 0 divider
Cw1 fb 0 10f
Xpfd_ref q1 qn1 fb vhalf vhalf vhalf 0 sg13g2_dfrbp_1
Xpfd_fb q2 qn2 fb vhalf vhalf vhalf 0 sg13g2_dfrbp_1
Xhalf fb fb_half vhalf 0 clock_halver
Cw2 fb_half 0 5f
Xsync q3 qn3 fb_half vhalf vhalf vhalf 0 sg13g2_dfrbp_1
.option method=trap
.control
set wr_singlescale
$control
.endc
.end
"
set log [sim::run divider_cases $deck]

# Count fb and fb_half periods against the input periods
set count_errors 0
set chain_pass [dict create]
set index 0
foreach {name ghz n counted} $cases {
    if {![regexp -line "^case $index (\\S+) (\\S+) (\\S+)\$" $log -> ibuf idiv ihalf]} {
        sim::fail "no result line for case $name"
    }
    set path [file join $sim::dir case$index]
    if {![file readable $path]} {
        sim::fail "no waveform $path"
    }
    set f [expr {$ghz * 1e9}]
    set window [window $ghz $n]
    set fb [sim::crossings $path 1 $mid $warmup]
    set fb_half [sim::crossings $path 2 $mid $warmup]
    set fb_errors [miscounts $fb $f $n $window]
    set half_errors [miscounts $fb_half $f [expr {2 * $n}] $window]
    if {[llength $fb_half] >= 2} {
        set half_mhz [expr {([llength $fb_half] - 1) / ([lindex $fb_half end] - [lindex $fb_half 0]) / 1e6}]
    } else {
        set half_mhz 0
    }
    puts [format "  %-16s %7.4f GHz N=%d  fb miscounts %d  fb_half miscounts %d  fb_half %.2f MHz" \
        $name $ghz $n $fb_errors $half_errors $half_mhz]
    sim::figure ${name}_errors [expr {$fb_errors + $half_errors}] %d
    if {$counted} {
        incr count_errors [expr {$fb_errors + $half_errors}]
    }
    if {[string match wrong_* $name]} {
        sim::figure ${name}_fb_half_mhz $half_mhz %.2f
    }
    if {$name eq "high_7688"} {
        sim::figure chain_power_mw [expr {-$idiv * $vdd_value * 1e3}] %.3f
        sim::figure buffer_power_mw [expr {-$ibuf * $vdd_value * 1e3}] %.3f
        sim::figure halver_power_mw [expr {-$ihalf * $vdd_value * 1e3}] %.3f
    }
    if {$n == 30} {
        dict set chain_pass $ghz [expr {$fb_errors + $half_errors == 0}]
    }
    incr index
}
sim::figure count_errors $count_errors %d

# Highest N = 30 input with every lower N = 30 point also correct
set chain_fmax 0
foreach ghz [lsort -real [dict keys $chain_pass]] {
    if {![dict get $chain_pass $ghz]} {
        break
    }
    set chain_fmax [expr {$ghz * 1000}]
}
sim::figure chain_fmax_mhz $chain_fmax %.0f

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
.option method=gear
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
