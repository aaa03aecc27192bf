# Reference spur from the loop's own equilibrium

source [file join [file dirname [info script]] lib closed_loop.tcl]

set started [clock milliseconds]
set dir [pll::setup $argv]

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

proc spur_stage {band search lock blocks wire feedback_lead} {
    global spur_lead_in_cycles spur_window_cycles spur_slope_limit spur_observer_tau
    namespace upvar pll reference_period reference_period dir dir vdd vdd equilibrium_limit equilibrium_limit \
        equilibrium_fit equilibrium_fit equilibrium_chunk_points equilibrium_chunk_points \
        equilibrium_error_drift equilibrium_error_drift equilibrium_vzero_drift equilibrium_vzero_drift
    lassign $lock lock_vctrl gain load
    set table [pll::accumulator_points $search $lock]
    set started [clock milliseconds]

    # Accumulator phase, which must start in the low half of a cycle
    set fb_frequency [expr {[pll::accumulator_frequency $table $lock_vctrl] / [pll::band_value $band ratio]}]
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
    set f_lock [pll::target_hz $band]
    set observer "blead 0 lead i = (v(vctrl) - $lock_vctrl) * [format %.8g [expr {$gain * 1e3 / $f_lock}]]\n"
    append observer "clead lead 0 1n\nrlead lead 0 [format %.6g [expr {$spur_observer_tau / 1e-9}]]\n.ic v(lead)=0\n"
    set deck [pll::settle_deck "reference spur from the lock point" $band $table $phase $load $wire $ref_edges \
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
    sim::send "tran 10p [sim::time $stop] 0 50p"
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
            set values [pll::python_values -m model.measure equilibrium --table $data --vdd $vdd \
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

    set figures [pll::python_step "the spur measurement" -m model.spur figures --table $data \
        --kvco $gain --reference-hz [expr {1 / $reference_period}] --ratio [pll::band_value $band ratio] \
        --start-ns [format %.12g [expr {$window_start * 1e9}]] --cycles $spur_window_cycles --vdd $vdd \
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

# Check the extraction, then measure the loop band's blocks
spur_extraction
set band $pll::loop_band
set measured [pll::measure_blocks [list $band] 0]
set wire [pll::wire_load]
set ends [list blocks [clock milliseconds]]

# Run to the equilibrium and through the spur's window
spur_stage $band [dict get $measured searches $band] [dict get $measured locks $band] [dict get $measured blocks] \
    $wire [dict get $measured feedback_lead]
lappend ends spur [clock milliseconds]
pll::print_split $started $ends
