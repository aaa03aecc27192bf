# Worst slack of each corner and of the Gray crossing

proc worst_slack {args} {
    set ends [find_timing_paths {*}$args -sort_by_slack]
    if {[llength $ends] == 0} {
        error "report.tcl: no timed path for $args"
    }
    return [sta::format_time [[lindex $ends 0] slack] 4]
}

set path [file join $::env(REPORTS_DIR) 6_slack.rpt]
set report [open $path w]
foreach corner $::env(CORNERS) {
    puts $report "setup_slack $corner [worst_slack -path_delay max -corner $corner]"
    puts $report "hold_slack $corner [worst_slack -path_delay min -corner $corner]"

    # Every Gray bit's path into the first synchroniser stage
    set crossing [find_timing_paths -from [all_registers -clock fb_half] -to [all_registers -clock clk] \
        -path_delay max -corner $corner -group_path_count 100 -endpoint_path_count 1 -sort_by_slack]
    puts $report "crossing_paths $corner [llength $crossing]"
    if {[llength $crossing] > 0} {
        puts $report "crossing_slack $corner [sta::format_time [[lindex $crossing 0] slack] 4]"
    }
}
close $report
puts "wrote $path"
