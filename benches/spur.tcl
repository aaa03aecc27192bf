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
# The rest run (pll::rest) starts from the lock point with vctrl free and
# nothing held, so every sample settles with its own mismatch, and moves
# the accumulator to the sample's own error of no net charge after a few
# cycles. The spur is read over the fine deck's last equilibrium_fit
# cycles, the same whole cycles on which its rule passed, which start half
# a period before a reference edge, where both switches are idle. An
# observer integrates the accumulator's phase lead for the cross-check; it
# drives nothing. It leaks with a 10 ns time constant, so a small vctrl
# offset settles the node before the window instead of ramping it, and the
# measure divides its known gain out (0.992 at 125 MHz). A 100 ns leak
# left its start-up tail in the window, 18 dB over its floor at slow.
set spur_observer_tau 10e-9
set spur_slope_limit 0.1

proc spur_stage {band search lock blocks wire feedback_lead} {
    global spur_slope_limit spur_observer_tau
    namespace upvar pll reference_period reference_period dir dir vdd vdd equilibrium_fit equilibrium_fit \
        session_cpu session_cpu
    lassign $lock lock_vctrl gain load
    set table [pll::accumulator_points $search $lock]
    set started [clock milliseconds]

    # Phase observer, which starts at zero from the lock point
    set f_lock [pll::target_hz $band]
    set observer "blead 0 lead i = (v(vctrl) - $lock_vctrl) * [format %.8g [expr {$gain * 1e3 / $f_lock}]]\n"
    append observer "clead lead 0 1n\nrlead lead 0 [format %.6g [expr {$spur_observer_tau / 1e-9}]]\n"

    # Run to rest, then read the window from the fine deck's table
    set data [file join $dir spur.dat]
    set filter [pll::rest_filter $blocks $band $load $wire]
    set settled [pll::rest spur $band $table $load $wire $lock_vctrl $feedback_lead $data $filter $observer {lead}]
    pll::close_counted
    set window_stop [expr {[sim::value $settled eq_last_ref_ns] * 1e-9 + $reference_period / 2}]
    set window_start [expr {$window_stop - $equilibrium_fit * $reference_period}]

    sim::figure kvco_mhz_per_v [expr {$gain / 1e6}] %.1f
    sim::figure lock_vctrl_v $lock_vctrl %.5f
    sim::figure vctrl_load_pf [expr {($load + $wire) * 1e12}] %.4f
    sim::figure icp_ua [expr {0.5e6 * ([sim::value $blocks icp_up_$band] + [sim::value $blocks icp_dn_$band])}] %.3f
    sim::figure spur_equilibrium_error_drift_ps [sim::value $settled eq_error_drift_ps] %.4f
    sim::figure spur_equilibrium_vzero_drift_uv [sim::value $settled eq_vzero_drift_uv] %.3f
    sim::figure spur_equilibrium_offset_ps [sim::value $settled eq_offset_ps] %.3f
    sim::figure spur_ngspice_cpu_s $session_cpu %.1f
    sim::figure time_spur_run_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f

    set figures [pll::python_step "the spur measurement" -m model.spur figures --table $data \
        --kvco $gain --reference-hz [expr {1 / $reference_period}] --ratio [pll::band_value $band ratio] \
        --start-ns [format %.12g [expr {$window_start * 1e9}]] --cycles $equilibrium_fit --vdd $vdd \
        --c1 [sim::value $blocks c1_$band] --lead-tau-ns [expr {$spur_observer_tau * 1e9}]]

    # Judge settling by the error's slope over the window
    set slope [expr {[sim::value $figures error_drift_ps] / $equilibrium_fit}]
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
