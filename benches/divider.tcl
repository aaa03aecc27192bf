# Divider chain bench

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib counts.tcl]
sim::setup $argv

set vdd_value [sim::vdd]
set mid [expr {$vdd_value / 2.0}]

# Read a wrdata table with its header into a dict of columns
proc read_table {path} {
    if {![file readable $path]} {
        sim::fail "no waveform $path"
    }
    set handle [open $path r]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    while {[gets $handle line] >= 0} {
        foreach name $names value [regexp -all -inline {\S+} $line] {
            dict lappend table $name $value
        }
    }
    close $handle
    return $table
}

# Rising zero crossings of a list of values
proc zero_crossings {times values} {
    set found {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$v0 < 0 && $v1 >= 0} {
            lappend found [expr {$t0 - $v0 * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $found
}

# Tank swing: the oscillator with the bias cell and both buffers on it, as in
# the loop, at code 31 and vctrl 0.6 V, where the swing is smallest. The
# selected section's swing per side, and the other section's share and phase,
# set the tank stand-in of the cases below.
set tank_stop 9e-9
set tank_from 7.5e-9
set tank [dict create]
foreach {band section other} {high b a low a b} {
    set high [expr {$band eq "high"}]
    set deck "* tank swing, $band band
[sim::includes stdcells vco]
Vsupply vdd 0 {vdd}
Ven_bias en_bias 0 {vdd}
Vband band 0 [expr {$high ? "{vdd}" : 0}]
Ven_low en_low 0 [expr {$high ? 0 : "{vdd}"}]
Ven_high en_high 0 [expr {$high ? "{vdd}" : 0}]
Vctrl vctrl 0 0.6
Vbank bank 0 {vdd}
Xbias en_bias ib_gm_low ib_gm_high ib_divbuf ib_outbuf iref_cp vdd 0 bias
Rpump iref_cp 0 1k
Xvco a_p a_n b_p b_n vctrl bank bank bank bank bank en_low en_high ib_gm_low ib_gm_high vdd 0 vco
Vsense ib_divbuf ib_buf 0
Xbuf a_p a_n b_p b_n band ib_buf div_p div_n vdd 0 div_buffer
Xout a_p a_n b_p b_n band ib_outbuf clk_out clk_out_b vdd 0 out_buffer
Cout clk_out 0 100f
Cout_b clk_out_b 0 100f
Xload div_p div_n half vdd 0 prescaler
.ic v(a_p)={vdd+0.002} v(a_n)={vdd-0.002} v(b_p)={vdd+0.002} v(b_n)={vdd-0.002}
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 2.5p $tank_stop 0 2.5p
let va = v(a_p) - v(a_n)
let vb = v(b_p) - v(b_n)
wrdata tank_$band va vb
meas tran ibias AVG i(vsense) FROM=$tank_from
.endc
.end
"
    set values [sim::values [sim::run tank_$band $deck]]
    set ibias [sim::value $values ibias]
    set table [read_table [file join $sim::dir tank_$band]]
    set times {}
    set selected {}
    set others {}
    foreach t [dict get $table time] a [dict get $table va] b [dict get $table vb] {
        if {$t >= $tank_from} {
            lappend times $t
            lappend selected [expr {$section eq "a" ? $a : $b}]
            lappend others [expr {$section eq "a" ? $b : $a}]
        }
    }
    set swing [expr {([tcl::mathfunc::max {*}$selected] - [tcl::mathfunc::min {*}$selected]) / 4.0}]
    set ratio [expr {([tcl::mathfunc::max {*}$others] - [tcl::mathfunc::min {*}$others]) / 4.0 / $swing}]
    set edges [zero_crossings $times $selected]
    set other_edges [zero_crossings $times $others]
    if {[llength $edges] < 3 || [llength $other_edges] < 1} {
        sim::fail "the $band band does not oscillate"
    }
    set frequency [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    set phase [expr {fmod(([lindex $other_edges 0] - [lindex $edges 0]) * $frequency * 360.0 + 720.0, 360.0)}]
    dict set tank $band [dict create swing $swing ratio $ratio phase $phase ibias $ibias]
    sim::figure ${band}_band_tank_mhz [expr {$frequency / 1e6}] %.1f
    sim::figure ${band}_band_tank_v $swing %.4f
    sim::figure ${band}_band_other_ratio $ratio %.3f
    sim::figure ${band}_band_other_phase_deg $phase %.0f
    sim::figure ${band}_band_buffer_bias_ua [expr {$ibias * 1e6}] %.2f
}

# Cases: name, input GHz, N, the mode's band, counted in count_errors.
# A wrong mode is the other band's mode, read through the selected section.
set cases {
    low_3900        3.9    16 low  1
    low_4100        4.1    16 low  1
    high_7312       7.3125 30 high 1
    high_7688       7.6875 30 high 1
    wrong_low_7500  7.5    16 high 0
    wrong_low_8500  8.5    16 high 0
    wrong_high_3500 3.5    30 low  0
    wrong_high_4400 4.4    30 low  0
    over_8100       8.1    30 high 0
    over_8600       8.6    30 high 0
}

# Run every case as one deck with its own tran. The chain's dynamic nodes
# have no operating point at slow with p = 0, so each case starts from a
# 0.3 ns supply ramp. Counting starts at 8 ns, because the chain's first
# periods after the ramp are irregular for up to 8 ns at slow-cold.
set warmup 8e-9
proc window {ghz n {name ""}} {
    if {[string match wrong_* $name]} {
        return 16e-9
    }
    return [expr {4.0 * $n / ($ghz * 1e9)}]
}
set control ""
set index 0
foreach {name ghz n mode counted} $cases {
    set f [expr {$ghz * 1e9}]
    set high [expr {$n == 30}]
    set shape [dict get $tank $mode]
    set swing [dict get $shape swing]
    set share [expr {$swing * [dict get $shape ratio]}]
    set lag [expr {-[dict get $shape phase]}]
    if {$mode eq "high"} {
        lassign [list $swing 0 $share $lag] ahigh phigh alow plow
    } else {
        lassign [list $swing 0 $share $lag] alow plow ahigh phigh
    }
    set stop [expr {$warmup + [window $ghz $n $name]}]
    set step [format %.4g [expr {1.0 / (50 * $f)}]]
    append control "
alterparam fin=$f
alterparam ahigh=$ahigh
alterparam alow=$alow
alterparam phigh=$phigh
alterparam plow=$plow
alterparam band=[expr {$high ? 1 : 0}]
reset
tran $step $stop 0 $step uic
meas tran ibuf AVG i(vbuf) FROM=$warmup
meas tran ipre AVG i(vpre) FROM=$warmup
meas tran ichain AVG i(vchain) FROM=$warmup
meas tran ihalf AVG i(vhalf) FROM=$warmup
wrdata case$index v(fb) v(fb_half)
echo \"case $index \$&ibuf \$&ipre \$&ichain \$&ihalf\"
"
    incr index
}

# Tank stand-in: both sections with the measured shape of the mode, behind
# about the resistance of a section at resonance. The buffer's bias is the
# bias cell's current in the tank step.
set deck "* divider chain bench
[sim::includes stdcells divider]
.param fin=4e9 ahigh=0 alow=0.2 phigh=0 plow=0 band=0 rtank=180
Vbias vbias 0 pwl(0 0 0.3n {vdd})
Vbuf vbuf 0 pwl(0 0 0.3n {vdd})
Vpre vpre 0 pwl(0 0 0.3n {vdd})
Vchain vchain 0 pwl(0 0 0.3n {vdd})
Vhalf vhalf 0 pwl(0 0 0.3n {vdd})
Vband bandin 0 {band*vdd}
Vp p 0 {band*vdd}
Vhp shp 0 sin({vdd} {ahigh} {fin} 0 0 {phigh})
Vhn shn 0 sin({vdd} {ahigh} {fin} 0 0 {phigh+180})
Vlp slp 0 sin({vdd} {alow} {fin} 0 0 {plow})
Vln sln 0 sin({vdd} {alow} {fin} 0 0 {plow+180})
Rhp shp high_p {rtank}
Rhn shn high_n {rtank}
Rlp slp low_p {rtank}
Rln sln low_n {rtank}
Ibias vbias ibias [format %.4g [dict get $tank high ibias]]
Xbuf low_p low_n high_p high_n bandin ibias clk_p clk_n vbuf 0 div_buffer
Cw0p clk_p 0 5f
Cw0n clk_n 0 5f
Xpre clk_p clk_n half vpre 0 prescaler
Cw1 half 0 5f
Xchain half p p p fb vchain 0 divider_chain
Cw2 fb 0 10f
Xpfd_ref q1 qn1 fb vhalf vhalf vhalf 0 sg13g2_dfrbp_1
Xpfd_fb q2 qn2 fb vhalf vhalf vhalf 0 sg13g2_dfrbp_1
Xhalf fb fb_half vhalf 0 clock_halver
Cw3 fb_half 0 5f
Xsync q3 qn3 fb_half vhalf vhalf vhalf 0 sg13g2_dfrbp_1
.save v(fb) v(fb_half) i(vbuf) i(vpre) i(vchain) i(vhalf)
.option method=trap klu
.control
set wr_singlescale
$control
.endc
.end
"
set log [sim::run divider_cases $deck]

# Count fb and fb_half periods against the input periods. The logic counts
# fb_half over 256 cycles of its 125 MHz clock and takes 192 to 336 as valid.
# The count is taken from fb, which has twice the edges of fb_half in the window.
set count_errors 0
set in_window 0
set chain_pass [dict create]
set index 0
foreach {name ghz n mode counted} $cases {
    if {![regexp -line "^case $index (\\S+) (\\S+) (\\S+) (\\S+)\$" $log -> ibuf ipre ichain ihalf]} {
        sim::fail "no result line for case $name"
    }
    set path [file join $sim::dir case$index]
    if {![file readable $path]} {
        sim::fail "no waveform $path"
    }
    set f [expr {$ghz * 1e9}]
    set window [window $ghz $n $name]
    set fb [sim::crossings $path 1 $mid $warmup]
    set fb_half [sim::crossings $path 2 $mid $warmup]
    set fb_errors [miscounts $fb $f $n $window]
    set half_errors [miscounts $fb_half $f [expr {2 * $n}] $window]
    if {[llength $fb_half] >= 2} {
        set half_mhz [expr {([llength $fb_half] - 1) / ([lindex $fb_half end] - [lindex $fb_half 0]) / 1e6}]
    } else {
        set half_mhz 0
    }
    if {[llength $fb] >= 2} {
        set fb_mhz [expr {([llength $fb] - 1) / ([lindex $fb end] - [lindex $fb 0]) / 1e6}]
    } else {
        set fb_mhz 0
    }
    set count [expr {round($fb_mhz / 2 * 1e6 * 256 / 125e6)}]
    puts [format "  %-16s %7.4f GHz N=%d  fb miscounts %d  fb_half miscounts %d  fb_half %.2f MHz, count %d" \
        $name $ghz $n $fb_errors $half_errors $half_mhz $count]
    sim::figure ${name}_errors [expr {$fb_errors + $half_errors}] %d
    if {$counted} {
        incr count_errors [expr {$fb_errors + $half_errors}]
    }
    if {[string match wrong_* $name]} {
        sim::figure ${name}_count $count %d
        if {$count >= 192 && $count <= 336} {
            incr in_window
        }
    }
    if {$name eq "high_7688"} {
        sim::figure buffer_power_mw [expr {-$ibuf * $vdd_value * 1e3}] %.3f
        sim::figure prescaler_power_mw [expr {-$ipre * $vdd_value * 1e3}] %.3f
        sim::figure chain_power_mw [expr {-$ichain * $vdd_value * 1e3}] %.3f
        sim::figure halver_power_mw [expr {-$ihalf * $vdd_value * 1e3}] %.3f
    }
    if {$n == 30 && $mode eq "high"} {
        dict set chain_pass $ghz [expr {$fb_errors + $half_errors == 0}]
    }
    incr index
}
sim::figure count_errors $count_errors %d
sim::figure wrong_counts_in_window $in_window %d

# Highest high-band input with every lower one also correct
set chain_fmax 0
foreach ghz [lsort -real [dict keys $chain_pass]] {
    if {![dict get $chain_pass $ghz]} {
        break
    }
    set chain_fmax [expr {$ghz * 1000}]
}
sim::figure chain_fmax_mhz $chain_fmax %.0f
