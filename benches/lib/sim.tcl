# Bench support

namespace eval sim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable dir ""
    variable header ""
    variable netlist ""
    variable corner ""
    variable allow_redefinition 0

    # Corners for design runs outside signoff, including the crossings of the
    # specification's ranges. Under signoff the header of the run is used.
    variable corners {
        typ       {process tt vdd 1.2  temp 25  res typ cap typ hbt typ coil_q 11}
        slow      {process ss vdd 1.14 temp 125 res wcs cap wcs hbt wcs coil_q 10}
        fast      {process ff vdd 1.26 temp -40 res bcs cap bcs hbt bcs coil_q 12}
        slow_cold {process ss vdd 1.14 temp -40 res wcs cap wcs hbt wcs coil_q 12}
        fast_hot  {process ff vdd 1.14 temp 125 res bcs cap bcs hbt bcs coil_q 10}
    }
}

# Start a bench: options --corner NAME and --dir FOLDER apply outside signoff,
# and a bench may add its own options with their defaults
proc sim::setup {argv {extra {}}} {
    variable root
    variable dir
    variable header
    variable netlist
    variable corner
    variable corners

    set options [dict merge [dict create --corner typ --dir ""] $extra]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            sim::fail "unknown option $key"
        }
        dict set options $key $value
    }

    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set dir $::env(SIGNOFF_DIR)
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
        set corner $::env(SIGNOFF_CORNER)
        foreach path [list $header $netlist] {
            if {![file readable $path]} {
                sim::fail "signoff gave no readable $path"
            }
        }
    } else {
        set corner [dict get $options --corner]
        if {![dict exists $corners $corner]} {
            sim::fail "no design corner $corner"
        }
        set dir [dict get $options --dir]
        if {$dir eq ""} {
            set dir [file join $root build design [file rootname [file tail $::argv0]] $corner]
        }
        set dir [file normalize $dir]
        file mkdir $dir
        set header [file join $dir header.spice]
        set netlist [file join $dir cells.spice]
        sim::write_header $header [dict get $corners $corner] $corner
        sim::write_netlist $netlist
        puts "design run at $corner in $dir, not a sign-off"
    }
    set dir [file normalize $dir]
    sim::write_spiceinit [file join $dir .spiceinit]

    # Put the project's Python packages on the path, as make does
    set packages [file join $root build python]
    if {[file isdirectory $packages]} {
        if {[info exists ::env(PYTHONPATH)] && $::env(PYTHONPATH) ne ""} {
            set ::env(PYTHONPATH) "$packages:$::env(PYTHONPATH)"
        } else {
            set ::env(PYTHONPATH) $packages
        }
    }
    variable chosen $options
    return $dir
}

proc sim::option {name} {
    variable chosen
    return [dict get $chosen $name]
}

# Corner header, the same lines that signoff writes
proc sim::write_header {path values name} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $values process]
    set lines [list "* $name"]
    lappend lines ".lib $kit/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $kit/cornerMOShv.lib mos_$process"
    lappend lines ".lib $kit/cornerRES.lib res_[dict get $values res]"
    lappend lines ".lib $kit/cornerCAP.lib cap_[dict get $values cap]"
    lappend lines ".lib $kit/cornerHBT.lib hbt_[dict get $values hbt]"
    lappend lines ".lib $kit/cornerDIO.lib dio_$process"
    lappend lines ".temp [dict get $values temp]"
    lappend lines ".param vdd=[dict get $values vdd]"
    lappend lines ".param coil_q=[dict get $values coil_q]"
    lappend lines ".include \"[file join $sim::root spice models coil.spice]\""
    sim::write $path [join $lines \n]\n
}

# Every netlisted leaf cell, for design runs
proc sim::write_netlist {path} {
    set text ""
    foreach cell [lsort [glob -nocomplain -directory [file join $sim::root build cells] *.spice]] {
        append text [sim::read $cell] \n
    }
    if {$text eq ""} {
        sim::fail "no netlisted cells in build/cells; run make cells"
    }
    sim::write $path $text
}

proc sim::write_spiceinit {path} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        lappend lines "osdi $osdi/$model.osdi"
    }
    sim::write $path [join $lines \n]\n
}

# Supply of the corner, from its header
proc sim::vdd {} {
    variable header
    if {![regexp {\.param\s+vdd\s*=\s*([0-9.]+)} [sim::read $header] -> value]} {
        sim::fail "no vdd in $header"
    }
    return $value
}

# Lines that every deck starts with after its title
proc sim::includes {args} {
    variable header
    variable netlist
    variable root
    set lines [list ".include \"$header\"" ".include \"$netlist\""]
    foreach level $args {
        switch -- $level {
            stdcells {
                # Under signoff the netlist carries only the kit cells that its
                # schematic cells use, and ngspice keeps the first definition
                # of a cell, so the kit's library comes after it for the rest
                lappend lines ".include \"[file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\""
            }
            default {
                lappend lines ".include \"[file join $root spice $level.spice]\""
            }
        }
    }
    return [join $lines \n]
}

# Run one deck in the bench folder and return its log
proc sim::run {name text} {
    variable dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    sim::write $deck $text
    set started [clock milliseconds]
    puts "running $name"
    flush stdout
    # Keep stderr apart, because its notes can split a printed line. The
    # shell's times builtin writes ngspice's own CPU time beside the log.
    set errors [file join $dir $name.stderr]
    set command "cd '$dir' && { ngspice -b '$deck' >'$log' 2>'$errors'; status=\$?; times >'$name.cpu'; exit \$status; }"
    if {[catch {exec -ignorestderr sh -c $command} message]} {
        sim::fail "ngspice failed on $name: $message; see $log and $errors"
    }
    set output [sim::read $log]
    sim::scan $name "$output\n[sim::read $errors]"
    puts [format "%s done in %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $output
}

# Rising crossings of column index COLUMN of a wrdata file, after a start time
proc sim::crossings {path column threshold start} {
    set times {}
    set previous ""
    set handle [open $path r]
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] <= $column} {
            continue
        }
        set t [lindex $fields 0]
        set v [lindex $fields $column]
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {$v0 < $threshold && $v >= $threshold && $t > $start} {
                lappend times [expr {$t0 + ($threshold - $v0) * ($t - $t0) / ($v - $v0)}]
            }
        }
        set previous [list $t $v]
    }
    close $handle
    return $times
}

# Time in seconds as a deck writes it, to the full precision of a double
# Six significant digits round an edge past 100 ns to the picosecond.
proc sim::time {seconds} {
    if {![string is double -strict $seconds]} {
        sim::fail "time $seconds is not a number"
    }
    return [format %.15g $seconds]
}

# Values printed by ngspice as 'name = number'
proc sim::values {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> key value]
            && [string is double -strict $value]} {
            dict set found [string tolower $key] $value
        }
    }
    return $found
}

proc sim::value {values key} {
    set key [string tolower $key]
    if {![dict exists $values $key]} {
        sim::fail "no value $key in the simulation output"
    }
    return [dict get $values $key]
}

proc sim::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
    flush stdout
}

proc sim::fail {message} {
    puts stderr "bench failed: $message"
    exit 1
}

proc sim::read {path} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

proc sim::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Errors in an ngspice log, as sim::run reads them
proc sim::scan {name text} {
    variable allow_redefinition
    set patterns {
        {(?m)^Error[: ]}
        {(?mi)fatal}
        {(?m)simulation\(s\) aborted}
        {(?m)Timestep too small}
        {(?m)could not find a valid modelname}
        {(?m)^\s*Warning: Missing}
        {(?mi)unknown subckt}
    }
    # The signoff netlist repeats a kit cell for every cell that uses it,
    # which ngspice reads as a harmless redefinition
    if {!$allow_redefinition} {
        lappend patterns {(?m)redefinition of \.subckt (?!sg13g2_)}
    }
    foreach pattern $patterns {
        if {[regexp -- $pattern $text match]} {
            sim::fail "$name: '$match' in [file join $sim::dir $name.log]"
        }
    }
}

# Open ngspice on a deck in pipe mode, so that the bench can pause an
# analysis with 'stop after', read what it has so far and resume it. A
# pause by point count leaves the waveform exactly as one uninterrupted run
# gives it, while 'stop when time' adds a breakpoint.
proc sim::open_session {name text} {
    variable dir
    variable session
    set deck [file join $dir $name.sp]
    set errors [file join $dir $name.stderr]
    sim::write $deck $text
    puts "running $name"
    flush stdout
    set command "cd '$dir' && { ngspice -p '$deck' 2>'$errors'; status=\$?; times >'$name.cpu'; exit \$status; }"
    set channel [open |[list sh -c $command] r+]
    fconfigure $channel -buffering line
    set session [dict create name $name channel $channel log [open [file join $dir $name.log] w] \
        errors $errors marker 0 started [clock milliseconds]]
}

# Send one command and return the lines that ngspice printed for it
proc sim::send {command} {
    variable session
    set name [dict get $session name]
    set channel [dict get $session channel]
    set log [dict get $session log]
    dict incr session marker
    set marker "@@sync[dict get $session marker]"
    puts $channel $command
    puts $channel "echo $marker"
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $log $line
        if {[string trim $line] eq $marker} {
            sim::scan $name "[join $lines \n]\n[sim::read [dict get $session errors]]"
            return $lines
        }
        if {![regexp {^ngspice \d+ -> } $line]} {
            lappend lines $line
        }
    }
    close $log
    catch {close $channel}
    sim::fail "ngspice ended during '$command' in $name; see [file join $sim::dir $name.log]"
}

# Value of a scalar expression in the running session
proc sim::ask {expression} {
    set lines [sim::send "print $expression"]
    if {![regexp {=\s*([-+0-9.eE]+)\s*$} [lindex $lines end] -> value] || ![string is double -strict $value]} {
        sim::fail "no value for $expression in [dict get $sim::session name]: $lines"
    }
    return $value
}

proc sim::close_session {} {
    variable session
    set name [dict get $session name]
    set channel [dict get $session channel]
    set log [dict get $session log]
    puts $channel "quit"
    while {[gets $channel line] >= 0} {
        puts $log $line
    }
    close $log
    if {[catch {close $channel} message]} {
        sim::fail "ngspice failed on $name: $message"
    }
    set text "[sim::read [file join $sim::dir $name.log]]\n[sim::read [dict get $session errors]]"
    sim::scan $name $text
    puts [format "%s done in %.1f s" $name [expr {([clock milliseconds] - [dict get $session started]) / 1000.0}]]
    return [sim::read [file join $sim::dir $name.log]]
}

# ngspice's own CPU seconds in a run, user and system, from the shell's
# times output that the run left beside its log
proc sim::cpu_seconds {name} {
    variable dir
    set path [file join $dir $name.cpu]
    if {![file readable $path]} {
        sim::fail "no CPU time of $name in $path"
    }
    set lines [split [string trim [sim::read $path]] \n]
    if {[llength $lines] != 2
            || ![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} [string trim [lindex $lines 1]] -> um us sm ss]} {
        sim::fail "cannot read the CPU time of $name in $path"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

# Name of a net inside a kit cell of a block, as the netlist spells it
# An extracted block is flat, so the net net5 of its instance xup is xup_net5
# there, and xup.net5 in the schematic.
proc sim::inner_net {block instance net} {
    variable netlist
    set text [string tolower [sim::read $netlist]]
    if {![regexp -indices "(?n)^\\.subckt\\s+$block\\s" $text found]} {
        sim::fail "the netlist has no $block subcircuit"
    }
    set start [lindex $found 0]
    set body [string range $text $start [string first "\n.ends" $text $start]]
    set flat [string tolower "${instance}_$net"]
    if {[regexp "\[\\s\]$flat\[\\s\]" $body]} {
        return ${instance}_$net
    }
    if {[regexp "(?n)^$instance\\s" $body]} {
        return $instance.$net
    }
    sim::fail "no net $net of $instance in the $block subcircuit"
}

# Lead of the feedback source that brings both edges to the phase detector
# together, from the measures ref1, ref2, fb1 and fb2 of two cycles, whose
# mean cancels the halvers' even-odd pattern
proc sim::feedback_lead {values period} {
    set lead 0.0
    foreach count {1 2} {
        set lead [expr {$lead + 0.5 * ([sim::value $values fb$count] - [sim::value $values ref$count])}]
    }
    if {$lead < 0 || $lead > 0.5 * $period} {
        sim::fail "the feedback path's delay over the reference path's, [format %.1f [expr {$lead * 1e12}]] ps, is outside 0 to half a reference period"
    }
    sim::figure feedback_lead_ps [expr {$lead * 1e12}] %.1f
    return $lead
}

# Least-squares line through x y pairs: the mean of x, the mean of y and the
# slope, or an empty slope when the x values do not differ
proc sim::line_fit {points} {
    set count [expr {[llength $points] / 2}]
    set mean_x 0.0
    set mean_y 0.0
    foreach {x y} $points {
        set mean_x [expr {$mean_x + double($x) / $count}]
        set mean_y [expr {$mean_y + double($y) / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    return [list $mean_x $mean_y [expr {$sxx > 0 ? $sxy / $sxx : ""}]]
}
