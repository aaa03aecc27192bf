# Closed-loop bench library

source [file join [file dirname [info script]] sim.tcl]

namespace eval pll {
    # Loop settings
    variable reference_period 4e-9
    variable preset 0.6
    variable vctrl_min 0.3
    variable vctrl_max 0.9

    # Bands as the logic sets them, with the reset value of each pump code
    # Each band takes 40 time steps an oscillator cycle. The trapezoidal rule
    # then moves the frequency by about 0.1%, which the lock-point search takes
    # out because it runs the same steps as the loop run. The gain estimate
    # only places the two points that measure the gain, and the bench fails
    # when the lock point falls outside them. The code step estimate only
    # places the search's second code, and a wrong one costs a point or two.
    variable bands {
        low  {ratio 16 band 0 en_low 1 en_high 0 pump_code 0 step 6.2p gain_estimate 550e6 code_step_estimate 18e6}
        high {ratio 30 band 1 en_low 0 en_high 1 pump_code 1 step 3.3p gain_estimate 900e6 code_step_estimate 25e6}
    }
    variable loop_band high

    # Oscillator points: a start from the operating point, the settled window
    # and the ramp that gives the vctrl load
    variable point_stop 5e-9
    variable ramp_start 5e-9
    variable ramp_stop 8e-9
    variable settle_from 2.5e-9

    # Phase window of the model's lock detector
    # The lock_window cell's window lies between 100 and 400 ps over the
    # corners and both directions (lock_window bench). The model's lock time
    # is the same at both ends (3.096 us at typ, model runs on the model
    # bench's parameters with 100, 169 and 400 ps), so the model takes 100 ps,
    # which flags the most cycles and gives the later lock, in place of a
    # detector run.
    variable phase_window 100e-12

    # Equilibrium of the drawn detector, pump, window, bias and filter
    # The rule and its limits, the cycles of each fit and the deck's chunks
    # (pll::rest)
    variable equilibrium_limit 400
    variable equilibrium_fit 30
    variable equilibrium_chunk_points 5000
    variable equilibrium_error_drift 0.05
    variable equilibrium_vzero_drift 2.0

    # Fine step of the judged cycles and the scatter they may show
    # At the coarse step of 50 ps the table holds points about 25 ps apart
    # across the 30 to 40 ps edges, and the settled error scatters 0.6 to
    # 1.1 ps rms about its trend.
    variable rest_fine_step 5p
    variable rest_fine_points 10000
    variable rest_fine_limit 150
    variable rest_scatter_limit 0.1e-12

    # Restart at the error of no net charge, and the first reference edge
    # of every rest deck, whose accumulator then starts in its low half
    variable rest_check 24
    variable rest_first_ref 2.5e-9

    # CPU account of the rest decks and names of their measures
    variable session_cpu 0.0
    variable measure_count 0

    # Nodes of the state: the blocks and halvers by their instances, and the
    # nets between them
    variable state_instances {xpfd xpump xwindow xfilter xbias xref_half xfb_half xref_buffer xfb_buffer}
    variable state_nets {up up_b dn dn_b vctrl iref_cp phase_flag ref_pfd fb_pfd clk_half fb_half}

    # Detector gain: errors about the settled offset, and the first edge
    variable gain_errors {-20e-12 -10e-12 10e-12 20e-12}
    variable gain_first_edge 2e-9

    # Run folder, supply and design-run stand-ins, from setup
    variable dir ""
    variable vdd ""
    variable behavioural {}
}

# Start a closed-loop bench
# Behavioural stand-ins are for design runs only; signoff always runs every
# block on transistors.
proc pll::setup {argv} {
    variable dir
    variable vdd
    variable behavioural
    set dir [sim::setup $argv {--behavioural ""}]
    set behavioural [split [sim::option --behavioural] ,]
    if {[info exists ::env(SIGNOFF_HEADER)] && [llength $behavioural]} {
        sim::fail "behavioural blocks are for design runs only"
    }
    set vdd [sim::vdd]
    return $dir
}


proc pll::band_value {band key} {
    variable bands
    return [dict get $bands $band $key]
}

proc pll::target_hz {band} {
    variable reference_period
    return [expr {[band_value $band ratio] / $reference_period}]
}

proc pll::deck_start {title} {
    variable behavioural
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

proc pll::level {on} {
    return [expr {$on ? "{vdd}" : 0}]
}

# Logic outputs as the logic leaves them in a band
proc pll::logic_levels {band code} {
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
proc pll::crossings {path column_a column_b} {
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
proc pll::inside {times from to} {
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

proc pll::frequency {times from to} {
    set kept [inside $times $from $to]
    return [expr {([llength $kept] - 1) / ([lindex $kept end] - [lindex $kept 0])}]
}

# Mean of a column over whole oscillator periods between two times, and the
# column's change over them
proc pll::period_average {path column times from to} {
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

proc pll::oscillator_circuit {title band} {
    variable ramp_start
    variable ramp_stop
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
    append deck "vcontrol vctrl 0 pwl(0 {vstart} $ramp_start {vstart} $ramp_stop {vend})\n"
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

proc pll::section {band} {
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
proc pll::search_deck {band with_step} {
    variable preset
    variable point_stop
    variable settle_from
    set deck [oscillator_circuit "bank search at the preset" $band]
    set middle [expr {0.5 * ($settle_from + $point_stop)}]
    set section [section $band]
    set fmt sim::time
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
  tran [band_value $band step] [{*}$fmt $point_stop]
  let osc = v(${section}_p) - v(${section}_n)
  meas tran first when osc=0 rise=1 from=[{*}$fmt $settle_from]
  meas tran second when osc=0 rise=2 from=[{*}$fmt $settle_from]
  meas tran early_end when osc=0 rise=last from=[{*}$fmt $settle_from] to=[{*}$fmt $middle]
  meas tran late_start when osc=0 rise=1 from=[{*}$fmt $middle]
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
proc pll::search_code {band {with_step 1}} {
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
proc pll::point_frequencies {paths {to ""}} {
    variable settle_from
    variable point_stop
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
proc pll::kick {prefix {size 0.002}} {
    variable behavioural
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
proc pll::idle_detector {prefix} {
    variable behavioural
    if {"pfd" in $behavioural} {
        return ""
    }
    set lines {}
    foreach flop {xup xdn} {
        lappend lines "v(${prefix}[sim::inner_net pfd $flop net5])=0 v(${prefix}[sim::inner_net pfd $flop net2])={vdd}"
    }
    return ".ic [join $lines " "]"
}

# Lock point, gain and vctrl load on the chosen code
# A point either side of the estimate gives the gain, and the lock point
# lies between them. The first point ramps to the second after 5 ns, so its
# frequency before the ramp and its load come from one transient, and the
# second point runs on its own deck. The load is the ramp's charge over
# whole oscillator periods, less the steady current before it, over the
# change of vctrl.
proc pll::lock_point {band code f_preset} {
    variable preset
    variable ramp_start
    variable ramp_stop
    variable settle_from
    variable point_stop
    variable dir
    set target [target_hz $band]
    set delta 0.025
    set centre [expr {$preset + ($target - $f_preset) / [band_value $band gain_estimate]}]
    set low [expr {$centre - $delta}]
    set high [expr {$centre + $delta}]
    set section [section $band]
    set paths {}
    foreach {name from to stop title} [list ramp $low $high [expr {$ramp_stop + 0.3e-9}] "oscillator gain and vctrl load" \
            lock $high $high $point_stop "oscillator gain at the lock point"] {
        set deck [oscillator_circuit $title $band]
        append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
        foreach bit {4 3 2 1 0} {
            append deck "alterparam bit$bit = [expr {($code >> $bit) & 1}]\n"
        }
        set path [file join $dir ${band}_$name.dat]
        append deck "alterparam vstart = $from\nalterparam vend = $to\nreset\n"
        append deck "tran [band_value $band step] [sim::time $stop]\n"
        append deck "let osc_p = v(${section}_p)\nlet osc_n = v(${section}_n)\nlet control = i(vcontrol)\n"
        append deck "wrdata $path osc_p osc_n vctrl control\n.endc\n.end\n"
        sim::run ${band}_$name $deck
        lappend paths $path
    }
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
proc pll::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?} $text -> mantissa suffix]} {
        sim::fail "cannot read the SPICE number $text"
    }
    set scale [expr {$suffix eq "" ? 1 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$mantissa * $scale}]
}

# Capacitance on vctrl inside the pll level besides the blocks
proc pll::wire_load {} {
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
proc pll::block_values {locks} {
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
proc pll::clock_points {edges high low} {
    variable reference_period
    set points [list "0 $low"]
    foreach edge $edges {
        foreach {time level} [list $edge $low [expr {$edge + 40e-12}] $high \
                [expr {$edge + $reference_period / 2}] $high [expr {$edge + $reference_period / 2 + 40e-12}] $low] {
            lappend points "[sim::time $time] $level"
        }
    }
    return [join $points " "]
}

# Reference edges of the whole PLL: a PWL with 40 ps ramps behind the source resistance
proc pll::reference_source {edges} {
    variable vdd
    variable reference_period
    set ramp 40e-12
    set points [list "0 0"]
    foreach edge $edges {
        set rise [expr {max($edge - $ramp / 2, 1e-12)}]
        set fall [expr {$rise + $reference_period / 2}]
        foreach {time high} [list $rise 0 [expr {$rise + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0] {
            lappend points "[sim::time $time] $high"
        }
    }
    return "vreference ref_source 0 pwl([join $points " "])"
}

# Pump code of a band as the logic drives it
proc pll::pump_code_lines {band} {
    set lines {}
    foreach bit {2 1 0} {
        lappend lines "vicp$bit icp$bit 0 [level [expr {([band_value $band pump_code] >> $bit) & 1}]]"
    }
    return [join $lines \n]
}

# Lead of the feedback source over the reference source that brings both
# edges to the phase detector's inputs together at the corner
# The feedback passes a kit inverter that the reference does not, and its
# delay moves by more than 20 ps between the corners, so a fixed lead would
# leave the errors of the detector runs far from a band's zero. The detector
# fixture with no lead runs three cycles, and the mean of the last two (the
# halvers' even-odd pattern cancels) gives the lead.
proc pll::path_lead {band} {
    variable reference_period
    variable vdd
    set edges {}
    foreach cycle {0 1 2} {
        lappend edges [expr {1e-9 + $cycle * $reference_period}]
    }
    set half [expr {$vdd / 2}]
    set from [sim::time [expr {[lindex $edges 1] - 1e-9}]]
    set stop [expr {[lindex $edges end] + $reference_period - 1e-9}]
    set deck "* phase detector paths, delay of the feedback path, $band band
[sim::includes stdcells]
.include \"[file join $sim::root spice pump_fixture.spice]\"
vdd vdd 0 {vdd}
ven en_bias 0 {vdd}
vloop_open loop_open 0 0
vclear lock_clear 0 0
[pump_code_lines $band]
vref ref_source 0 pwl([clock_points $edges {{vdd}} 0])
vfb fb_source 0 pwl([clock_points $edges 0 {{vdd}}])
xfix ref_source fb_source lock_clear icp2 icp1 icp0 loop_open en_bias
+ ref_pfd fb_pfd up up_b dn dn_b vctrl flag vdd vdd vdd vdd 0 pump_fixture
[idle_detector xfix.xpfd.]
.option method=trap klu
.control
tran 1p [sim::time $stop] 0 10p
"
    foreach node {ref fb} {
        foreach count {1 2} {
            append deck "meas tran ${node}${count} when v(${node}_pfd)=$half rise=$count from=$from\n"
        }
    }
    append deck ".endc\n.end\n"
    return [sim::feedback_lead [sim::values [sim::run lead $deck]] $reference_period]
}

# Search, lock point, pump currents, filter and feedback lead of the bands
# The bank step is measured only where the model needs it.
proc pll::measure_blocks {bands with_step} {
    set searches {}
    set locks {}
    set lock_vctrls {}
    foreach band $bands {
        set search_started [clock milliseconds]
        set search [search_code $band $with_step]
        lassign $search code f_preset
        dict set searches $band $search
        set lock_started [clock milliseconds]
        dict set locks $band [lock_point $band $code $f_preset]
        dict set lock_vctrls $band [lindex [dict get $locks $band] 0]
        sim::figure time_${band}_search_s [expr {($lock_started - $search_started) / 1000.0}] %.1f
        sim::figure time_${band}_lock_point_s [expr {([clock milliseconds] - $lock_started) / 1000.0}] %.1f
    }
    set blocks [block_values $lock_vctrls]
    set feedback_lead [path_lead [lindex $bands 0]]
    return [dict create searches $searches locks $locks blocks $blocks feedback_lead $feedback_lead]
}

proc pll::json_number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        sim::fail "parameter $value is not a finite number"
    }
    return [format %.10g $value]
}

proc pll::write_parameters {path corner parameters} {
    variable reference_period
    variable preset
    variable vctrl_min
    variable vctrl_max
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
proc pll::python_step {what args} {
    puts "running $what"
    flush stdout
    if {[catch {exec -ignorestderr python3 {*}$args 2>@1} output]} {
        sim::fail "$what failed: $output"
    }
    puts $output
    return [sim::values $output]
}

# Run a Python step whose figures the bench reads but does not print
proc pll::python_values {args} {
    if {[catch {exec -ignorestderr python3 {*}$args 2>@1} output]} {
        sim::fail "python3 $args failed: $output"
    }
    return [sim::values $output]
}

# Frequency points of the accumulator on the band's code, sorted by vctrl
# The two lock-point runs give the gain around lock. The preset's own run is
# added where it lies more than half their spacing outside them, so the
# start's frequency is measured too and no segment is shorter than that.
proc pll::accumulator_points {search lock {report 0}} {
    variable preset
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
proc pll::accumulator_frequency {table vctrl} {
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
# An empty save list keeps every node. A deck that starts from a state
# starts with the reference high until ref_fall.
proc pll::settle_deck {title band table phase c_load wire ref_edges start saves {state {}} {ref_fall ""}} {
    variable vdd
    set ratio [band_value $band ratio]
    set controls {}
    set frequencies {}
    foreach {vctrl frequency} $table {
        lappend controls [format %.6f $vctrl]
        lappend frequencies [format %.10g [expr {$frequency / $ratio}]]
    }
    set deck "* $title, $band band, fitted phase accumulator\n[sim::includes stdcells]\n"
    append deck "vdd vdd 0 {vdd}\nven en_bias 0 {vdd}\nvloop_open loop_open 0 0\nvclear lock_clear 0 0\n"
    append deck "[pump_code_lines $band]\n"
    set points [clock_points $ref_edges {{vdd}} 0]
    if {[llength $state]} {
        set points "0 {vdd} [sim::time $ref_fall] {vdd} [sim::time [expr {$ref_fall + 40e-12}]] 0[string range $points 3 end]"
    }
    append deck "vref ref_source 0 pwl($points)\nrref ref_source ref 50\n"
    append deck "aaccumulator vctrl fb_state accumulator\n"
    append deck ".model accumulator d_osc(cntl_array=\[$controls\] freq_array=\[$frequencies\] duty_cycle=0.5\n"
    append deck "+ init_phase=[format %.12g [expr {$phase * 360}]] rise_delay=1e-12 fall_delay=1e-12)\n"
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
    append deck "xpump up up_b dn dn_b vctrl icp2 icp1 icp0 loop_open iref_cp vdd 0 charge_pump\n"
    append deck "xfilter vctrl 0 loop_filter\n"

    # The oscillator's measured vctrl load and the pll level's wire
    append deck "cvco_load vctrl 0 [format %.6g $c_load]\ncwire_vctrl vctrl 0 [format %.6g $wire]\n"
    # The bias is left to the operating point, which sets it as the state
    # had it, because KLU takes no .ic on two of its nodes
    if {[llength $state]} {
        set pairs {}
        foreach {node value} $state {
            if {![string match xbias.* $node]} {
                lappend pairs "v($node)=[format %.10g $value]"
            }
        }
        append deck "[state_lines $pairs]\n"
    } else {
        append deck ".ic v(vctrl)=$start v(xfilter.vzero)=$start\n[idle_detector xpfd.]\n"
    }
    append deck ".option method=trap klu\n"
    if {[llength $saves]} {
        append deck ".save [join $saves]\n"
    }
    append deck ".end\n"
    return $deck
}

# Close the session and add ngspice's own CPU time to the stage's
proc pll::close_counted {} {
    variable session_cpu
    set name [dict get $sim::session name]
    sim::close_session
    set session_cpu [expr {$session_cpu + [sim::cpu_seconds $name]}]
}

# Nodes of the state that the run keeps: the blocks', the nets between
# them and any extra nodes asked for
proc pll::state_nodes {{extra {}}} {
    variable state_instances
    variable state_nets
    set nodes {}
    foreach line [sim::send "display"] {
        if {[regexp {^\s*(\S+)\s*:\s*voltage} $line -> node] && [string first # $node] < 0} {
            set node [string tolower $node]
            if {$node in $state_nets || $node in $extra
                    || [lindex [split $node .] 0] in $state_instances && [string first . $node] > 0} {
                lappend nodes $node
            }
        }
    }
    if {[llength $nodes] < 20} {
        sim::fail "only [llength $nodes] nodes of the blocks in the run"
    }
    return $nodes
}

# Node values at one time of the running session, as node value pairs
proc pll::read_state {nodes time} {
    set measures {}
    set index 0
    foreach node $nodes {
        lappend measures "meas tran state_[incr index] find v($node) at=[sim::time $time]"
    }
    set found [sim::values [join [sim::send [join $measures \n]] \n]]
    set state {}
    set index 0
    foreach node $nodes {
        lappend state $node [sim::value $found state_[incr index]]
    }
    return $state
}

# First fall of the accumulator's bridge output after a time; each measure
# takes a name of its own, because a failed one keeps its old value
proc pll::bridge_fall {after} {
    variable vdd
    variable measure_count
    set name fall_[incr measure_count]
    set values [sim::values [join [sim::send \
        "meas tran $name when v(fb_source)=[expr {$vdd / 2}] fall=1 from=[sim::time $after]"] \n]]
    if {![dict exists $values $name]} {
        sim::fail "the accumulator's output does not fall after [format %.3f [expr {$after * 1e9}]] ns"
    }
    return [dict get $values $name]
}

# Reference edges of a deck that starts first_ref before an edge
proc pll::rest_edges {cycles} {
    variable reference_period
    variable rest_first_ref
    set edges {}
    for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
        lappend edges [expr {$rest_first_ref + $cycle * $reference_period}]
    }
    return $edges
}

# Open one deck of the rest run: from the lock point with its first fb
# edge on the first reference edge at the detector, or from a state with
# the accumulator at the phase given
proc pll::rest_session {name title band table c_load wire start phase cycles step extra {state {}}} {
    variable reference_period
    variable rest_first_ref
    if {$phase < 0.02 || $phase > 0.48} {
        sim::fail "the accumulator's start phase [format %.3f $phase] is outside its low half"
    }
    set ref_edges [rest_edges $cycles]
    set ref_fall [expr {[llength $state] ? $rest_first_ref - $reference_period / 2 : ""}]
    set deck [settle_deck $title $band $table $phase $c_load $wire $ref_edges $start {} $state $ref_fall]
    if {![regsub {\.end\n$} $deck "$extra.end\n" deck]} {
        sim::fail "the rest deck has no .end line"
    }
    sim::open_session $name $deck
    sim::send "set wr_singlescale"
    sim::send "set wr_vecnames"
    sim::send "stop after [expr {$step eq "fine" ? $pll::rest_fine_points : $pll::equilibrium_chunk_points}]"
    set stop [expr {[lindex $ref_edges end] + $reference_period / 2}]
    if {$step eq "fine"} {
        sim::send "tran 10p [sim::time $stop] 0 $pll::rest_fine_step"
    } else {
        sim::send "tran 10p [sim::time $stop] 0 50p"
    }
    return $stop
}

# Write the table of the running session and return the time reached
proc pll::rest_table {path extra_columns} {
    sim::send "let ref = v(ref_pfd)"
    sim::send "let fb = v(fb_pfd)"
    sim::send "let vzero = v(xfilter.vzero)"
    sim::send "wrdata $path [join [concat {ref fb vctrl vzero up dn} $extra_columns]]"
    return [sim::ask "time\[length(time) - 1\]"]
}

# State for a deck that goes on from the running one first_ref before its
# last reference edge that allows it, the accumulator's next fall there and
# the time read
proc pll::rest_state {ref_edges reached nodes bridge_delay} {
    variable rest_first_ref
    variable reference_period
    set edge ""
    foreach candidate $ref_edges {
        if {$candidate > $reached - $reference_period / 4} {
            break
        }
        set edge $candidate
    }
    if {$edge eq "" || $edge - $rest_first_ref < $rest_first_ref} {
        sim::fail "no reference edge to go on from"
    }
    set read [expr {$edge - $rest_first_ref}]
    return [list [read_state $nodes $read] [expr {[bridge_fall $read] - $bridge_delay}] $read $edge]
}

# Accumulator phase that puts its first fall a time after the start, at
# the frequency of vctrl, which the idle pump leaves alone until then
proc pll::rest_phase {band table vctrl after} {
    return [expr {1 - [accumulator_frequency $table $vctrl] / [band_value $band ratio] * $after}]
}

# Run the loop's blocks to rest from the lock point
# A coarse deck at a 50 ps step runs from the lock point until over the
# last equilibrium_fit cycles the error moves under 0.05 ps a cycle and
# vzero under 2 uV a cycle, both fitted as a line with an even-odd term so
# that the halvers' pattern is not taken for a drift. Its state then starts
# a fine deck at a step of rest_fine_step, whose own cycles alone are
# judged by the same rule, so every judged cycle runs at the fine step.
# With the filter given (rest_filter), a coarse deck that has not settled
# after rest_check cycles is restarted once from its state with the
# accumulator moved to the error at which a cycle's net charge is zero and
# the filter at the lock point, where the loop rests: a sample whose offset
# is 30 ps from the lock point's start takes some 300 cycles to rest from
# there, most of them in the filter zero's slow tail.
# Returns the fine run's figures, with the fine session left open.
proc pll::rest {name band table c_load wire start feedback_lead data {filter {}} {extra ""} {extra_nodes {}}} {
    variable reference_period
    variable vdd
    variable rest_first_ref
    variable equilibrium_limit
    variable equilibrium_fit
    variable equilibrium_chunk_points
    variable equilibrium_error_drift
    variable equilibrium_vzero_drift
    variable rest_check
    variable rest_fine_limit
    variable session_cpu
    set session_cpu 0.0
    set columns [lmap node $extra_nodes {string map {. _} $node}]
    foreach node $extra_nodes column $columns {
        if {$node ne $column} {
            sim::fail "extra node $node must be a plain net"
        }
    }
    set equilibrium_args [list --vdd $vdd --cycles $equilibrium_fit]

    # Coarse deck from the lock point, the first fb edge on the first ref edge
    set phase [rest_phase $band $table $start [expr {$rest_first_ref - $feedback_lead}]]
    set stop [rest_session ${name}_coarse "$name, coarse step from the lock point" $band $table $c_load $wire $start \
        $phase $equilibrium_limit coarse $extra]
    set fb_frequency [expr {[accumulator_frequency $table $start] / [band_value $band ratio]}]
    set bridge_delay [expr {[bridge_fall 0] - (1 - $phase) / $fb_frequency}]
    set nodes [state_nodes $extra_nodes]
    set ref_edges [rest_edges $equilibrium_limit]
    set points $equilibrium_chunk_points
    set restarted [expr {![llength $filter]}]
    set coarse_cycles 0
    set settled 0
    while {1} {
        set reached [rest_table $data $columns]
        set cycles [expr {int(($reached - $rest_first_ref) / $reference_period)}]
        if {$cycles > $equilibrium_fit + 1} {
            set values [python_values -m model.measure equilibrium --table $data {*}$equilibrium_args]
            puts [format "%s, coarse: %d cycles, offset %.3f ps, error %+.4f ps and vzero %+.3f uV a cycle" $name \
                [expr {$coarse_cycles + int([sim::value $values eq_cycles])}] [sim::value $values eq_offset_ps] \
                [sim::value $values eq_error_drift_ps] [sim::value $values eq_vzero_drift_uv]]
            flush stdout
            if {abs([sim::value $values eq_error_drift_ps]) < $equilibrium_error_drift
                    && abs([sim::value $values eq_vzero_drift_uv]) < $equilibrium_vzero_drift} {
                set settled 1
                break
            }
        }

        # Restart once at the error of no net charge with the filter at the
        # lock point, unless the fitted charge a picosecond lies outside half
        # to twice the pump current's, which a run that has barely moved gives
        if {!$restarted && $cycles >= $rest_check} {
            set restarted 1
            lassign $filter c1 c_vctrl current
            set rest [python_values -m model.measure rest --table $data --vdd $vdd --c1 $c1 --c-vctrl $c_vctrl]
            set ratio [expr {[sim::value $rest rest_gain_fc_per_ps] * 1e-3 / $current}]
            if {$ratio > 0.5 && $ratio < 2} {
                set away [expr {[sim::value $rest rest_offset_ps] - [sim::value $rest rest_error_last_ps]}]
                puts [format "%s: no net charge at %+.2f ps, %+.2f ps from the last error, %.2f times the pump current a ps" \
                    $name [sim::value $rest rest_offset_ps] $away $ratio]
            } else {
                puts [format "%s: the charge a picosecond is %.2f times the pump current's, so no restart" $name $ratio]
            }
            if {$ratio > 0.5 && $ratio < 2} {
                lassign [rest_state $ref_edges $reached $nodes $bridge_delay] state fall read edge
                set phase [rest_phase $band $table $start [expr {$fall + $away * 1e-12 - $read}]]
                set held {}
                foreach {node value} $state {
                    lappend held $node [expr {$node eq "vctrl" || [string match xfilter.* $node] ? $start : $value}]
                }
                set coarse_cycles [expr {int(round(($edge - $rest_first_ref) / $reference_period))}]
                close_counted
                set stop [rest_session ${name}_rest "$name, coarse step from the error of no net charge" $band $table \
                    $c_load $wire $start $phase [expr {$equilibrium_limit - $coarse_cycles}] coarse $extra $held]
                set points $equilibrium_chunk_points
                continue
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
        close_counted
        sim::fail "$band band: no equilibrium within $equilibrium_limit cycles"
    }
    incr coarse_cycles [expr {int([sim::value $values eq_cycles])}]
    sim::figure ${name}_coarse_cycles $coarse_cycles %d
    sim::figure ${name}_coarse_scatter_ps [sim::value $values eq_error_scatter_ps] %.3f

    # Fine deck from the coarse deck's state
    lassign [rest_state $ref_edges $reached $nodes $bridge_delay] state fall read
    set phase [rest_phase $band $table [dict get $state vctrl] [expr {$fall - $read}]]
    close_counted
    rest_session ${name}_fine "$name, fine step from the coarse deck's state" $band $table $c_load $wire $start $phase \
        $rest_fine_limit fine $extra $state
    set points $pll::rest_fine_points
    while {1} {
        set reached [rest_table $data $columns]
        set cycles [expr {int(($reached - $rest_first_ref) / $reference_period)}]
        if {$cycles > $equilibrium_fit + 1} {
            set values [python_values -m model.measure equilibrium --table $data {*}$equilibrium_args]
            puts [format "%s, fine: %d cycles, offset %.3f ps, error %+.4f ps and vzero %+.3f uV a cycle, scatter %.3f ps" \
                $name [sim::value $values eq_cycles] [sim::value $values eq_offset_ps] \
                [sim::value $values eq_error_drift_ps] [sim::value $values eq_vzero_drift_uv] \
                [sim::value $values eq_error_scatter_ps]]
            flush stdout
            # A run whose 30 cycles still curve reads the curve as scatter,
            # so it has not settled until the scatter passes too
            if {abs([sim::value $values eq_error_drift_ps]) < $equilibrium_error_drift
                    && abs([sim::value $values eq_vzero_drift_uv]) < $equilibrium_vzero_drift
                    && [sim::value $values eq_error_scatter_ps] <= $pll::rest_scatter_limit * 1e12} {
                break
            }
        }
        if {$cycles >= $rest_fine_limit} {
            close_counted
            sim::fail "$band band: no equilibrium within $rest_fine_limit cycles at the fine step"
        }
        incr points $pll::rest_fine_points
        sim::send "stop after $points"
        sim::send "resume"
    }
    sim::figure ${name}_fine_cycles [sim::value $values eq_cycles] %d
    sim::figure ${name}_error_scatter_ps [sim::value $values eq_error_scatter_ps] %.3f
    if {[sim::value $values eq_error_scatter_ps] > $pll::rest_scatter_limit * 1e12} {
        close_counted
        sim::fail "$band band: the settled error scatters [format %.3f [sim::value $values eq_error_scatter_ps]] ps rms about its trend, more than [expr {$pll::rest_scatter_limit * 1e12}] ps"
    }
    dict set values reached $reached
    dict set values ref_edges [rest_edges $rest_fine_limit]
    dict set values nodes $nodes
    return $values
}

# C1, the capacitance on vctrl and the mean pump current, for pll::rest
proc pll::rest_filter {blocks band c_load wire} {
    return [list [sim::value $blocks c1_$band] [expr {[sim::value $blocks c2_$band] + $c_load + $wire}] \
        [expr {0.5 * ([sim::value $blocks icp_up_$band] + [sim::value $blocks icp_dn_$band])}]]
}

# Equilibrium from the lock point, and its state at each lead
# The state is read at each asked lead before a reference edge at the
# source, where both switches are idle, for a run whose first reference
# edge comes that lead after its start.
proc pll::equilibrium {name band table c_load wire start leads feedback_lead {filter {}}} {
    variable dir
    variable session_cpu
    set started [clock milliseconds]

    # Filter and pump current of the band for the restart at the error of
    # no net charge
    if {![llength $filter]} {
        set filter [rest_filter [block_values [dict create $band $start]] $band $c_load $wire]
    }
    set values [rest $name $band $table $c_load $wire $start $feedback_lead [file join $dir $name.dat] $filter]
    set reached [dict get $values reached]

    # Read each state at its lead before the last reference edge that allows it
    set offset [expr {[sim::value $values eq_offset_ps] * 1e-12}]
    set states {}
    foreach lead $leads {
        set read ""
        foreach edge [dict get $values ref_edges] {
            set time [expr {$edge + 20e-12 - $lead}]
            if {$time > $reached - 10e-12} {
                break
            }
            set read $time
        }
        if {$read eq "" || $read < 0} {
            sim::fail "$band band: no reference edge to read the equilibrium state before"
        }
        lappend states [read_state [dict get $values nodes] $read]
    }
    close_counted

    sim::figure ${name}_cycles [sim::value $values eq_cycles] %d
    sim::figure ${name}_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
    sim::figure ${name}_ngspice_cpu_s $session_cpu %.1f
    sim::figure ${name}_offset_ps [sim::value $values eq_offset_ps] %.3f
    sim::figure ${name}_error_drift_ps [sim::value $values eq_error_drift_ps] %.4f
    sim::figure ${name}_vzero_drift_uv [sim::value $values eq_vzero_drift_uv] %.3f
    sim::figure ${name}_even_odd_ps [sim::value $values eq_even_odd_ps] %.3f
    sim::figure ${name}_vctrl_v [sim::value $values eq_vctrl_v] %.6f
    sim::figure ${name}_vzero_v [sim::value $values eq_vzero_v] %.6f
    sim::figure ${name}_reset_pulse_ps [sim::value $values eq_reset_pulse_ps] %.1f
    sim::figure ${name}_nodes [llength [dict get $values nodes]] %d
    return [dict create offset_s $offset reset_pulse_s [expr {[sim::value $values eq_reset_pulse_ps] * 1e-12}] \
        cycles [sim::value $values eq_cycles] states $states]
}

# .ic lines of a state, a few nodes a line
proc pll::state_lines {pairs} {
    set lines {}
    for {set index 0} {$index < [llength $pairs]} {incr index 8} {
        lappend lines ".ic [join [lrange $pairs $index [expr {$index + 7}]] " "]"
    }
    return [join $lines \n]
}

# State of the equilibrium at one fixture copy's nodes
# The fixture's bias shorts its unused outputs, so the bias is left to the
# operating point, which sets it as the equilibrium had it.
proc pll::fixture_state {state tag} {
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
proc pll::detector_gain {band offset start blocks feedback_lead} {
    variable gain_errors
    variable gain_first_edge
    variable reference_period
    variable vdd
    variable dir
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
tran 1p [sim::time $stop] 0 10p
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
    set slope [lindex [sim::line_fit $points] 2]
    if {$slope eq ""} {
        sim::fail "$band band: the errors of the gain runs do not differ"
    }
    set current [expr {0.5 * ([sim::value $blocks icp_up_$band] + [sim::value $blocks icp_dn_$band])}]
    if {$slope <= 0} {
        sim::fail "$band band: the net charge does not rise with a late feedback edge"
    }
    return [expr {$slope / $current}]
}

# Parameters of one band for the model
proc pll::band_parameters {band search lock blocks wire state detector_gain} {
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

# Time of each stage of a bench, in seconds, from a list of stage names and
# the times at which they ended
proc pll::print_split {started ends} {
    set last $started
    foreach {name time} $ends {
        sim::figure time_${name}_s [expr {($time - $last) / 1000.0}] %.1f
        set last $time
    }
    sim::figure bench_seconds [expr {([clock milliseconds] - $started) / 1000.0}] %.0f
}
