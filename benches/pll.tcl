# Closed-loop benches

source [file join [file dirname [info script]] lib sim.tcl]

# Stand-ins for design runs only; signoff always runs every block on transistors
set dir [sim::setup $argv {--stage loop --behavioural ""}]
set stage [sim::option --stage]
if {$stage ni {model loop spur settle equilibrium}} {
    sim::fail "--stage is model, loop, spur, settle or equilibrium, not $stage"
}
set behavioural [split [sim::option --behavioural] ,]
if {[info exists ::env(SIGNOFF_HEADER)] && [llength $behavioural]} {
    sim::fail "behavioural blocks are for design runs only"
}
set started [clock milliseconds]

# Loop settings
set reference_period 4e-9
set preset 0.6
set vctrl_min 0.3
set vctrl_max 0.9
set step_error 20e-12

# The tank warms up for 20 ns before the window, and the phase fit takes
# only the held run's edges after 12 ns, because the feedback period of the
# whole PLL is still 6e-4 short near 5.6 to 9.6 ns at typ while the tank's
# amplitude settles
set settled 20e-9
set warmup 12e-9
set cycles 40
set prestep_drift_limit 0.1

# Bands as the logic sets them, with the reset value of each pump code
# Each band takes 40 time steps an oscillator cycle. The trapezoidal rule
# then moves the frequency by about 0.1%, which the lock-point search takes
# out because it runs the same steps as the loop run. The gain estimate
# only places the two points that measure the gain, and the bench fails
# when the lock point falls outside them. The code step estimate only
# places the search's second code, and a wrong one costs a point or two.
set bands {
    low  {ratio 16 band 0 en_low 1 en_high 0 pump_code 0 step 6.2p gain_estimate 550e6 code_step_estimate 18e6}
    high {ratio 30 band 1 en_low 0 en_high 1 pump_code 1 step 3.3p gain_estimate 900e6 code_step_estimate 25e6}
}
set loop_band high
set step [dict get $bands $loop_band step]
set vdd [sim::vdd]

# Net and bench element of each pll port that the logic levels don't drive
# lock_clear stays low, as the logic leaves it in lock.
set pll_connections {
    ref        {ref_pin {}}
    loop_open  {loop_open {vloop_open loop_open 0 0}}
    vctrl      {vctrl {}}
    clk_out    {clk_out {cout clk_out 0 100f}}
    clk_out_b  {clk_out_b {cout_b clk_out_b 0 100f}}
    clk_half   {clk_half {cclk_half clk_half 0 5f}}
    fb_half    {fb_half {cfb_half fb_half 0 5f}}
    lock_clear {lock_clear {vlock_clear lock_clear 0 0}}
    phase_flag {phase_flag {cphase_flag phase_flag 0 5f}}
    vdd        {vdd {}}
    vss        {0 {}}
}

proc band_value {band key} {
    return [dict get $::bands $band $key]
}

proc target_hz {band} {
    return [expr {[band_value $band ratio] / $::reference_period}]
}

proc deck_start {title} {
    global behavioural
    set lines [list "* $title"]
    foreach block $behavioural {
        lappend lines ".include \"[file join $sim::root benches behavioural $block.spice]\""
    }
    if {[llength $behavioural]} {
        set sim::allow_redefinition 1
    }
    set levels [list stdcells]
    foreach level {vco divider} {
        if {$level ni $behavioural} {
            lappend levels $level
        }
    }
    lappend lines [sim::includes {*}$levels pll]

    # Give every node 10 Gohm to ground, because the whole PLL at slow and
    # fast has no operating point without it (0.1 nA a volt, far below any
    # leakage that the loop sees)
    lappend lines ".option method=trap klu rshunt=1e10"
    return [join $lines \n]
}

proc level {on} {
    return [expr {$on ? "{vdd}" : 0}]
}

# Logic outputs as the logic leaves them in a band
proc logic_levels {band code} {
    set lines {}
    foreach bit {4 3 2 1 0} {
        lappend lines "vbank$bit bank$bit 0 [level [expr {($code >> $bit) & 1}]]"
    }
    set pump_code [band_value $band pump_code]
    foreach bit {2 1 0} {
        lappend lines "vicp$bit icp$bit 0 [level [expr {($pump_code >> $bit) & 1}]]"
    }
    lappend lines "vband band 0 [level [band_value $band band]]"
    lappend lines "ven_bias en_bias 0 {vdd}"
    lappend lines "ven_low en_low 0 [level [band_value $band en_low]]"
    lappend lines "ven_high en_high 0 [level [band_value $band en_high]]"
    return [join $lines \n]
}

# Rising zero crossings of column a minus column b in a wrdata table
proc crossings {path column_a column_b} {
    set handle [open $path r]
    gets $handle header
    set names [regexp -all -inline {\S+} $header]
    set a [lsearch -exact $names $column_a]
    set b [lsearch -exact $names $column_b]
    if {$a < 0 || $b < 0} {
        sim::fail "$path has no column $column_a or $column_b"
    }
    set found {}
    set last_time ""
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        set time [lindex $fields 0]
        set value [expr {[lindex $fields $a] - [lindex $fields $b]}]
        if {$last_time ne "" && $last_value < 0 && $value >= 0} {
            lappend found [expr {$last_time + ($time - $last_time) * (-$last_value) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    close $handle
    return $found
}

# Crossings between two times
proc inside {times from to} {
    set kept {}
    foreach time $times {
        if {$time >= $from && $time <= $to} {
            lappend kept $time
        }
    }
    if {[llength $kept] < 5} {
        sim::fail "too few oscillator periods between [expr {$from * 1e9}] and [expr {$to * 1e9}] ns"
    }
    return $kept
}

proc frequency {times from to} {
    set kept [inside $times $from $to]
    return [expr {([llength $kept] - 1) / ([lindex $kept end] - [lindex $kept 0])}]
}

# Mean of a column over whole oscillator periods between two times, and the
# column's change over them
proc period_average {path column times from to} {
    set kept [inside $times $from $to]
    set begin [lindex $kept 0]
    set end [lindex $kept end]
    set handle [open $path r]
    gets $handle header
    set index [lsearch -exact [regexp -all -inline {\S+} $header] $column]
    if {$index < 0} {
        sim::fail "$path has no column $column"
    }
    set area 0.0
    set first ""
    set last_time ""
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        set time [lindex $fields 0]
        set value [lindex $fields $index]
        if {$last_time ne "" && $time > $begin && $last_time < $end} {
            set t0 [expr {max($last_time, $begin)}]
            set t1 [expr {min($time, $end)}]
            set slope [expr {($value - $last_value) / ($time - $last_time)}]
            set v0 [expr {$last_value + $slope * ($t0 - $last_time)}]
            set v1 [expr {$last_value + $slope * ($t1 - $last_time)}]
            set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
            if {$first eq ""} {
                set first $v0
            }
            set final $v1
        }
        set last_time $time
        set last_value $value
    }
    close $handle
    return [list [expr {$area / ($end - $begin)}] [expr {$final - $first}] [expr {$end - $begin}]]
}

# Oscillator with its loads and the idle pump on vctrl, on the code and
# vctrl of its .param lines
# A code change inside a transient takes far longer to settle than a start
# from the operating point, because the switched capacitors' nodes are held
# by weak devices, so every point starts afresh with alterparam and reset.
set point_stop 5e-9
set ramp_start 5e-9
set ramp_stop 8e-9
set settle_from 2.5e-9
proc oscillator_circuit {title band} {
    set deck [deck_start "$title, $band band"]
    append deck "\nvsupply vdd 0 {vdd}\n"
    foreach line [split [logic_levels $band 0] \n] {
        if {![regexp {^vbank} $line]} {
            append deck "$line\n"
        }
    }

    # Bank bits and vctrl from parameters, set for each point
    append deck ".param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 vstart=0.6 vend=0.6\n"
    foreach bit {4 3 2 1 0} {
        append deck "vbank$bit bank$bit 0 {bit$bit*vdd}\n"
    }
    append deck "vcontrol vctrl 0 pwl(0 {vstart} $::ramp_start {vstart} $::ramp_stop {vend})\n"
    append deck "xbias en_bias ib_gm_low ib_gm_high ib_divbuf ib_outbuf iref_cp vdd 0 bias\n"
    append deck "xvco a_p a_n b_p b_n vctrl bank4 bank3 bank2 bank1 bank0 en_low en_high ib_gm_low ib_gm_high vdd 0 vco\n"
    append deck "xdivbuf a_p a_n b_p b_n band ib_divbuf div_p div_n vdd 0 div_buffer\n"
    append deck "xout a_p a_n b_p b_n band ib_outbuf clk_out clk_out_b vdd 0 out_buffer\n"
    append deck "cout clk_out 0 100f\ncout_b clk_out_b 0 100f\ncdiv_p div_p 0 10f\ncdiv_n div_n 0 10f\n"
    append deck "vloop_open loop_open 0 0\n"
    append deck "xpump 0 vdd 0 vdd vctrl icp2 icp1 icp0 loop_open iref_cp vdd 0 charge_pump\n"
    append deck "[kick {} 0.02]\n"
    return $deck
}

proc section {band} {
    return [expr {[band_value $band band] ? "b" : "a"}]
}

# Bank search at the preset, one run
# The search steps up from the slowest code (31) and keeps the first code at
# or above the target or the one below it, whichever is nearer. The deck
# measures only the codes that the rule needs: code 15, then a guess from
# the band's code step, then false position between the nearest codes
# either side of the target until two neighbours bracket it, and with the
# bank step the chosen code's other neighbour. Codes are taken to rise in
# frequency as the code falls, as the rule does outside its bracket, since
# a step between codes is negative only at a carry and then by far less
# than a code's spacing (oscillator bench). Each frequency counts whole
# periods from 2.5 ns to 5 ns, and its change between both halves is
# printed as the point's drift.
proc search_deck {band with_step} {
    global preset point_stop settle_from
    set deck [oscillator_circuit "bank search at the preset" $band]
    set middle [expr {0.5 * ($settle_from + $point_stop)}]
    set section [section $band]
    set fmt {format %.6gn}
    append deck "
.control
setplot const
let target = [format %.10g [target_hz $band]]
let code_step = [format %.6g [band_value $band code_step_estimate]]
let with_step = $with_step
let freq = vector(32) * 0
let have = vector(32) * 0
let slow = 32
let fast = -1
let chosen = -1
let bracketed = 0
let failed = 0
let points = 0
let measured = 0
let drift = 0
let next = 15
alterparam vstart = $preset
alterparam vend = $preset
while next >= 0
  let b4 = floor(next / 16)
  let b3 = floor(next / 8) - 2 * floor(next / 16)
  let b2 = floor(next / 4) - 2 * floor(next / 8)
  let b1 = floor(next / 2) - 2 * floor(next / 4)
  let b0 = next - 2 * floor(next / 2)
  alterparam bit4 = \$&b4
  alterparam bit3 = \$&b3
  alterparam bit2 = \$&b2
  alterparam bit1 = \$&b1
  alterparam bit0 = \$&b0
  reset
  tran [band_value $band step] [{*}$fmt [expr {$point_stop * 1e9}]]
  let osc = v(${section}_p) - v(${section}_n)
  meas tran first when osc=0 rise=1 from=[{*}$fmt [expr {$settle_from * 1e9}]]
  meas tran second when osc=0 rise=2 from=[{*}$fmt [expr {$settle_from * 1e9}]]
  meas tran early_end when osc=0 rise=last from=[{*}$fmt [expr {$settle_from * 1e9}]] to=[{*}$fmt [expr {$middle * 1e9}]]
  meas tran late_start when osc=0 rise=1 from=[{*}$fmt [expr {$middle * 1e9}]]
  meas tran last when osc=0 rise=last
  let period = second - first
  let early = floor((early_end - first) / period + 0.5) / (early_end - first)
  let late = floor((last - late_start) / period + 0.5) / (last - late_start)
  let const.measured = floor((last - first) / period + 0.5) / (last - first)
  let const.drift = late / early - 1
  destroy all
  let freq\[next\] = measured
  let have\[next\] = 1
  let points = points + 1
  let code_\$&next = measured
  let drift_\$&next = drift
  print code_\$&next drift_\$&next
  if measured < target
    if next < slow
      let slow = next
    end
  else
    if next > fast
      let fast = next
    end
  end
  let next = -1

  * next code of the search
  if bracketed = 0
    if slow - fast = 1
      let bracketed = 1
      let chosen = fast
      if target - freq\[slow\] < freq\[fast\] - target
        let chosen = slow
      end
    else
      if fast >= 0 and slow <= 31
        let next = floor(fast + (slow - fast) * (freq\[fast\] - target) / (freq\[fast\] - freq\[slow\]) + 0.5)
        if next <= fast
          let next = fast + 1
        end
        if next >= slow
          let next = slow - 1
        end
      else
        if fast < 0
          if slow = 0
            let failed = 1
          end
          let jump = floor((target - freq\[slow\]) / code_step + 0.5)
          if jump < 1
            let jump = 1
          end
          let next = slow - jump
          if next < 0
            let next = 0
          end
        else
          if fast = 31
            let failed = 1
          end
          let jump = floor((freq\[fast\] - target) / code_step + 0.5)
          if jump < 1
            let jump = 1
          end
          let next = fast + jump
          if next > 31
            let next = 31
          end
        end
      end
      if points >= 12
        let failed = 1
      end
      if failed = 1
        let next = -1
      end
    end
  end

  * the chosen code's neighbours, for the bank step
  if bracketed = 1 and with_step = 1
    if chosen < 31
      if have\[chosen + 1\] = 0
        let next = chosen + 1
      end
    end
    if chosen > 0
      if have\[chosen - 1\] = 0
        let next = chosen - 1
      end
    end
  end
end
print bracketed chosen points
.endc
.end
"
    return $deck
}

# Chosen code, its frequency at the preset and the bank step
# The rule is applied again to the printed frequencies, and the code must
# agree with the deck's.
proc search_code {band {with_step 1}} {
    set target [target_hz $band]
    set values [sim::values [sim::run ${band}_search [search_deck $band $with_step]]]
    if {[sim::value $values bracketed] != 1} {
        sim::fail "$band band: codes 31 to 0 do not bracket [expr {$target / 1e6}] MHz at the preset"
    }
    set measured {}
    for {set code 31} {$code >= 0} {incr code -1} {
        if {[dict exists $values code_$code]} {
            set frequency [sim::value $values code_$code]
            set drift [sim::value $values drift_$code]
            puts [format "%s band code %2d at preset: %.2f MHz" $band $code [expr {$frequency / 1e6}]]
            if {abs($drift) > 2e-4} {
                sim::fail "$band band code $code: the oscillator moves [format %.1e $drift] within its window"
            }
            dict set measured $code $frequency
        }
    }
    set chosen ""
    foreach code [lsort -integer -decreasing [dict keys $measured]] {
        set above [expr {$code - 1}]
        if {[dict exists $measured $above] && [dict get $measured $code] < $target
                && [dict get $measured $above] >= $target} {
            set f_below [dict get $measured $code]
            set f_above [dict get $measured $above]
            set chosen [expr {$target - $f_below < $f_above - $target ? $code : $above}]
        }
    }
    if {$chosen eq "" || $chosen != [sim::value $values chosen]} {
        sim::fail "$band band: the search deck chose code [sim::value $values chosen], the rule code $chosen"
    }
    set f_preset [dict get $measured $chosen]
    sim::figure ${band}_search_points [expr {round([sim::value $values points])}] %d
    if {!$with_step} {
        return [list $chosen $f_preset 0.0]
    }

    # Bank step: the larger spacing to the chosen code's neighbours
    set bank_step 0.0
    foreach neighbour [list [expr {$chosen - 1}] [expr {$chosen + 1}]] {
        if {$neighbour >= 0 && $neighbour <= 31} {
            if {![dict exists $measured $neighbour]} {
                sim::fail "$band band: the search deck left out code $neighbour beside the chosen code"
            }
            set bank_step [expr {max($bank_step, abs([dict get $measured $neighbour] - $f_preset))}]
        }
    }
    return [list $chosen $f_preset $bank_step]
}

# Settled frequency of each point, checked on both halves of its window
proc point_frequencies {paths {to ""}} {
    global settle_from point_stop
    if {$to eq ""} {
        set to $point_stop
    }
    set middle [expr {0.5 * ($settle_from + $to)}]
    set found {}
    foreach path $paths {
        set times [crossings $path osc_p osc_n]
        set early [frequency $times $settle_from $middle]
        set late [frequency $times $middle $to]
        if {abs($late / $early - 1) > 2e-4} {
            sim::fail "[file tail $path]: the oscillator moves [format %.1e [expr {$late / $early - 1}]] within its window"
        }
        lappend found [frequency $times $settle_from $to]
    }
    return $found
}

# Start both sections a little away from rest, so no kick source is needed.
# The coil is a short at DC, so the offset sets its current at the start:
# keep it small. The oscillator points take 20 mV, which settles the
# frequency a nanosecond sooner.
proc kick {prefix {size 0.002}} {
    global behavioural
    if {"vco" in $behavioural} {
        return ""
    }
    set lines {}
    foreach section {a b} {
        lappend lines "v(${prefix}${section}_p)={vdd+$size} v(${prefix}${section}_n)={vdd-$size}"
    }
    return ".ic [join $lines " "]"
}

# Start the phase detector with both flip-flops cleared, as it is between
# edges in lock. Its latches are bistable, so the operating point may
# otherwise leave dn asserted and drain vctrl until the first reference edge.
proc idle_detector {prefix} {
    global behavioural
    if {"pfd" in $behavioural} {
        return ""
    }
    set lines {}
    foreach flop {xup xdn} {
        lappend lines "v(${prefix}[sim::inner_net pfd $flop net5])=0 v(${prefix}[sim::inner_net pfd $flop net2])={vdd}"
    }
    return ".ic [join $lines " "]"
}

# Lock point, gain and vctrl load on the chosen code, one run
# A point either side of the estimate gives the gain, and the lock point
# lies between them. The first point ramps to the second after 5 ns, so its
# frequency before the ramp and its load come from one transient, and the
# second point runs on its own. The load is the ramp's charge over whole
# oscillator periods, less the steady current before it, over the change
# of vctrl.
proc lock_point {band code f_preset} {
    global preset ramp_start ramp_stop settle_from point_stop dir
    set target [target_hz $band]
    set delta 0.025
    set centre [expr {$preset + ($target - $f_preset) / [band_value $band gain_estimate]}]
    set low [expr {$centre - $delta}]
    set high [expr {$centre + $delta}]
    set deck [oscillator_circuit "oscillator gain and load at the lock point" $band]
    set section [section $band]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    foreach bit {4 3 2 1 0} {
        append deck "alterparam bit$bit = [expr {($code >> $bit) & 1}]\n"
    }
    set paths {}
    foreach {name from to stop} [list ramp $low $high [expr {$ramp_stop + 0.3e-9}] lock $high $high $point_stop] {
        set path [file join $dir ${band}_$name.dat]
        append deck "alterparam vstart = $from\nalterparam vend = $to\nreset\n"
        append deck "tran [band_value $band step] [format %.4gn [expr {$stop * 1e9}]]\n"
        append deck "let osc_p = v(${section}_p)\nlet osc_n = v(${section}_n)\nlet control = i(vcontrol)\n"
        append deck "wrdata $path osc_p osc_n vctrl control\ndestroy all\n"
        lappend paths $path
    }
    append deck ".endc\n.end\n"
    sim::run ${band}_lock $deck
    lassign $paths ramp_path lock_path
    lassign [point_frequencies [list $ramp_path] $ramp_start] f_low
    lassign [point_frequencies [list $lock_path]] f_high
    set gain [expr {($f_high - $f_low) / (2 * $delta)}]
    if {$gain <= 0} {
        sim::fail "$band band: oscillator gain is not positive at code $code"
    }
    set lock [expr {$low + ($target - $f_low) / $gain}]
    if {abs($lock - $centre) > $delta} {
        sim::fail "$band band: the lock point [format %.4f $lock] V lies outside the gain points"
    }

    # Load from the ramp, current taken into the source
    set times [crossings $ramp_path osc_p osc_n]
    lassign [period_average $ramp_path control $times $settle_from $ramp_start] flat
    lassign [period_average $ramp_path control $times [expr {$ramp_start + 0.2e-9}] [expr {$ramp_stop - 0.2e-9}]] ramp
    lassign [period_average $ramp_path vctrl $times [expr {$ramp_start + 0.2e-9}] [expr {$ramp_stop - 0.2e-9}]] -> rise span
    set load [expr {-($ramp - $flat) * $span / $rise}]
    if {$load <= 0} {
        sim::fail "$band band: vctrl load [format %.3g $load] F is not positive"
    }
    puts [format "%s band code %d: %.2f MHz at %.4f V, %.2f MHz at %.4f V, lock %.5f V" $band $code \
        [expr {$f_low / 1e6}] $low [expr {$f_high / 1e6}] $high $lock]
    return [list $lock $gain $load [list $low $f_low $high $f_high]]
}

# Value of a SPICE number with its scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?} $text -> mantissa suffix]} {
        sim::fail "cannot read the SPICE number $text"
    }
    set scale [expr {$suffix eq "" ? 1 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$mantissa * $scale}]
}

# Capacitance on vctrl inside the pll level besides the blocks
proc wire_load {} {
    set total 0
    set found 0
    foreach line [split [sim::read [file join $sim::root spice pll.spice]] \n] {
        if {[regexp -nocase {^c\S*\s+vctrl\s+vss\s+(\S+)\s*$} $line -> value]} {
            set total [expr {$total + [spice_number $value]}]
            incr found
        }
    }
    if {!$found} {
        sim::fail "no wire load on vctrl in spice/pll.spice"
    }
    return $total
}

# Pump currents at each band's lock point, and the filter from an AC run
# The pump reference comes from the bias cell, as in the loop. Unused bias
# outputs go to diode loads like the blocks they feed.
proc block_values {locks} {
    set deck "* pump currents and loop filter\n[sim::includes stdcells]\n"
    append deck "vdd vdd 0 {vdd}\nven en_bias 0 {vdd}\nvloop_open loop_open 0 0\n"
    append deck "xbias en_bias ib_gm_low ib_gm_high ib_divbuf ib_outbuf iref_cp vdd 0 bias\n"
    foreach name {ib_gm_low ib_gm_high ib_divbuf ib_outbuf} {
        append deck "xload_$name $name $name 0 0 sg13_lv_nmos w=10u l=0.5u ng=2\n"
    }
    append deck "vup up 0 0\nvup_b up_b 0 {vdd}\nvdn dn 0 0\nvdn_b dn_b 0 {vdd}\n"
    append deck "vicp2 icp2 0 0\nvicp1 icp1 0 0\nvicp0 icp0 0 0\n"
    append deck "vhold vctrl 0 0.6\n"
    append deck "xpump up up_b dn dn_b vctrl icp2 icp1 icp0 loop_open iref_cp vdd 0 charge_pump\n"
    append deck "vfilter filter 0 dc 0.6 ac 1\nxfilter filter 0 loop_filter\n"

    # The same filter with the detector fixture's vctrl loads, for the
    # charge that the fixture puts on vctrl
    set loads 0
    foreach line [split [sim::read [file join $sim::root spice pump_fixture.spice]] \n] {
        if {[regexp {^(cwire_vctrl|xvco_load)\s} $line]} {
            append deck "[regsub {^(\S+)} [regsub -all {\mvss\M} [regsub -all {\mvctrl\M} $line filter_fixture] 0] {\1_fixture}]\n"
            incr loads
        }
    }
    if {$loads != 2} {
        sim::fail "the fixture's vctrl wire and oscillator load were not found in spice/pump_fixture.spice"
    }
    append deck "vfilter_fixture filter_fixture 0 dc 0.6 ac 1\nxfilter_fixture filter_fixture 0 loop_filter\n"

    # Hold vctrl at each lock point with up, then dn, asserted
    set control {"op" "let vsupply = v(vdd)" "set supply = \$&vsupply"}
    set prints {}
    foreach band [dict keys $locks] {
        set lock [dict get $locks $band]
        set pump_code [band_value $band pump_code]
        foreach bit {2 1 0} {
            lappend control "alter vicp$bit dc = [expr {($pump_code >> $bit) & 1 ? "\$supply" : 0}]"
        }
        lappend control "alter vhold dc = $lock" "alter vfilter dc = $lock"
        lappend control "alter vup dc = \$supply" "alter vup_b dc = 0" "op" \
            "let icp_up_$band = vhold#branch" "set icp_up_$band = \$&icp_up_$band"
        lappend control "alter vup dc = 0" "alter vup_b dc = \$supply"
        lappend control "alter vdn dc = \$supply" "alter vdn_b dc = 0" "op" \
            "let icp_dn_$band = -vhold#branch" "set icp_dn_$band = \$&icp_dn_$band"
        lappend control "alter vdn dc = 0" "alter vdn_b dc = \$supply"

        # Fit R, C1 and C2 exactly at one frequency near the loop bandwidth
        lappend control "ac lin 1 3meg 3meg" \
            "let z_current = vfilter#branch" \
            "let z_node = v(xfilter.vzero)" \
            "let omega = 2 * pi * 3e6" \
            "let filter_r = real(1 - z_node) / real(-z_current)" \
            "let filter_c2 = (imag(-z_current) + imag(z_node) / filter_r) / omega" \
            "let filter_c1 = imag((1 - z_node) / z_node) / (filter_r * omega)" \
            "set r_$band = \$&filter_r" "set c1_$band = \$&filter_c1" "set c2_$band = \$&filter_c2" \
            "let fixture_c2 = (imag(-vfilter_fixture#branch) + imag(v(xfilter_fixture.vzero)) / filter_r) / omega" \
            "set c2_fixture = \$&fixture_c2"
        foreach name [list icp_up_$band icp_dn_$band r_$band c1_$band c2_$band c2_fixture] {
            lappend prints "echo $name = \$$name"
        }
    }
    append deck ".control\n[join [concat $control $prints] \n]\n.endc\n.end\n"
    return [sim::values [sim::run blocks $deck]]
}

# Clock edges as a PWL list with 40 ps ramps, one rising edge at each time
proc clock_points {edges high low} {
    global reference_period
    set points [list "0 $low"]
    foreach edge $edges {
        foreach {time level} [list $edge $low [expr {$edge + 40e-12}] $high \
                [expr {$edge + $reference_period / 2}] $high [expr {$edge + $reference_period / 2 + 40e-12}] $low] {
            lappend points [format "%.6gp %s" [expr {round($time * 1e13) / 10.0}] $level]
        }
    }
    return [join $points " "]
}

# One phase detector and pump as the pll level has them, vctrl held
# The reference comes from the shared source through 50 ohm, and the feedback
# from a kit inverter as strong as the divider's last cell. Both pass through
# the kit buffers of the pll level, with the halver and wire loads on their
# inputs, and the lock_window cell loads up_b and dn_b. Each copy has its own
# bias cell, as one bias serves one pump.
proc detector_copy {tag band vctrl fb_edges} {
    set bits {}
    foreach bit {2 1 0} {
        lappend bits [expr {([band_value $band pump_code] >> $bit) & 1 ? "high" : "low"}]
    }
    set lines [list "vfb_$tag fb_source_$tag 0 pwl([clock_points $fb_edges 0 {{vdd}}])"]
    lappend lines "rfb_$tag fb_source_$tag fb_in_$tag 100" "xfb_drive_$tag fb_$tag fb_in_$tag vdd 0 sg13g2_inv_2"
    lappend lines "rref_$tag ref_source ref_$tag 50"
    foreach node [list ref_$tag fb_$tag] {
        lappend lines "x${node}_half $node ${node}_half vdd 0 clock_halver" "c${node}_half ${node}_half 0 5f"
        lappend lines "x${node}_buffer ${node}_pfd $node vdd 0 sg13g2_buf_2"
    }

    # The feedback wire also carries the last 2/3 cell's own load
    lappend lines "cref_wire_$tag ref_$tag 0 10f" "cfb_wire_$tag fb_$tag 0 15f"
    lappend lines "xpfd_$tag ref_${tag}_pfd fb_${tag}_pfd up_$tag up_b_$tag dn_$tag dn_b_$tag vdd 0 pfd"
    lappend lines "xwindow_$tag up_b_$tag dn_b_$tag lock_clear flag_$tag vdd 0 lock_window" "cflag_$tag flag_$tag 0 5f"
    lappend lines "xbias_$tag en_bias ib1_$tag ib2_$tag ib3_$tag ib4_$tag iref_$tag vdd 0 bias"
    foreach index {1 2 3 4} {
        lappend lines "xload${index}_$tag ib${index}_$tag ib${index}_$tag 0 0 sg13_lv_nmos w=10u l=0.5u ng=2"
    }
    lappend lines "vhold_$tag vctrl_$tag 0 $vctrl"
    lappend lines "xpump_$tag up_$tag up_b_$tag dn_$tag dn_b_$tag vctrl_$tag [join $bits] loop_open iref_$tag vdd 0 charge_pump"
    lappend lines [idle_detector xpfd_$tag.]
    return [join $lines \n]
}

# End of a phase detector deck: the transient to stop, with the step limited
# to 10 ps (the settled offset at slow came out 0.3 ps from a run at the
# loop's 3.3 ps, and 11 ps from one at 50 ps), and the measures
proc detector_deck_end {stop measures} {
    return ".option method=trap klu\n.control\ntran 1p [format %.5gn [expr {$stop * 1e9}]] 0 10p\n[join $measures \n]\n.endc\n.end\n"
}

proc detector_deck_start {title edges clear} {
    set deck "* $title\n[sim::includes stdcells]\n"
    append deck "vdd vdd 0 {vdd}\nven en_bias 0 {vdd}\nvloop_open loop_open 0 0\nvlow low 0 0\nvhigh high 0 {vdd}\n"
    append deck "vclear lock_clear 0 $clear\n"
    append deck "vref ref_source 0 pwl([clock_points $edges {{vdd}} 0])\n"
    return $deck
}

# Lead of the feedback source over the reference source that brings both
# edges to the phase detector's inputs together at the corner
# The feedback passes a kit inverter that the reference does not, and its
# delay moves by more than 20 ps between the corners, so a fixed lead would
# leave the errors of the detector run far from a band's zero. One copy with
# no lead runs three cycles, and the mean of the last two (the halvers'
# even-odd pattern cancels) gives the lead.
proc path_lead {band vctrl} {
    global reference_period vdd
    set edges {}
    foreach cycle {0 1 2} {
        lappend edges [expr {1e-9 + $cycle * $reference_period}]
    }
    set deck [detector_deck_start "phase detector paths, delay of the feedback path" $edges 0]
    append deck "[detector_copy lead $band $vctrl $edges]\n"
    set half [expr {$vdd / 2}]
    set from [format %.5gn [expr {([lindex $edges 1] - 1e-9) * 1e9}]]
    set measures {}
    foreach node {ref fb} {
        foreach count {1 2} {
            lappend measures "meas tran ${node}${count} when v(${node}_lead_pfd)=$half rise=$count from=$from"
        }
    }
    set stop [expr {[lindex $edges end] + $reference_period - 1e-9}]
    append deck [detector_deck_end $stop $measures]
    return [sim::feedback_lead [sim::values [sim::run lead $deck]] $reference_period]
}

# Phase window of the model's lock detector
# The lock_window cell's window lies between 100 and 400 ps over the corners
# and both directions (lock_window bench). The model's lock time is the same
# at both ends (3.096 us at typ, model run on this bench's parameters with
# 100, 169 and 400 ps), so the model takes 100 ps, which flags the most
# cycles and gives the later lock, in place of a detector run.
set phase_window 100e-12

proc json_number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        sim::fail "parameter $value is not a finite number"
    }
    return [format %.10g $value]
}

proc write_parameters {path corner parameters} {
    global reference_period preset vctrl_min vctrl_max
    set bands {}
    foreach band [dict keys $parameters] {
        set fields {}
        dict for {key value} [dict get $parameters $band] {
            lappend fields "      \"$key\": [json_number $value]"
        }
        lappend bands "    \"$band\": {\n[join $fields ",\n"]\n    }"
    }
    set text "{\n  \"corner\": \"$corner\",\n"
    append text "  \"reference_hz\": [json_number [expr {1 / $reference_period}]],\n"
    append text "  \"preset_vctrl_v\": [json_number $preset],\n"
    append text "  \"vctrl_min_v\": [json_number $vctrl_min], \"vctrl_max_v\": [json_number $vctrl_max],\n"
    append text "  \"bands\": {\n[join $bands ",\n"]\n  }\n}\n"
    sim::write $path $text
}

# Run a Python step and print its figures, failing on any error
proc python_step {what args} {
    puts "running $what"
    flush stdout
    if {[catch {exec -ignorestderr python3 {*}$args 2>@1} output]} {
        sim::fail "$what failed: $output"
    }
    puts $output
    return [sim::values $output]
}

# Extracted phase detector and pump
# Under signoff both must be the flat extraction of their layouts, which
# model.spur tells from the schematic (signoff gives every kit MOS device of
# an extraction pre_layout=0). Design runs use the schematic netlists.
proc spur_extraction {} {
    if {![info exists ::env(SIGNOFF_HEADER)]} {
        puts "design run on the schematic netlists of pfd and charge_pump, not extracted"
        sim::figure pfd_pump_extracted 0 %d
        return
    }
    if {[catch {exec -ignorestderr python3 -m model.spur extracted --netlist $sim::netlist \
            --cell pfd --cell charge_pump 2>@1} output]} {
        regsub {\s*child process exited abnormally\s*$} $output "" output
        sim::fail "the spur needs the extracted pfd and charge_pump: $output"
    }
    puts $output
    sim::figure pfd_pump_extracted 1 %d
}

if {$stage eq "spur"} {
    spur_extraction
}

# Measure the blocks of the bands that the stage needs
# The model takes both bands, and the step comparison only the loop's band.
set measured_bands [expr {$stage eq "model" ? {low high} : [list $loop_band]}]
set searches {}
set locks {}
set lock_vctrls {}
foreach band $measured_bands {
    set search_started [clock milliseconds]
    set search [search_code $band [expr {$stage in {model loop}}]]
    lassign $search code f_preset
    dict set searches $band $search
    set lock_started [clock milliseconds]
    dict set locks $band [lock_point $band $code $f_preset]
    dict set lock_vctrls $band [lindex [dict get $locks $band] 0]
    sim::figure time_${band}_search_s [expr {($lock_started - $search_started) / 1000.0}] %.1f
    sim::figure time_${band}_lock_point_s [expr {([clock milliseconds] - $lock_started) / 1000.0}] %.1f
}
set blocks [block_values $lock_vctrls]
set feedback_lead [path_lead [lindex $measured_bands 0] [dict get $lock_vctrls [lindex $measured_bands 0]]]
set split(blocks) [clock milliseconds]

# Settling run from the preset
# The oscillator and divider are one phase accumulator, fitted to the
# oscillator points of the lock-point search at this corner, whose fb edges
# pass through a kit inverter into the phase detector, pump, window, bias
# and filter on transistors. It starts on the band's code with vctrl and the
# filter's integral node at the preset and the fb edge late by
# settle_error at the detector, and runs until settled or settle_cycles.
# The pump starts from its own operating point, so the settling of its dummy
# node (about 25 cycles at slow) lies inside the run, which needs hundreds.
set settle_error 150e-12
set settle_cycles 600
set settle_hold 20
set settle_chunk_points 6000
set settle_drift_mv 0.05

# Frequency points of the accumulator on the band's code, sorted by vctrl
# The two lock-point runs give the gain around lock. The preset's own run is
# added where it lies more than half their spacing outside them, so the
# start's frequency is measured too and no segment is shorter than that.
proc accumulator_points {search lock {report 0}} {
    global preset
    lassign $search code f_preset
    lassign $lock lock_vctrl gain load points
    lassign $points low f_low high f_high
    set spacing [expr {$high - $low}]
    set table [list $low $f_low $high $f_high]
    if {$preset < $low - $spacing / 2} {
        set table [concat [list $preset $f_preset] $table]
    } elseif {$preset > $high + $spacing / 2} {
        lappend table $preset $f_preset
    }
    if {$report} {
        sim::figure settle_line_miss_at_preset_ppm [expr {($f_preset / ($f_low + $gain * ($preset - $low)) - 1) * 1e6}] %.0f
    }
    return $table
}

# Frequency of the fitted points at one vctrl, extended from the end segments
proc accumulator_frequency {table vctrl} {
    set count [expr {[llength $table] / 2}]
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$vctrl < [lindex $table [expr {2 * $index + 2}]]} {
            break
        }
    }
    lassign [lrange $table [expr {2 * $index}] [expr {2 * $index + 3}]] v0 f0 v1 f1
    return [expr {$f0 + ($f1 - $f0) * ($vctrl - $v0) / ($v1 - $v0)}]
}

# Phase detector, pump, window, bias and filter with the accumulator
# The code model's delays default to 1 ns, so they are set to 1 ps. Its
# output falls when its phase crosses a whole fb cycle, and the kit inverter
# turns that into the rising fb edge. The 100 ohm, the halvers, buffers and
# wire loads are those of the detector runs. Instances and nets take the
# pll level's names, so that a state read here names the same nodes there.
# An empty save list keeps every node.
proc settle_deck {title band table phase c_load wire ref_edges start saves} {
    global vdd
    set ratio [band_value $band ratio]
    set controls {}
    set frequencies {}
    foreach {vctrl frequency} $table {
        lappend controls [format %.6f $vctrl]
        lappend frequencies [format %.10g [expr {$frequency / $ratio}]]
    }
    set bits {}
    foreach bit {2 1 0} {
        lappend bits [expr {([band_value $band pump_code] >> $bit) & 1 ? "{vdd}" : 0}]
    }
    set deck "* $title, $band band, fitted phase accumulator\n[sim::includes stdcells]\n"
    append deck "vdd vdd 0 {vdd}\nven en_bias 0 {vdd}\nvloop_open loop_open 0 0\nvclear lock_clear 0 0\n"
    append deck "vref ref_source 0 pwl([clock_points $ref_edges {{vdd}} 0])\nrref ref_source ref 50\n"
    append deck "aaccumulator vctrl fb_state accumulator\n"
    append deck ".model accumulator d_osc(cntl_array=\[$controls\] freq_array=\[$frequencies\] duty_cycle=0.5\n"
    append deck "+ init_phase=[format %.6f [expr {$phase * 360}]] rise_delay=1e-12 fall_delay=1e-12)\n"
    append deck "abridge \[fb_state\] \[fb_source\] fb_bridge\n"
    append deck ".model fb_bridge dac_bridge(out_low=0 out_high=$vdd t_rise=40e-12 t_fall=40e-12)\n"
    append deck "rfb fb_source fb_in 100\nxfb_drive fb fb_in vdd 0 sg13g2_inv_2\n"
    foreach {node half} {ref clk_half fb fb_half} {
        append deck "x${node}_half $node $half vdd 0 clock_halver\nc$half $half 0 5f\n"
        append deck "x${node}_buffer ${node}_pfd $node vdd 0 sg13g2_buf_2\n"
    }
    append deck "cref_wire ref 0 10f\ncfb_wire fb 0 15f\n"
    append deck "xpfd ref_pfd fb_pfd up up_b dn dn_b vdd 0 pfd\n"
    append deck "xwindow up_b dn_b lock_clear phase_flag vdd 0 lock_window\ncflag phase_flag 0 5f\n"
    set outputs {ib_gm_low ib_gm_high ib_divbuf ib_outbuf}
    append deck "xbias en_bias [join $outputs] iref_cp vdd 0 bias\n"
    foreach output $outputs {
        append deck "xload_$output $output $output 0 0 sg13_lv_nmos w=10u l=0.5u ng=2\n"
    }
    append deck "xpump up up_b dn dn_b vctrl [join $bits] loop_open iref_cp vdd 0 charge_pump\n"
    append deck "xfilter vctrl 0 loop_filter\n"

    # The oscillator's measured vctrl load and the pll level's wire
    append deck "cvco_load vctrl 0 [format %.6g $c_load]\ncwire_vctrl vctrl 0 [format %.6g $wire]\n"
    append deck ".ic v(vctrl)=$start v(xfilter.vzero)=$start\n[idle_detector xpfd.]\n"
    append deck ".option method=trap klu\n"
    if {[llength $saves]} {
        append deck ".save [join $saves]\n"
    }
    append deck ".end\n"
    return $deck
}

# Figures of the measure on the table so far, or none while it can't read
# them yet (a cycle without both pulses while the loop still slips)
# The figures of the finished run come from python_step, which fails.
proc settle_progress {table} {
    global vdd
    if {[catch {exec -ignorestderr python3 -m model.measure settle --table $table --vdd $vdd 2>@1} output]} {
        puts "settling: no figures yet ([string trim $output])"
        return {}
    }
    return [sim::values $output]
}

# Equilibrium of the drawn detector, pump, window, bias and filter
# The settling deck runs from the lock point, vctrl free, with the first fb
# edge on the first reference edge at the detector, until over the last
# equilibrium_fit cycles the error moves under 0.05 ps a cycle and vzero
# under 2 uV a cycle. Both slopes come from a line with an even-odd term,
# so the halvers' pattern is not taken for a drift. Every node is kept, and
# the state is read at each asked lead before a reference edge at the
# source, where both switches are idle, for a run whose first reference
# edge comes that lead after its start.
set equilibrium_limit 400
set equilibrium_fit 12
set equilibrium_chunk_points 5000
set equilibrium_error_drift 0.05
set equilibrium_vzero_drift 2.0

# Nodes of the state: the blocks and halvers by their instances, and the
# nets between them
set state_instances {xpfd xpump xwindow xfilter xbias xref_half xfb_half xref_buffer xfb_buffer}
set state_nets {up up_b dn dn_b vctrl iref_cp phase_flag ref_pfd fb_pfd clk_half fb_half}

proc equilibrium {name band table c_load wire start leads} {
    global reference_period feedback_lead dir vdd state_instances state_nets equilibrium_limit \
        equilibrium_fit equilibrium_chunk_points equilibrium_error_drift equilibrium_vzero_drift
    set started [clock milliseconds]

    # Accumulator phase, which must start in the low half of a cycle
    set fb_frequency [expr {[accumulator_frequency $table $start] / [band_value $band ratio]}]
    set first_ref 3e-9
    set phase [expr {1 - $fb_frequency * ($first_ref - $feedback_lead)}]
    if {$phase < 0.02 || $phase > 0.48} {
        sim::fail "the accumulator's start phase [format %.3f $phase] is outside its low half"
    }
    set ref_edges {}
    for {set cycle 0} {$cycle <= $equilibrium_limit} {incr cycle} {
        lappend ref_edges [expr {$first_ref + $cycle * $reference_period}]
    }
    set stop [expr {[lindex $ref_edges end] + $reference_period / 2}]

    # Run in parts until both slopes are under their limits
    set data [file join $dir $name.dat]
    set columns {ref_pfd fb_pfd vctrl xfilter.vzero up dn}
    sim::open_session $name [settle_deck "equilibrium from the lock point" $band $table $phase $c_load $wire \
        $ref_edges $start {}]
    sim::send "set wr_singlescale"
    sim::send "set wr_vecnames"
    set points $equilibrium_chunk_points
    sim::send "stop after $points"
    sim::send "tran 10p [format %.6gn [expr {$stop * 1e9}]] 0 50p"
    set settled 0
    while {1} {
        sim::send "wrdata $data [join $columns]"
        set reached [sim::ask "time\[length(time) - 1\]"]
        if {$reached > $first_ref + 2 * $equilibrium_fit * $reference_period} {
            set values [python_values -m model.measure equilibrium --table $data --vdd $vdd \
                --cycles $equilibrium_fit --columns time,[join $columns ,]]
            puts [format "equilibrium: %d cycles, offset %.3f ps, error %+.4f ps and vzero %+.3f uV a cycle" \
                [expr {int([sim::value $values eq_cycles])}] [sim::value $values eq_offset_ps] \
                [sim::value $values eq_error_drift_ps] [sim::value $values eq_vzero_drift_uv]]
            flush stdout
            if {abs([sim::value $values eq_error_drift_ps]) < $equilibrium_error_drift
                    && abs([sim::value $values eq_vzero_drift_uv]) < $equilibrium_vzero_drift} {
                set settled 1
                break
            }
        }
        if {$reached > $stop - $reference_period / 4} {
            break
        }
        incr points $equilibrium_chunk_points
        sim::send "stop after $points"
        sim::send "resume"
    }
    if {!$settled} {
        sim::close_session
        sim::fail "$band band: no equilibrium within $equilibrium_limit cycles"
    }

    # Nodes of the state, from the vectors that the run keeps
    set nodes {}
    foreach line [sim::send "display"] {
        if {[regexp {^\s*(\S+)\s*:\s*voltage} $line -> node] && [string first # $node] < 0} {
            set node [string tolower $node]
            if {$node in $state_nets || [lindex [split $node .] 0] in $state_instances && [string first . $node] > 0} {
                lappend nodes $node
            }
        }
    }
    if {[llength $nodes] < 20} {
        sim::fail "$band band: only [llength $nodes] nodes of the blocks in the equilibrium run"
    }

    # Read each state at its lead before the last reference edge that allows it
    set offset [expr {[sim::value $values eq_offset_ps] * 1e-12}]
    set states {}
    foreach lead $leads {
        set read ""
        foreach edge $ref_edges {
            set time [expr {$edge + 20e-12 - $lead}]
            if {$time > $reached - 10e-12} {
                break
            }
            set read $time
        }
        if {$read eq "" || $read < $first_ref} {
            sim::fail "$band band: no reference edge to read the equilibrium state before"
        }
        set measures {}
        set index 0
        foreach node $nodes {
            lappend measures "meas tran state_[incr index] find v($node) at=[format %.6gn [expr {$read * 1e9}]]"
        }
        set found [sim::values [join [sim::send [join $measures \n]] \n]]
        set state {}
        set index 0
        foreach node $nodes {
            lappend state $node [sim::value $found state_[incr index]]
        }
        lappend states $state
    }
    sim::close_session

    sim::figure ${name}_cycles [sim::value $values eq_cycles] %d
    sim::figure ${name}_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
    sim::figure ${name}_offset_ps [sim::value $values eq_offset_ps] %.3f
    sim::figure ${name}_error_drift_ps [sim::value $values eq_error_drift_ps] %.4f
    sim::figure ${name}_vzero_drift_uv [sim::value $values eq_vzero_drift_uv] %.3f
    sim::figure ${name}_even_odd_ps [sim::value $values eq_even_odd_ps] %.3f
    sim::figure ${name}_vctrl_v [sim::value $values eq_vctrl_v] %.6f
    sim::figure ${name}_vzero_v [sim::value $values eq_vzero_v] %.6f
    sim::figure ${name}_reset_pulse_ps [sim::value $values eq_reset_pulse_ps] %.1f
    sim::figure ${name}_nodes [llength $nodes] %d
    return [dict create offset_s $offset reset_pulse_s [expr {[sim::value $values eq_reset_pulse_ps] * 1e-12}] \
        cycles [sim::value $values eq_cycles] states $states]
}

# .ic lines of a state, a few nodes a line
proc state_lines {pairs} {
    set lines {}
    for {set index 0} {$index < [llength $pairs]} {incr index 8} {
        lappend lines ".ic [join [lrange $pairs $index [expr {$index + 7}]] " "]"
    }
    return [join $lines \n]
}

# State of the equilibrium at the whole PLL's nodes; the pll level's ports
# keep their names in the bench
proc pll_state {state vctrl} {
    set ports {vctrl phase_flag clk_half fb_half}
    set pairs {}
    dict set state vctrl $vctrl
    foreach {node value} $state {
        set name [expr {$node in $ports ? $node : "xpll.$node"}]
        lappend pairs "v($name)=[format %.8g $value]"
    }
    return [state_lines $pairs]
}

# State of the equilibrium at one fixture copy's nodes
# The fixture's bias shorts its unused outputs, so the bias is left to the
# operating point, which sets it as the equilibrium had it.
proc fixture_state {state tag} {
    set ports {ref_pfd fb_pfd up up_b dn dn_b vctrl}
    set renamed {xpump xcp xfilter xlf clk_half ref_half phase_flag flag}
    set pairs {}
    foreach {node value} $state {
        set instance [lindex [split $node .] 0]
        if {$instance eq "xbias" || $node eq "iref_cp"} {
            continue
        }
        if {$node in $ports} {
            set name ${node}_$tag
        } elseif {$node eq "phase_flag"} {
            set name flag_$tag
        } elseif {[dict exists $renamed $instance]} {
            set name xfix_$tag.[dict get $renamed $instance][string range $node [string length $instance] end]
        } else {
            set name xfix_$tag.$node
        }
        lappend pairs "v($name)=[format %.8g $value]"
    }
    return [state_lines $pairs]
}

# Detector gain with vctrl free at a band's code and lock point
# Each copy of the detector fixture starts in the equilibrium's state and
# meets one reference cycle at the settled offset, then two at an error
# about it. The mean of the two, which cancels the halvers' even-odd
# pattern, gives a point of net charge against error, and the slope of the
# points over the mean DC current is the gain. Copies run one a deck, as
# every copy's edges would cut the others' time steps.
set gain_errors {-20e-12 -10e-12 10e-12 20e-12}
set gain_first_edge 2e-9
proc detector_gain {band offset start blocks} {
    global gain_errors gain_first_edge reference_period feedback_lead vdd dir
    set ref_edges {}
    foreach cycle {0 1 2} {
        lappend ref_edges [expr {$gain_first_edge + $cycle * $reference_period}]
    }
    set stop [expr {[lindex $ref_edges end] + $reference_period / 2 + 0.1e-9}]
    set half_period [expr {0.5e12 / ([band_value $band ratio] / $reference_period)}]
    set bits {}
    foreach bit {2 1 0} {
        lappend bits "vicp$bit icp$bit 0 [level [expr {([band_value $band pump_code] >> $bit) & 1}]]"
    }
    set points {}
    foreach error $gain_errors {
        set tag g[string map {- m} [expr {round($error * 1e12)}]]
        set fb_edges {}
        foreach edge $ref_edges cycle {0 1 2} {
            lappend fb_edges [expr {$edge + $offset + ($cycle ? $error : 0) - $feedback_lead}]
        }
        set table [file join $dir ${band}_gain_$tag.dat]
        set deck "* detector gain, $band band, [expr {round($error * 1e12)}] ps about the offset
[sim::includes stdcells]
.include \"[file join $sim::root spice pump_fixture.spice]\"
vdd vdd 0 {vdd}
ven en_bias 0 {vdd}
vloop_open loop_open 0 0
vclear lock_clear 0 0
[join $bits \n]
vref ref_source 0 pwl([clock_points $ref_edges {{vdd}} 0])
vfb fb_source_$tag 0 pwl([clock_points $fb_edges 0 {{vdd}}])
xfix_$tag ref_source fb_source_$tag lock_clear icp2 icp1 icp0 loop_open en_bias
+ ref_pfd_$tag fb_pfd_$tag up_$tag up_b_$tag dn_$tag dn_b_$tag vctrl_$tag flag_$tag vdd vdd vdd vdd 0 pump_fixture
[fixture_state $start $tag]
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 1p [format %.6gn [expr {$stop * 1e9}]] 0 10p
let ${tag}_ref = v(ref_pfd_$tag)
let ${tag}_fb = v(fb_pfd_$tag)
let ${tag}_vctrl = v(vctrl_$tag)
let ${tag}_vzero = v(xfix_$tag.xlf.vzero)
wrdata $table ${tag}_ref ${tag}_fb ${tag}_vctrl ${tag}_vzero
.endc
.end
"
        sim::run ${band}_gain_$tag $deck
        set figures [python_values -m model.pump cycles --table $table --tags $tag --vdd $vdd \
            --c1 [sim::value $blocks c1_$band] --c2 [sim::value $blocks c2_fixture] \
            --period [expr {$reference_period * 1e9}] --half $half_period --cycles 3]
        set measured 0.0
        set charge 0.0
        foreach cycle {1 2} {
            set measured [expr {$measured + 0.5e-12 * [sim::value $figures ${tag}_error_ps_$cycle]}]
            set charge [expr {$charge + 0.5e-15 * [sim::value $figures ${tag}_charge_fc_$cycle]}]
        }
        puts [format "%s band, %+.0f ps: error %+.2f ps, net charge %+.3f fC a cycle" $band [expr {$error * 1e12}] \
            [expr {$measured * 1e12}] [expr {$charge * 1e15}]]
        lappend points $measured $charge
    }

    # Least-squares slope of charge against error
    set count [expr {[llength $points] / 2}]
    set mean_error 0.0
    set mean_charge 0.0
    foreach {error charge} $points {
        set mean_error [expr {$mean_error + $error / $count}]
        set mean_charge [expr {$mean_charge + $charge / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach {error charge} $points {
        set sxx [expr {$sxx + ($error - $mean_error) ** 2}]
        set sxy [expr {$sxy + ($error - $mean_error) * ($charge - $mean_charge)}]
    }
    set slope [expr {$sxy / $sxx}]
    set current [expr {0.5 * ([sim::value $blocks icp_up_$band] + [sim::value $blocks icp_dn_$band])}]
    if {$slope <= 0} {
        sim::fail "$band band: the net charge does not rise with a late feedback edge"
    }
    return [expr {$slope / $current}]
}

# Run a Python step whose figures the bench reads but does not print
proc python_values {args} {
    if {[catch {exec -ignorestderr python3 {*}$args 2>@1} output]} {
        sim::fail "python3 $args failed: $output"
    }
    return [sim::values $output]
}

# Parameters of one band for the model
proc band_parameters {band search lock blocks wire state detector_gain} {
    lassign $search code f_preset bank_step
    lassign $lock lock_vctrl gain load
    set up [sim::value $blocks icp_up_$band]
    set dn [sim::value $blocks icp_dn_$band]
    if {$up <= 0 || $dn <= 0} {
        sim::fail "$band band: pump currents up [format %.3g $up] A and dn [format %.3g $dn] A are not both positive"
    }
    sim::figure ${band}_code $code %d
    sim::figure ${band}_f_preset_mhz [expr {$f_preset / 1e6}] %.3f
    sim::figure ${band}_bank_step_mhz [expr {$bank_step / 1e6}] %.3f
    sim::figure ${band}_lock_vctrl_v $lock_vctrl %.5f
    sim::figure ${band}_kvco_mhz_per_v [expr {$gain / 1e6}] %.1f
    sim::figure ${band}_vctrl_load_pf [expr {($load + $wire) * 1e12}] %.4f
    sim::figure ${band}_icp_up_ua [expr {$up * 1e6}] %.3f
    sim::figure ${band}_icp_dn_ua [expr {$dn * 1e6}] %.3f
    sim::figure ${band}_filter_r_kohm [expr {[sim::value $blocks r_$band] / 1e3}] %.4f
    sim::figure ${band}_filter_c1_pf [expr {[sim::value $blocks c1_$band] * 1e12}] %.3f
    sim::figure ${band}_filter_c2_pf [expr {[sim::value $blocks c2_$band] * 1e12}] %.4f
    sim::figure ${band}_reset_pulse_ps [expr {[dict get $state reset_pulse_s] * 1e12}] %.1f
    sim::figure ${band}_offset_ps [expr {[dict get $state offset_s] * 1e12}] %.3f
    sim::figure ${band}_detector_gain $detector_gain %.4f
    return [dict create \
        ratio [band_value $band ratio] code $code lock_vctrl_v $lock_vctrl kvco_hz_per_v $gain \
        f_preset_hz $f_preset icp_up_a $up icp_dn_a $dn \
        r_ohm [sim::value $blocks r_$band] c1_f [sim::value $blocks c1_$band] c2_f [sim::value $blocks c2_$band] \
        c_load_f [expr {$load + $wire}] reset_pulse_s [dict get $state reset_pulse_s] \
        offset_s [dict get $state offset_s] detector_gain $detector_gain bank_step_hz $bank_step]
}

set wire [wire_load]

# Equilibrium alone, for design runs: the loop band from its lock point
if {$stage eq "equilibrium"} {
    set band $loop_band
    lassign [dict get $locks $band] lock_vctrl gain load
    set table [accumulator_points [dict get $searches $band] [dict get $locks $band]]
    set state [equilibrium equilibrium $band $table $load $wire $lock_vctrl [list [expr {$gain_first_edge + 20e-12}]]]
    sim::figure bench_seconds [expr {([clock milliseconds] - $started) / 1000.0}] %.0f
    exit 0
}

if {$stage eq "settle"} {
    set band $loop_band
    set search [dict get $searches $band]
    set lock [dict get $locks $band]
    lassign $search code f_preset
    lassign $lock lock_vctrl gain load
    set wire [wire_load]
    set table [accumulator_points $search $lock 1]

    # Place the accumulator so that its first fb edge meets the first ref
    # edge at the detector late by settle_error
    # Its phase must start in the low half of a cycle, because the code
    # model's first edge is always a rising one.
    set fb_frequency [expr {[accumulator_frequency $table $preset] / [band_value $band ratio]}]
    set first_ref 3e-9
    set first_fb [expr {$first_ref + $settle_error - $feedback_lead}]
    set phase [expr {1 - $fb_frequency * $first_fb}]
    if {$phase < 0.02 || $phase > 0.48} {
        sim::fail "the accumulator's start phase [format %.3f $phase] is outside its low half"
    }
    set ref_edges {}
    for {set cycle 0} {$cycle < $settle_cycles + 1} {incr cycle} {
        lappend ref_edges [expr {$first_ref + $cycle * $reference_period}]
    }
    set stop [expr {[lindex $ref_edges end] + $reference_period / 2}]

    # Run in parts until the measure finds lock held for settle_hold cycles
    set data [file join $dir settle.dat]
    sim::open_session settle [settle_deck "settling from the preset" $band $table $phase $load $wire $ref_edges \
        $preset {v(ref_pfd) v(fb_pfd) v(vctrl) v(xfilter.vzero) v(up) v(dn)}]
    sim::send "set wr_singlescale"
    sim::send "set wr_vecnames"
    set points $settle_chunk_points
    sim::send "stop after $points"

    # The code model makes ngspice lower trtol from 7 to 1 for the whole deck.
    # That is kept, because trtol 7 moved the errors by up to 8 ps, and the
    # 50 ps step limit keeps them within 0.7 ps of a run limited to 10 ps.
    sim::send "tran 10p [format %.6gn [expr {$stop * 1e9}]] 0 50p"
    while {1} {
        set values {}
        sim::send "let ref = v(ref_pfd)"
        sim::send "let fb = v(fb_pfd)"
        sim::send "let vzero = v(xfilter.vzero)"
        sim::send "wrdata $data ref fb vctrl vzero up dn"
        set reached [sim::ask "time\[length(time) - 1\]"]
        if {$reached > $first_ref + ($settle_hold + 12) * $reference_period} {
            set values [settle_progress $data]
        }
        if {[dict size $values]} {
            puts [format "settling: %d cycles, error %.2f ps, vctrl %.5f V, held %d cycles" \
                [expr {int([sim::value $values settle_run_cycles])}] [sim::value $values settle_final_error_ps] \
                [sim::value $values settle_final_vctrl_v] [expr {int([sim::value $values settle_held_cycles])}]]
            flush stdout

            # Stop once settled, locked or not: a loop that has settled
            # outside the hold window stays there
            if {[sim::value $values settle_locked] == 1} {
                break
            }
            if {[sim::value $values settle_held_cycles] >= $settle_hold
                    && abs([sim::value $values settle_vzero_drift_mv]) <= $settle_drift_mv} {
                puts "settling: settled outside the hold window"
                break
            }
        }
        if {$reached > $stop - $reference_period / 4} {
            break
        }
        incr points $settle_chunk_points
        sim::send "stop after $points"
        sim::send "resume"
    }
    sim::close_session
    set split(settle) [clock milliseconds]

    # Settling figures and the model from the same start
    set record [file join $dir settle_run.json]
    set values [python_step "the settling measure" -m model.measure settle --table $data --vdd $vdd --run-json $record]
    sim::figure settle_code $code %d
    sim::figure settle_lock_vctrl_v $lock_vctrl %.5f
    sim::figure settle_kvco_mhz_per_v [expr {$gain / 1e6}] %.1f
    sim::figure settle_f_preset_mhz [expr {$f_preset / 1e6}] %.3f
    sim::figure settle_run_s [expr {($split(settle) - $split(blocks)) / 1000.0}] %.1f

    # Measure the detector gain as the loop stage does: the band's
    # equilibrium from the lock point, then the detector fixture's copies
    # from its state. The settling run keeps too few nodes to start them.
    set state [equilibrium equilibrium $band $table $load $wire $lock_vctrl [list [expr {$gain_first_edge + 20e-12}]]]
    set split(equilibrium) [clock milliseconds]
    set detector_gain [detector_gain $band [dict get $state offset_s] [lindex [dict get $state states] 0] $blocks]
    set split(gain) [clock milliseconds]
    sim::figure settle_detector_gain $detector_gain %.4f
    sim::figure time_equilibrium_s [expr {($split(equilibrium) - $split(settle)) / 1000.0}] %.1f
    sim::figure time_gain_s [expr {($split(gain) - $split(equilibrium)) / 1000.0}] %.1f

    # The model takes the run's own settled offset and reset pulse, so it
    # settles to the same error
    set up [sim::value $blocks icp_up_$band]
    set dn [sim::value $blocks icp_dn_$band]
    dict set parameters $band [dict create \
        ratio [band_value $band ratio] code $code lock_vctrl_v $lock_vctrl kvco_hz_per_v $gain \
        f_preset_hz $f_preset icp_up_a $up icp_dn_a $dn \
        r_ohm [sim::value $blocks r_$band] c1_f [sim::value $blocks c1_$band] c2_f [sim::value $blocks c2_$band] \
        c_load_f [expr {$load + $wire}] reset_pulse_s [expr {[sim::value $values settle_reset_pulse_ps] * 1e-12}] \
        offset_s [expr {[sim::value $values settle_final_error_ps] * 1e-12}] detector_gain $detector_gain]
    set parameter_path [file join $dir parameters_settle.json]
    write_parameters $parameter_path $sim::corner $parameters
    python_step "the settling model" -m model.loop settle --params $parameter_path --band $band --run $record
    sim::figure time_blocks_s [expr {($split(blocks) - $started) / 1000.0}] %.1f
    sim::figure bench_seconds [expr {([clock milliseconds] - $started) / 1000.0}] %.0f
    exit 0
}

# Reference spur in lock at 7.5 GHz, from the loop's own equilibrium
# The equilibrium deck runs from the lock point with vctrl free and nothing
# held, so every sample settles with its own mismatch. Once the error and
# vzero slopes pass the equilibrium's limits, the same run goes on through
# a lead-in and a window of whole, even reference cycles that start half a
# period before an edge, where both switches are idle. An observer
# integrates the accumulator's phase lead for the cross-check; it drives
# nothing. It leaks with a 10 ns time constant, so a small vctrl offset
# settles the node before the window instead of ramping it, and the
# measure divides its known gain out (0.992 at 125 MHz). A 100 ns leak
# left its start-up tail in the window, 18 dB over its floor at slow.
set spur_observer_tau 10e-9
set spur_lead_in_cycles 2
set spur_window_cycles 12
set spur_slope_limit 0.1

proc spur_stage {band search lock blocks wire} {
    global reference_period feedback_lead dir vdd equilibrium_limit equilibrium_fit equilibrium_chunk_points \
        equilibrium_error_drift equilibrium_vzero_drift spur_lead_in_cycles spur_window_cycles spur_slope_limit \
        spur_observer_tau
    lassign $lock lock_vctrl gain load
    set table [accumulator_points $search $lock]
    set started [clock milliseconds]

    # Accumulator phase, which must start in the low half of a cycle
    set fb_frequency [expr {[accumulator_frequency $table $lock_vctrl] / [band_value $band ratio]}]
    set first_ref 3e-9
    set phase [expr {1 - $fb_frequency * ($first_ref - $feedback_lead)}]
    if {$phase < 0.02 || $phase > 0.48} {
        sim::fail "the accumulator's start phase [format %.3f $phase] is outside its low half"
    }
    set limit [expr {$equilibrium_limit + $spur_lead_in_cycles + $spur_window_cycles + 1}]
    set ref_edges {}
    for {set cycle 0} {$cycle <= $limit} {incr cycle} {
        lappend ref_edges [expr {$first_ref + $cycle * $reference_period}]
    }
    set stop [expr {[lindex $ref_edges end] + $reference_period / 2}]

    # Equilibrium deck with the phase observer
    set f_lock [target_hz $band]
    set observer "blead 0 lead i = (v(vctrl) - $lock_vctrl) * [format %.8g [expr {$gain * 1e3 / $f_lock}]]\n"
    append observer "clead lead 0 1n\nrlead lead 0 [format %.6g [expr {$spur_observer_tau / 1e-9}]]\n.ic v(lead)=0\n"
    set deck [settle_deck "reference spur from the lock point" $band $table $phase $load $wire $ref_edges \
        $lock_vctrl {v(ref_pfd) v(fb_pfd) v(vctrl) v(xfilter.vzero) v(up) v(dn) v(lead)}]
    if {![regsub {\.end\n$} $deck "$observer.end\n" deck]} {
        sim::fail "the equilibrium deck has no .end line"
    }

    # Run in parts until settled, then on to the window's end
    set data [file join $dir spur.dat]
    set columns {ref fb vctrl vzero up dn lead}
    sim::open_session spur $deck
    sim::send "set wr_singlescale"
    sim::send "set wr_vecnames"
    set points $equilibrium_chunk_points
    sim::send "stop after $points"
    sim::send "tran 10p [format %.6gn [expr {$stop * 1e9}]] 0 50p"
    set window_start ""
    while {1} {
        sim::send "let ref = v(ref_pfd)"
        sim::send "let fb = v(fb_pfd)"
        sim::send "let vzero = v(xfilter.vzero)"
        sim::send "wrdata $data [join $columns]"
        set reached [sim::ask "time\[length(time) - 1\]"]
        if {$window_start ne ""} {
            if {$reached >= $window_stop} {
                break
            }
        } elseif {$reached > $first_ref + 2 * $equilibrium_fit * $reference_period} {
            set values [python_values -m model.measure equilibrium --table $data --vdd $vdd \
                --cycles $equilibrium_fit --columns time,ref,fb,vctrl,vzero,up,dn]
            puts [format "spur: %d cycles, offset %.3f ps, error %+.4f ps and vzero %+.3f uV a cycle" \
                [expr {int([sim::value $values eq_cycles])}] [sim::value $values eq_offset_ps] \
                [sim::value $values eq_error_drift_ps] [sim::value $values eq_vzero_drift_uv]]
            flush stdout
            if {abs([sim::value $values eq_error_drift_ps]) < $equilibrium_error_drift
                    && abs([sim::value $values eq_vzero_drift_uv]) < $equilibrium_vzero_drift} {
                set settled $values
                foreach edge $ref_edges {
                    if {$edge > $reached} {
                        break
                    }
                }
                set index [expr {[lsearch -exact $ref_edges $edge] + $spur_lead_in_cycles}]
                set window_start [expr {[lindex $ref_edges $index] - $reference_period / 2}]
                set window_stop [expr {$window_start + $spur_window_cycles * $reference_period + 0.1e-9}]
                if {$window_stop > $stop} {
                    break
                }
                puts [format "spur: settled, window from %.3f ns" [expr {$window_start * 1e9}]]
                flush stdout
            }
        }
        if {$reached > $stop - $reference_period / 4} {
            break
        }
        incr points $equilibrium_chunk_points
        sim::send "stop after $points"
        sim::send "resume"
    }
    sim::close_session
    if {$window_start eq "" || $reached < $window_stop} {
        sim::fail "$band band: no equilibrium and window within $limit cycles"
    }

    sim::figure kvco_mhz_per_v [expr {$gain / 1e6}] %.1f
    sim::figure lock_vctrl_v $lock_vctrl %.5f
    sim::figure vctrl_load_pf [expr {($load + $wire) * 1e12}] %.4f
    sim::figure icp_ua [expr {0.5e6 * ([sim::value $blocks icp_up_$band] + [sim::value $blocks icp_dn_$band])}] %.3f
    sim::figure spur_equilibrium_cycles [sim::value $settled eq_cycles] %d
    sim::figure spur_equilibrium_error_drift_ps [sim::value $settled eq_error_drift_ps] %.4f
    sim::figure spur_equilibrium_vzero_drift_uv [sim::value $settled eq_vzero_drift_uv] %.3f
    sim::figure spur_equilibrium_offset_ps [sim::value $settled eq_offset_ps] %.3f
    sim::figure time_spur_run_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f

    set figures [python_step "the spur measurement" -m model.spur figures --table $data \
        --kvco $gain --reference-hz [expr {1 / $reference_period}] --ratio [band_value $band ratio] \
        --start-ns [format %.6f [expr {$window_start * 1e9}]] --cycles $spur_window_cycles --vdd $vdd \
        --c1 [sim::value $blocks c1_$band] --lead-tau-ns [expr {$spur_observer_tau * 1e9}]]

    # Judge settling by the error's slope over the window
    set slope [expr {[sim::value $figures error_drift_ps] / $spur_window_cycles}]
    sim::figure spur_settle_slope_ps $slope %.4f
    if {abs($slope) > $spur_slope_limit} {
        sim::fail "the phase error moves [format %.3f $slope] ps a cycle over the spur's window"
    }

    # Compare both estimates only above their numerical floor (model.spur)
    if {[sim::value $figures ref_spur_compared] == 1
            && abs([sim::value $figures ref_spur_dbc] - [sim::value $figures ref_spur_phase_dbc]) > 1.0} {
        sim::fail "the reference spur from vctrl and from the integrated phase differ by more than 1 dB"
    }
}

if {$stage eq "spur"} {
    spur_stage $loop_band [dict get $searches $loop_band] [dict get $locks $loop_band] $blocks $wire
    set split(spur) [clock milliseconds]
    sim::figure time_blocks_s [expr {($split(blocks) - $started) / 1000.0}] %.1f
    sim::figure time_spur_s [expr {($split(spur) - $split(blocks)) / 1000.0}] %.1f
    sim::figure bench_seconds [expr {([clock milliseconds] - $started) / 1000.0}] %.0f
    exit 0
}

# Each band's equilibrium, its detector gain and its parameters for the model
if {$stage eq "model"} {
    set parameters {}
    foreach band $measured_bands {
        lassign [dict get $locks $band] lock_vctrl gain load
        set table [accumulator_points [dict get $searches $band] [dict get $locks $band]]
        set lead [expr {$gain_first_edge + 20e-12}]
        set state [equilibrium ${band}_equilibrium $band $table $load $wire $lock_vctrl [list $lead]]
        set detector_gain [detector_gain $band [dict get $state offset_s] [lindex [dict get $state states] 0] $blocks]
        dict set parameters $band [band_parameters $band [dict get $searches $band] [dict get $locks $band] \
            $blocks $wire $state $detector_gain]
    }
    set split(equilibrium) [clock milliseconds]
}

# Time split of the bench, in seconds
proc print_split {names} {
    global started split
    set last $started
    foreach name $names {
        sim::figure time_${name}_s [expr {($split($name) - $last) / 1000.0}] %.1f
        set last $split($name)
    }
    sim::figure bench_seconds [expr {([clock milliseconds] - $started) / 1000.0}] %.0f
}

if {$stage eq "model"} {
    sim::figure phase_window_ps [expr {$phase_window * 1e12}] %.1f
    foreach band $measured_bands {
        dict set parameters $band phase_window_s $phase_window
    }
    set parameter_path [file join $dir parameters.json]
    write_parameters $parameter_path $sim::corner $parameters
    python_step "the phase-domain model" -m model.loop figures --params $parameter_path
    set split(model) [clock milliseconds]
    print_split {blocks equilibrium model}
    exit 0
}

# Ports of the pll level, in order, from its subcircuit line
proc pll_ports {} {
    set text [sim::read [file join $sim::root spice pll.spice]]
    if {![regexp -nocase {(?n)^\.subckt\s+pll\s+(.*(?:\n\+.*)*)} $text -> ports]} {
        sim::fail "spice/pll.spice has no pll subcircuit"
    }
    return [regexp -all -inline {[^\s+]+} $ports]
}

# Whole PLL with its logic outputs tied at a code
# Every port of the pll level must have a net here, so a new port fails
# the bench until it is given one.
proc pll_deck {title band code} {
    global pll_connections
    set logic_nets {band bank4 bank3 bank2 bank1 bank0 icp2 icp1 icp0 en_bias en_low en_high}
    set deck [deck_start $title]
    append deck "\nvsupply vdd 0 {vdd}\n[logic_levels $band $code]\n"
    set nets {}
    foreach port [pll_ports] {
        if {$port in $logic_nets} {
            lappend nets $port
        } elseif {[dict exists $pll_connections $port]} {
            lassign [dict get $pll_connections $port] net line
            lappend nets $net
            if {$line ne ""} {
                append deck "$line\n"
            }
        } else {
            sim::fail "pll port $port has no connection in the loop bench"
        }
    }
    append deck "xpll [join $nets] pll\n"
    append deck "rsource ref_source ref_pin 50\n"
    return $deck
}

# Reference edges: a PWL with 40 ps ramps behind the source resistance
proc reference_source {edges} {
    global vdd reference_period
    set ramp 40e-12
    set points [list "0 0"]
    foreach edge $edges {
        set rise [expr {max($edge - $ramp / 2, 1e-12)}]
        set fall [expr {$rise + $reference_period / 2}]
        foreach {time high} [list $rise 0 [expr {$rise + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0] {
            lappend points [format "%.6gp %g" [expr {$time * 1e12}] $high]
        }
    }
    return "vreference ref_source 0 pwl([join $points " "])"
}

# Rising edges of a rail-to-rail column
proc edges {path column} {
    global vdd
    set handle [open $path r]
    gets $handle header
    set names [regexp -all -inline {\S+} $header]
    set index [lsearch -exact $names $column]
    if {$index < 0} {
        sim::fail "$path has no column $column"
    }
    set found {}
    set last_time ""
    set half [expr {$vdd / 2}]
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        set time [lindex $fields 0]
        set value [lindex $fields $index]
        if {$last_time ne "" && $last_value < $half && $value >= $half} {
            lappend found [expr {$last_time + ($time - $last_time) * ($half - $last_value) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    close $handle
    return $found
}

# Fit the feedback edges after the warm-up to a straight line
# Returns the time of the first edge after the warm-up and the period.
proc fit_phase {fb_edges} {
    global warmup
    set kept {}
    foreach edge $fb_edges {
        if {$edge > $warmup} {
            lappend kept $edge
        }
    }
    set count [llength $kept]
    if {$count < 3} {
        sim::fail "too few feedback edges after the warm-up"
    }
    set mean_index [expr {($count - 1) / 2.0}]
    set mean_time [expr {[tcl::mathop::+ {*}$kept] / $count}]
    set covariance 0
    set variance 0
    set index 0
    foreach edge $kept {
        set covariance [expr {$covariance + ($index - $mean_index) * ($edge - $mean_time)}]
        set variance [expr {$variance + ($index - $mean_index) ** 2}]
        incr index
    }
    set period [expr {$covariance / $variance}]
    return [list [expr {$mean_time - $mean_index * $period}] $period]
}

# Closed loop at 7.5 GHz from lock
set band $loop_band
set ratio [band_value $band ratio]
set code [lindex [dict get $searches $band] 0]
set lock_vctrl [lindex [dict get $locks $band] 0]

# Whole PLL with vctrl held and the pump open
# With loop_open high the pump's sources are off and its switch ties vctrl
# to the preset, so the holding source takes only a steady current and the
# charge that the varactors push onto vctrl while the tank's amplitude builds.
proc held_run {name title vctrl_value edges stop measures} {
    global band code dir step
    set deck [pll_deck $title $band $code]
    regsub {(?n)^vloop_open loop_open 0 0$} $deck "vloop_open loop_open 0 {vdd}" deck
    append deck "vhold vctrl 0 $vctrl_value\n[reference_source $edges]\n"
    append deck "[kick xpll.]\n"
    append deck ".ic v(xpll.xfilter.vzero)=$vctrl_value\n"
    append deck "[idle_detector xpll.xpfd.]\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran $step [format %.4gn [expr {$stop * 1e9}]]\n"
    append deck "[join $measures \n]\n"
    append deck "let fb = v(xpll.fb_pfd)\nlet ref = v(xpll.ref_pfd)\nlet hold = i(vhold)\n"
    append deck "wrdata [file join $dir $name.dat] fb ref hold\n.endc\n.end\n"
    set values [sim::values [sim::run $name $deck]]
    return [list [edges [file join $dir $name.dat] fb] [edges [file join $dir $name.dat] ref] $values]
}

# Feedback edges of the whole PLL with vctrl held
# This run gives the fb edges that the reference meets before the window,
# the fb period and the delay from the reference source to the detector
# input. It runs a reference period past the window's earliest edge, and
# the pump's charge goes into the held vctrl, so the edges do not depend on
# where the reference lies.
set phase_stop [expr {$settled + $reference_period + 1e-9}]
set probe_edges {}
for {set edge 1e-9} {$edge < $phase_stop - 1e-9} {set edge [expr {$edge + $reference_period}]} {
    lappend probe_edges $edge
}
set held_vctrl $lock_vctrl
lassign [held_run phase "feedback edges with vctrl held" $held_vctrl $probe_edges $phase_stop {}] phase_edges pin_edges
set split(phase) [clock milliseconds]
if {[llength $pin_edges] != [llength $probe_edges]} {
    sim::fail "[llength $pin_edges] reference edges at the detector for [llength $probe_edges] source edges"
}
set pin_delay [expr {([tcl::mathop::+ {*}$pin_edges] - [tcl::mathop::+ {*}$probe_edges]) / [llength $pin_edges]}]

# Start-up charge of the varactors, read after the warm-up
set startup [python_values -m model.measure charge --table [file join $dir phase.dat] --column hold \
    --from-ns [expr {$warmup * 1e9}] --to-ns [expr {($phase_stop - 0.1e-9) * 1e9}]]
set startup_charge [expr {[sim::value $startup startup_charge_fc] * 1e-15}]
set startup_lag [expr {[sim::value $startup startup_lag_ns] * 1e-9}]
sim::figure tran_startup_charge_fc [expr {$startup_charge * 1e15}] %.3f
sim::figure tran_startup_lag_ns [expr {$startup_lag * 1e9}] %.3f

# Feedback phase of the held whole PLL, and the lock point corrected by it
# The fit takes the edges after the warm-up, while the tank's frequency
# still falls slowly, and the correction is always made.
lassign [fit_phase $phase_edges] first_edge period
set error [expr {$period / $reference_period - 1}]
puts [format "whole PLL: vctrl %.5f V, feedback period %.5f ns, error %.2e, reference at the detector %.2f ps after its source" \
    $held_vctrl [expr {$period * 1e9}] $error [expr {$pin_delay * 1e12}]]
if {abs($error) > 2e-3} {
    sim::fail "the whole PLL runs [format %.2e $error] off the oscillator alone"
}
set lock_vctrl [expr {$held_vctrl + $error * [target_hz $band] / [lindex [dict get $locks $band] 1]}]
set scale [expr {$reference_period / $period}]
sim::figure tran_bank_code $code %d
sim::figure tran_lock_vctrl_v $lock_vctrl %.5f
sim::figure tran_held_period_error $error %.3e

# Window of the run
# The first counted cycle starts a nanosecond before the window's first
# reference edge, which comes once the tank has warmed up for settled.
set phase [expr {$first_edge * $scale}]
set phase [expr {$phase - floor($phase / $reference_period) * $reference_period}]
set first [expr {int(ceil(($settled + 1e-9 - $phase) / $reference_period))}]
set window_edge [expr {$phase + $first * $reference_period}]
set pll_lead [expr {[lindex $phase_edges 0] * $scale - $pin_delay}]
if {$pll_lead <= 0} {
    sim::fail "the first feedback edge comes before the reference can meet it"
}

# Equilibrium of the loop's blocks with the accumulator scaled to the whole
# PLL, read for the whole PLL's start and for the detector fixture's
lassign [dict get $locks $band] - gain load
set wire [wire_load]
set table {}
foreach {vctrl frequency} [accumulator_points [dict get $searches $band] [dict get $locks $band]] {
    lappend table $vctrl [expr {$frequency * $scale}]
}
set state [equilibrium equilibrium $band $table $load $wire $lock_vctrl [list $pll_lead [expr {$gain_first_edge + 20e-12}]]]
set offset [dict get $state offset_s]
set split(equilibrium) [clock milliseconds]
set detector_gain [detector_gain $band $offset [lindex [dict get $state states] 1] $blocks]
set parameters [dict create $band [band_parameters $band [dict get $searches $band] [dict get $locks $band] \
    $blocks $wire $state $detector_gain]]
set split(gain) [clock milliseconds]

# Reference edges
# Before the window each reference edge meets its feedback edge from the
# held run, rescaled to the corrected frequency, moved by the equilibrium's
# offset, so the loop starts where it rests. From the window on the edges
# follow the fitted feedback phase at the reference period, 20 ps early.
set reference_edges {}
foreach edge $phase_edges {
    set edge [expr {$edge * $scale}]
    if {$edge < $window_edge - $reference_period / 2} {
        lappend reference_edges [expr {$edge - $offset - $pin_delay}]
    }
}
if {[llength $reference_edges] < $first} {
    sim::fail "[llength $reference_edges] feedback edges before the window, $first expected"
}
for {set cycle $first} {$cycle < $first + $cycles} {incr cycle} {
    lappend reference_edges [expr {$phase + $cycle * $reference_period - $offset - $pin_delay - $step_error}]
}
set window_start [expr {$window_edge - 1e-9}]
set stop [expr {[lindex $reference_edges end] + 1e-9}]
puts [format "window starts at %.4f ns" [expr {$window_start * 1e9}]]

# Close the loop with the phase step, every node of the loop's blocks and
# halvers in the equilibrium's state
# vctrl starts low by the varactors' start-up charge over the capacitance
# on vctrl at the tank's full swing, so that it reaches its equilibrium as
# the amplitude settles. While vctrl is low the filter's resistor returns
# part of that charge from vzero, which the start takes out too: the
# charge's lag over R C2 to first order.
set shunt [expr {[dict get $parameters $band c2_f] + [dict get $parameters $band c_load_f]}]
set leak [expr {$startup_lag / ([dict get $parameters $band r_ohm] * $shunt)}]
if {$leak >= 0.5} {
    sim::fail "the varactors' start-up charge comes too late against R C2 to be taken out at the start"
}
set vctrl_start [expr {[dict get [lindex [dict get $state states] 0] vctrl] - $startup_charge / $shunt / (1 - $leak)}]
sim::figure tran_vctrl_start_v $vctrl_start %.6f
set deck [pll_deck "40 reference cycles from the equilibrium with a phase step" $band $code]
append deck "[reference_source $reference_edges]\n"
append deck "[kick xpll.]\n"
append deck "[pll_state [lindex [dict get $state states] 0] $vctrl_start]\n"
append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
append deck "tran $step [format %.4gn [expr {$stop * 1e9}]]\n"
append deck "rusage all\n"
append deck "let ref = v(xpll.ref_pfd)\nlet fb = v(xpll.fb_pfd)\nlet osc_p = v(xpll.b_p)\nlet osc_n = v(xpll.b_n)\n"
append deck "let vzero = v(xpll.xfilter.vzero)\nlet supply = -i(vsupply)\n"
append deck "wrdata [file join $dir loop.dat] ref fb osc_p osc_n vctrl vzero supply\n.endc\n.end\n"
set loop_started [clock milliseconds]
set log [sim::run loop $deck]
set split(loop) [clock milliseconds]
set loop_seconds [expr {([clock milliseconds] - $loop_started) / 1000.0}]

# Split of the run's time, from ngspice's resource report
sim::figure loop_run_s $loop_seconds %.1f
foreach {name label} {
    loop_analysis_s "Transient analysis time" loop_load_s "Transient load time"
    loop_factor_s "Transient factor time" loop_solve_s "Transient solve time"
    loop_truncation_s "Transient trunc time" loop_timepoints "Transient timepoints"
    loop_iterations "Transient iterations" loop_rejected "Rejected timepoints"
} {
    if {![regexp -line "^$label\\s*=\\s*(\\S+)" $log -> value]} {
        sim::fail "no '$label' in the resource report of the loop run"
    }
    sim::figure $name $value %.6g
}

# Held cycles, sign, power, the cycles before the step and the state at it
set filter [dict get $parameters $band]
set run_path [file join $dir run.json]
set measured [python_step "the loop measurement" -m model.measure loop --table [file join $dir loop.dat] --vdd $vdd \
    --ratio $ratio --c1 [dict get $filter c1_f] --c2 [expr {[dict get $filter c2_f] + [dict get $filter c_load_f]}] \
    --cycles $cycles --start-ns [format %.4f [expr {$window_start * 1e9}]] \
    --step-ps [expr {$step_error * 1e12}] --lock-error-ps [expr {$offset * 1e12}] --run-json $run_path]
set drift [sim::value $measured tran_prestep_drift_ps]

# Model against the transistors, from the measured state, with the settled
# error of the cycles before the step as its offset
dict set parameters $band lock_vctrl_v $lock_vctrl
dict set parameters $band offset_s [expr {[sim::value $measured tran_prestep_offset_ps] * 1e-12}]
set comparison_path [file join $dir parameters_compare.json]
write_parameters $comparison_path $sim::corner $parameters
sim::figure model_offset_used_ps [expr {[dict get $parameters $band offset_s] * 1e12}] %.2f
python_step "the model comparison" -m model.loop compare --params $comparison_path --band $band --run $run_path
set split(compare) [clock milliseconds]
print_split {blocks phase equilibrium gain loop compare}

# The start must be the loop's own rest
if {abs($drift) > $prestep_drift_limit} {
    sim::fail "the cycles before the step move [format %.3f $drift] ps a cycle, more than $prestep_drift_limit"
}
