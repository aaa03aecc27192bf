# Settling from the preset

source [file join [file dirname [info script]] lib closed_loop.tcl]

set started [clock milliseconds]
set dir [pll::setup $argv]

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
set settle_fit 30

# Figures of the measure on the table so far, or none while it can't read
# them yet (a cycle without both pulses while the loop still slips)
# The figures of the finished run come from python_step, which fails.
proc settle_progress {table} {
    if {[catch {exec -ignorestderr python3 -m model.measure settle --table $table --vdd $pll::vdd 2>@1} output]} {
        puts "settling: no figures yet ([string trim $output])"
        return {}
    }
    return [sim::values $output]
}

# Measure the loop band's blocks
set band $pll::loop_band
set measured [pll::measure_blocks [list $band] 0]
set search [dict get $measured searches $band]
set lock [dict get $measured locks $band]
set blocks [dict get $measured blocks]
set feedback_lead [dict get $measured feedback_lead]
set wire [pll::wire_load]
set split(blocks) [clock milliseconds]

lassign $search code f_preset
lassign $lock lock_vctrl gain load
set table [pll::accumulator_points $search $lock 1]

# Place the accumulator so that its first fb edge meets the first ref
# edge at the detector late by settle_error
# Its phase must start in the low half of a cycle, because the code
# model's first edge is always a rising one.
set fb_frequency [expr {[pll::accumulator_frequency $table $pll::preset] / [pll::band_value $band ratio]}]
set first_ref 3e-9
set first_fb [expr {$first_ref + $settle_error - $feedback_lead}]
set phase [expr {1 - $fb_frequency * $first_fb}]
if {$phase < 0.02 || $phase > 0.48} {
    sim::fail "the accumulator's start phase [format %.3f $phase] is outside its low half"
}
set ref_edges {}
for {set cycle 0} {$cycle < $settle_cycles + 1} {incr cycle} {
    lappend ref_edges [expr {$first_ref + $cycle * $pll::reference_period}]
}
set stop [expr {[lindex $ref_edges end] + $pll::reference_period / 2}]

# Run in parts until the measure finds lock held for settle_hold cycles
set data [file join $dir settle.dat]
sim::open_session settle [pll::settle_deck "settling from the preset" $band $table $phase $load $wire $ref_edges \
    $pll::preset {v(ref_pfd) v(fb_pfd) v(vctrl) v(xfilter.vzero) v(up) v(dn)}]
sim::send "set wr_singlescale"
sim::send "set wr_vecnames"
set points $settle_chunk_points
sim::send "stop after $points"

# The code model makes ngspice lower trtol from 7 to 1 for the whole deck.
# That is kept, because trtol 7 moved the errors by up to 8 ps, and the
# 50 ps step limit keeps them within 0.7 ps of a run limited to 10 ps.
sim::send "tran 10p [sim::time $stop] 0 50p"
while {1} {
    set values {}
    sim::send "let ref = v(ref_pfd)"
    sim::send "let fb = v(fb_pfd)"
    sim::send "let vzero = v(xfilter.vzero)"
    sim::send "wrdata $data ref fb vctrl vzero up dn"
    set reached [sim::ask "time\[length(time) - 1\]"]
    if {$reached > $first_ref + ($settle_fit + 2) * $pll::reference_period} {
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
    if {$reached > $stop - $pll::reference_period / 4} {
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
set values [pll::python_step "the settling measure" -m model.measure settle --table $data --vdd $pll::vdd --run-json $record]
sim::figure settle_code $code %d
sim::figure settle_lock_vctrl_v $lock_vctrl %.5f
sim::figure settle_kvco_mhz_per_v [expr {$gain / 1e6}] %.1f
sim::figure settle_f_preset_mhz [expr {$f_preset / 1e6}] %.3f
sim::figure settle_run_s [expr {($split(settle) - $split(blocks)) / 1000.0}] %.1f

# Measure the detector gain as the loop bench does: the band's
# equilibrium from the lock point, then the detector fixture's copies
# from its state. The settling run keeps too few nodes to start them.
set filter [pll::rest_filter $blocks $band $load $wire]
set state [pll::equilibrium equilibrium $band $table $load $wire $lock_vctrl [list [expr {$pll::gain_first_edge + 20e-12}]] \
    $feedback_lead $filter]
set split(equilibrium) [clock milliseconds]
set detector_gain [pll::detector_gain $band [dict get $state offset_s] [lindex [dict get $state states] 0] $blocks \
    $feedback_lead]
set split(gain) [clock milliseconds]
sim::figure settle_detector_gain $detector_gain %.4f
sim::figure time_equilibrium_s [expr {($split(equilibrium) - $split(settle)) / 1000.0}] %.1f
sim::figure time_gain_s [expr {($split(gain) - $split(equilibrium)) / 1000.0}] %.1f

# The model takes the run's own settled offset and reset pulse, so it
# settles to the same error
set up [sim::value $blocks icp_up_$band]
set dn [sim::value $blocks icp_dn_$band]
set parameters [dict create $band [dict create \
    ratio [pll::band_value $band ratio] code $code lock_vctrl_v $lock_vctrl kvco_hz_per_v $gain \
    f_preset_hz $f_preset icp_up_a $up icp_dn_a $dn \
    r_ohm [sim::value $blocks r_$band] c1_f [sim::value $blocks c1_$band] c2_f [sim::value $blocks c2_$band] \
    c_load_f [expr {$load + $wire}] reset_pulse_s [expr {[sim::value $values settle_reset_pulse_ps] * 1e-12}] \
    offset_s [expr {[sim::value $values settle_final_error_ps] * 1e-12}] detector_gain $detector_gain]]
set parameter_path [file join $dir parameters_settle.json]
pll::write_parameters $parameter_path $sim::corner $parameters
pll::python_step "the settling model" -m model.loop settle --params $parameter_path --band $band --run $record
sim::figure time_blocks_s [expr {($split(blocks) - $started) / 1000.0}] %.1f
sim::figure bench_seconds [expr {([clock milliseconds] - $started) / 1000.0}] %.0f
