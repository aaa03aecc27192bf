# Control logic through the stock OpenROAD flow

source [file join [file dirname [info script]] lib sim.tcl]

set root $sim::root
set started [clock seconds]

# Run folder: signoff's, or a design folder of its own
if {[info exists ::env(SIGNOFF_DIR)]} {
    set dir [file normalize [file join $::env(SIGNOFF_DIR) orfs]]
} else {
    set dir [file join $root build flow]
    puts "design run in $dir, not a sign-off"
}

# Check the tools
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        sim::fail "$tool is not installed"
    }
}
if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    sim::fail "FLOW_HOME does not name the ORFS flow folder"
}

# Run the flow, echoing its stage lines
set log [file join [file dirname $dir] orfs.log]
set output [open $log w]
set pipe [open |[list sh [file join $root flow run.sh] $dir 2>@1] r]
while {[gets $pipe line] >= 0} {
    puts $output $line
    if {[regexp {^Running \S+, stage|^ORFS flow|^\[ERROR|^Error} $line]} {
        puts $line
        flush stdout
    }
}
close $output
if {[catch {close $pipe} message]} {
    puts [exec tail -30 $log]
    sim::fail "the flow stopped: $message"
}

set reports [file join $dir reports ihp-sg13g2 pll_ctrl base]
set logs [file join $dir logs ihp-sg13g2 pll_ctrl base]
set results [file join $dir results ihp-sg13g2 pll_ctrl base]

proc read_report {path} {
    if {![file readable $path]} {
        sim::fail "the flow left no $path"
    }
    return [sim::read $path]
}

# One metric of a stage's JSON
proc metric {path key} {
    set text [read_report $path]
    if {![regexp "\"$key\": (\[-+0-9.eE\]+)" $text -> value]} {
        sim::fail "[file tail $path] has no $key"
    }
    return $value
}

# Slack of each corner and of the crossing
set slack_text [read_report [file join $reports 6_slack.rpt]]
set worst [dict create]
foreach corner {slow fast} {
    foreach {name key} {setup setup_slack hold hold_slack crossing crossing_slack paths crossing_paths} {
        if {![regexp -line "^$key $corner (\[-+0-9.eE\]+)\$" $slack_text -> value]} {
            sim::fail "6_slack.rpt has no $key at $corner"
        }
        if {$name eq "paths"} {
            if {$value != 10} {
                sim::fail "$value Gray bits reach the synchroniser under the crossing's bound at $corner, not 10"
            }
            continue
        }
        sim::figure ${name}_slack_${corner}_ns $value %.4f
        if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
            dict set worst $name $value
        }
    }
}

# Routing, area and cells
set violations [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
set def [read_report [file join $results 6_final.def]]
if {![regexp -line {^UNITS DISTANCE MICRONS (\d+) ;} $def -> units]
    || ![regexp -line {^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;} $def -> x0 y0 x1 y1]} {
    sim::fail "6_final.def has no units or die area"
}
set final [file join $logs 6_report.json]
if {![file readable [file join $results 6_final.gds]]} {
    sim::fail "the flow wrote no 6_final.gds"
}

puts "flow took [expr {[clock seconds] - $started}] s"
sim::figure setup_slack_ns [dict get $worst setup] %.4f
sim::figure hold_slack_ns [dict get $worst hold] %.4f
sim::figure crossing_slack_ns [dict get $worst crossing] %.4f
sim::figure route_violations $violations %d
sim::figure die_width_um [expr {($x1 - $x0) / double($units)}] %.2f
sim::figure die_height_um [expr {($y1 - $y0) / double($units)}] %.2f
sim::figure die_area_um2 [metric $final finish__design__die__area] %.0f
sim::figure cell_area_um2 [metric $final finish__design__instance__area__stdcell] %.0f
sim::figure cell_count [metric $final finish__design__instance__count__stdcell] %d
