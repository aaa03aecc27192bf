# Control logic bench

source [file join [file dirname [info script]] lib sim.tcl]

set root $sim::root
set started [clock seconds]

# Run folder: signoff's, or a design folder of its own
if {[info exists ::env(SIGNOFF_DIR)]} {
    set dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build design logic]
    puts "design run in $dir, not a sign-off"
}
file mkdir $dir

# Check the simulator
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        sim::fail "$tool is not installed"
    }
}

# Compile one testbench with the logic
proc compile {name top} {
    global root dir
    set image [file join $dir $name.vvp]
    file delete $image
    set command [list iverilog -g2012 -Wall -Wno-timescale -I [file join $root tb] -o $image \
        [file join $root tb $top.sv] [file join $root rtl pll_ctrl.sv]]
    puts "compiling $top"
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        sim::fail "iverilog could not compile $top"
    }
    if {$output ne ""} {
        puts $output
    }
    if {![file exists $image]} {
        sim::fail "iverilog left no $image"
    }
    return $image
}

# Run a compiled testbench, keep its log and echo its progress
proc simulate {image log} {
    puts "running [file tail $image]"
    set output [open $log w]
    set pipe [open |[list vvp -n $image 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {[regexp {^case \S+: (pass|fail)|^logic bench|^reset test|^missed|^\s+FAIL|^\s+unknown} $line]} {
            puts $line
            flush stdout
        }
    }
    close $output
    if {[catch {close $pipe} message]} {
        sim::fail "vvp stopped on [file tail $image]: $message"
    }
    return [sim::read $log]
}

set bench_text [simulate [compile bench pll_ctrl_tb] [file join $dir bench.log]]
set reset_text [simulate [compile reset pll_ctrl_reset_tb] [file join $dir reset.log]]

# Read the bench: every case ends in pass or fail, and the summary agrees
if {![regexp -line {^bench complete$} $bench_text]} {
    sim::fail "the logic bench did not finish"
}
if {![regexp -line {^logic bench: (\d+) cases, (\d+) checks, (\d+) failed$} $bench_text -> cases checks failures]} {
    sim::fail "the logic bench printed no summary"
}
set passed [regexp -all -line {^case \S+: pass } $bench_text]
set missed [regexp -all -line -inline {^case (\S+): fail } $bench_text]
set failed_lines [regexp -all -line {^\s+FAIL\s} $bench_text]
if {$passed + [llength $missed] / 2 != $cases} {
    sim::fail "the logic bench ran $cases cases but reported [expr {$passed + [llength $missed] / 2}]"
}
if {$failed_lines != $failures} {
    sim::fail "the logic bench counted $failures failed checks but printed $failed_lines"
}
if {$failures > 0 && [llength $missed] == 0} {
    sim::fail "the logic bench failed $failures checks in no case"
}

# Read the reset test
if {![regexp -line {^reset test complete$} $reset_text]} {
    sim::fail "the reset test did not finish"
}
if {![regexp -line {^reset_unknowns = (\d+)$} $reset_text -> unknowns]} {
    sim::fail "the reset test printed no count of unknown outputs"
}

foreach {line name} $missed {
    puts "missed case: $name"
}
puts "logic bench and reset test took [expr {[clock seconds] - $started}] s"
sim::figure failures $failures %d
sim::figure cases $cases %d
sim::figure checks $checks %d
sim::figure reset_unknowns $unknowns %d
