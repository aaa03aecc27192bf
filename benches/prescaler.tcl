# Prescaler speed bench

source [file join [file dirname [info script]] lib sim.tcl]
sim::setup $argv

set vdd_value [sim::vdd]
set mid [expr {$vdd_value / 2.0}]

# Tank swing in the high band at each corner, per side, and the low
# section's share of it. These are the smallest swings of the tank at code 31,
# vctrl 0.6 V, with the bias cell and both buffers on it (the divider bench's
# tank step prints them as high_band_tank_v and high_band_other_ratio).
set corner_stimulus {
    typ       {high 0.316 other 0.061}
    slow      {high 0.303 other 0.068}
    fast      {high 0.345 other 0.054}
    slow_cold {high 0.213 other 0.070}
}
    slow      {high 0.170 other 0.067}
    fast      {high 0.208 other 0.053}
    slow_cold {high 0.115 other 0.069}
}
if {![dict exists $corner_stimulus $sim::corner]} {
    sim::fail "no tank stimulus for corner $sim::corner"
}
set stimulus [dict get $corner_stimulus $sim::corner]

# Sweep points in GHz, finer where the prescaler runs out
set points {3.5 4.0 5.0 6.0 7.0 7.5 7.7 7.9 8.1 8.3 8.5 8.7 9.0}
set swing_point 8.1
set settle 2e-9

proc extremes {path column start} {
    set high -1e9
    set low 1e9
    set handle [open $path r]
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] <= $column || [lindex $fields 0] < $start} {
            continue
        }
        set v [lindex $fields $column]
        set high [expr {max($high, $v)}]
        set low [expr {min($low, $v)}]
    }
    close $handle
    return [list $low $high]
}

# Count periods that are not exactly ratio input periods
proc period_errors {times frequency ratio minimum} {
    if {[llength $times] < $minimum} {
        return 999
    }
    set errors 0
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {abs(($b - $a) * $frequency - $ratio) > 0.25} {
            incr errors
        }
    }
    return $errors
}

# Tank stand-in: both sections in phase behind their resistance at resonance,
# and the bias cell as in the loop. Every point starts from its operating point.
set deck "* prescaler speed bench
[sim::includes]
.param fin=4e9 amp=[dict get $stimulus high] other=[expr {[dict get $stimulus high] * [dict get $stimulus other]}] rtank=180
Vbuf vbuf 0 {vdd}
Vpre vpre 0 {vdd}
Vdiv vdiv 0 {vdd}
Vhp shp 0 sin({vdd} {amp} {fin} 0 0 0)
Vhn shn 0 sin({vdd} {amp} {fin} 0 0 180)
Rhp shp high_p {rtank}
Rhn shn high_n {rtank}
Vlp slp 0 sin({vdd} {other} {fin} 0 0 0)
Vln sln 0 sin({vdd} {other} {fin} 0 0 180)
Rlp slp low_p {rtank}
Rln sln low_n {rtank}
Vbias vbias 0 {vdd}
Xbias vbias 0 0 ibias 0 0 vbias 0 bias
Xbuf low_p low_n high_p high_n vbuf ibias clk_p clk_n vbuf 0 div_buffer
Cw0p clk_p 0 5f
Cw0n clk_n 0 5f
Xpre clk_p clk_n half vpre 0 prescaler
Cw1 half 0 5f
Xd0 half vdiv vdiv mod0 third vdiv 0 div23_fast
Cw2 third 0 3f
Xd1 third 0 vdiv mod1 sixth vdiv 0 div23
.option method=trap
.control
set wr_singlescale
let index = 0
foreach f [join $points e9\ ]e9
  alterparam fin=\$f
  reset
  let period = 1/\$f
  let stop = $settle + 64*period
  let step = period/50
  tran \$&step \$&stop 0 \$&step
  meas tran ibuf AVG i(vbuf) FROM=$settle
  meas tran ipre AVG i(vpre) FROM=$settle
  wrdata wave\$&index v(clk_p) v(half) v(third) v(xpre.sp)-v(xpre.sn)
  echo \"point \$&index \$f \$&ibuf \$&ipre\"
  let index = index + 1
end
.endc
.end
"
set log [sim::run prescaler_sweep $deck]

# Judge every point: each period exact and full swing
set results [dict create]
foreach line [split $log \n] {
    if {![regexp {^point (\d+) (\S+) (\S+) (\S+)$} $line -> index frequency ibuf ipre]} {
        continue
    }
    set path [file join $sim::dir wave$index]
    if {![file readable $path]} {
        sim::fail "no waveform $path"
    }
    set f [expr {double($frequency)}]
    set start [expr {$settle}]
    lassign [extremes $path 1 $start] clock_low clock_high
    lassign [extremes $path 2 $start] half_low half_high
    set half_errors [period_errors [sim::crossings $path 2 $mid $start] $f 2 20]
    set core_ok [expr {[period_errors [sim::crossings $path 4 0.0 $start] $f 2 20] == 0}]
    set third_errors [period_errors [sim::crossings $path 3 $mid $start] $f 6 6]
    set swing_ok [expr {$half_high > 0.9 * $vdd_value && $half_low < 0.1 * $vdd_value}]
    set prescaler_ok [expr {$half_errors == 0 && $swing_ok}]
    set first_ok [expr {$prescaler_ok && $third_errors == 0}]
    set key [format %.4f [expr {$f / 1e9}]]
    dict set results $key [list $prescaler_ok $first_ok [expr {$clock_high - $clock_low}] \
        [expr {-$ibuf * $vdd_value * 1e3}] [expr {-$ipre * $vdd_value * 1e3}] $clock_low $clock_high $core_ok]
    puts [format "  %5.2f GHz  latches %-4s  prescaler %-4s (%d bad periods)  first 2/3 %-4s  clock %.2f to %.2f V" \
        [expr {$f / 1e9}] [expr {$core_ok ? "ok" : "FAIL"}] [expr {$prescaler_ok ? "ok" : "FAIL"}] $half_errors \
        [expr {$first_ok ? "ok" : "FAIL"}] $clock_low $clock_high]
}
if {[dict size $results] != [llength $points]} {
    sim::fail "expected [llength $points] sweep points, got [dict size $results]"
}

# Find the contiguous working range from the bottom of the sweep
proc range_of {results index} {
    set low ""
    set high ""
    foreach key [lsort -real [dict keys $results]] {
        if {[lindex [dict get $results $key] $index]} {
            if {$low eq ""} { set low $key }
            set high $key
        } elseif {$low ne ""} {
            break
        }
    }
    if {$low eq ""} {
        return {0 0}
    }
    return [list $low $high]
}
lassign [range_of $results 0] low high
sim::figure prescaler_fmin_mhz [expr {$low * 1000}] %.0f
sim::figure prescaler_fmax_mhz [expr {$high * 1000}] %.0f
lassign [range_of $results 7] low high
sim::figure latch_fmin_mhz [expr {$low * 1000}] %.0f
sim::figure latch_fmax_mhz [expr {$high * 1000}] %.0f
lassign [range_of $results 1] low high
sim::figure div23_first_fmin_mhz [expr {$low * 1000}] %.0f
sim::figure div23_first_fmax_mhz [expr {$high * 1000}] %.0f

# Report the buffer at the top of the high band plus 5%
set at [dict get $results [format %.4f $swing_point]]
sim::figure buffer_swing_v [lindex $at 2] %.3f
sim::figure buffer_low_v [lindex $at 5] %.3f
sim::figure buffer_high_v [lindex $at 6] %.3f
set worst 1e9
dict for {key value} $results {
    set worst [expr {min($worst, [lindex $value 2])}]
}
sim::figure buffer_swing_min_v $worst %.3f
sim::figure buffer_power_mw [lindex $at 3] %.3f
sim::figure prescaler_power_mw [lindex $at 4] %.3f
