# Charge pump layout

# Output and dummy switch sizes (total width, length, fingers)
set psw_w 20
set psw_l 0.13
set psw_nf 4
set nsw_w 20
set nsw_l 0.13
set nsw_nf 4

# Current source unit pitch, shared by the up and down arrays so that each
# group's up and down units stand in the same columns
set pitch 3.1

proc f {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc cut {layer x y {hw 0.1} {hh 0.1}} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Channels: one Metal3 track a net, 0.6 um apart, from y0 upwards
proc chan {name y0 nets} {
    set k 0
    foreach net $nets {
        set ::track($name,$net) [expr {$y0 + 0.6 * $k}]
        incr k
    }
    return [expr {$y0 + 0.6 * ($k - 1)}]
}

proc ty {ch net} {
    if {![info exists ::track($ch,$net)]} { error "no track $net in channel $ch" }
    return $::track($ch,$net)
}

proc reach {ch net x} { lappend ::span($ch,$net) $x }

# Paint each track over the span of what it reaches
proc tracks {} {
    foreach key [array names ::span] {
        lassign [split $key ,] ch net
        set xs [lsort -real $::span($key)]
        set y [ty $ch $net]
        rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
}

# Place a kit MOSFET with its diffusion centred at x y; side n or s holds the
# gate contacts, and the source and drain strips leave on the other side
proc mos {name type w l nf x y side} {
    set key [list $type $w $l $nf $side]
    if {![info exists ::gen($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type gentmp w $w l $l nf $nf topc [expr {$side eq "n"}] \
            botc [expr {$side eq "s"}] conn_gates 1 guard 0 viagate 0
        select cell gentmp
        set ::gen($key) [instance list celldef]
        delete
    }
    # The generator centres its cell on the poly, 0.095 um off the diffusion
    set off [expr {$side eq "n" ? 0.095 : -0.095}]
    box values 0 0 0 0
    getcell $::gen($key) child 0 0 parent [f $x]um [f [expr {$y + $off}]]um
    identify $name
    set ::dev($name) [list $x $y $w $l $nf $side]
}

# Strips of a device: d (drains), s (sources) or a list of indices
proc strips {name which} {
    lassign $::dev($name) x y w l nf side
    if {$which eq "d"} {
        set which {}
        for {set i 0} {$i <= $nf} {incr i 2} { lappend which $i }
    } elseif {$which eq "s"} {
        set which {}
        for {set i 1} {$i <= $nf} {incr i 2} { lappend which $i }
    }
    set xs {}
    foreach i $which { lappend xs [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}] }
    return $xs
}

# Run source or drain strips on Metal2 out to a channel track
proc sd {name which net ch} {
    lassign $::dev($name) x y w l nf side
    set t [ty $ch $net]
    if {($t > $y) == ($side eq "n")} { error "$name: $net track on the gate side" }
    set dir [expr {$t > $y ? 1 : -1}]
    set y0 [expr {$y + $dir * ($w / 2.0 - 0.1)}]
    foreach xs [strips $name $which] {
        rect metal2 [expr {$xs - 0.1}] $y0 [expr {$xs + 0.1}] [expr {$t + $dir * 0.15}]
        cut via2 $xs $t
        reach $ch $net $xs
    }
}

# Run the first finger's gate contact out to a channel track. The via to
# Metal2 stands 0.6 um off the contact bar, clear of the drain strips.
proc gate {name net ch} {
    lassign $::dev($name) x y w l nf side
    set t [ty $ch $net]
    set dir [expr {$side eq "n" ? 1 : -1}]
    if {($t - $y) * $dir < 0} { error "$name: gate track $net on the strip side" }
    set xg [expr {$x + (0.5 - $nf / 2.0) * ($l + 0.38)}]
    set yb [expr {$y + $dir * ($w / 2.0 + 0.22)}]
    set yv [expr {$yb + $dir * 0.6}]
    set end [expr {$t + $dir * 0.15}]
    if {abs($end - $yv) < 0.8} { set end [expr {$yv + $dir * 0.8}] }
    rect metal1 [expr {$xg - 0.15}] $yb [expr {$xg + 0.15}] [expr {$yv + $dir * 0.15}]
    cut via1 $xg $yv
    rect metal2 [expr {$xg - 0.1}] [expr {$yv - $dir * 0.15}] [expr {$xg + 0.1}] $end
    cut via2 $xg $t
    reach $ch $net $xg
}

# Metal4 spine joining a net's tracks in several channels
proc spine {net x chans} {
    set ys {}
    foreach ch $chans {
        set t [ty $ch $net]
        lappend ys $t
        cut via3 $x $t
        reach $ch $net $x
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# Substrate or well tap strip under a supply track, tied up to it every 3 um
proc tap {kind x1 x2 ch net} {
    set y [ty $ch $net]
    if {$kind eq "p"} { set diff psubdiff; set cont psc } else { set diff nsubdiff; set cont nsc }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.15}] [expr {$y - 0.1}] [expr {$x2 - 0.15}] [expr {$y + 0.1}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 3.0}]} {
        cut via1 $x $y
        cut via2 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        reach $ch $net $x
    }
}

proc pin {net ch x} {
    set y [ty $ch $net]
    reach $ch $net $x
    box values [f [expr {$x - 0.1}]]um [f [expr {$y - 0.1}]]um [f [expr {$x + 0.1}]]um [f [expr {$y + 0.1}]]um
    label $net c metal3
    port make
}

# Unit order of a current source row: half a row, mirrored about its centre
proc mirror {half {centre {}}} { concat $half $centre [lreverse $half] }

if {[catch {

load charge_pump
box values 0 0 0 0

# Down sources: two rows of 4/2 um units, each row symmetric about the same
# centre so every group (b, 0, 1, 2) and the replica R share one centroid;
# two dummies close each end
set rowa [mirror {2 B 1 2 B 2 1 R 2 B 0 2 1 B 2 2 1 B} 0]
set rowb [mirror {B 2 1 2 B 0 2 R B 2 1 2 0 B 2 1 2 B}]
set ndown {B {gnb fnb sn} 0 {gn0 fn0 sn} 1 {gn1 fn1 sn} 2 {gn2 fn2 sn} R {iref fnr snr} X {vss vss vss}}

set top [chan nga 0 {vss en2 en1 en0 lo_b vdd iref gn2 gn1 gn0 gnb}]
set yna [expr {$top + 0.6 + 2.4}]
set top [chan nsd [expr {$yna + 2.0 + 0.7}] {fnr fn2 fn1 fn0 fnb vss sn snr vrep vdum vctrl}]
set ynb [expr {$top + 0.7 + 2.0}]
set top [chan ngb [expr {$ynb + 2.0 + 1.0}] {gnb gn0 gn1 gn2 iref dn dn_b vdd vss}]

foreach {row y side gch} [list $rowa $yna s nga $rowb $ynb n ngb] {
    set units [concat X X $row X X]
    set x0 [expr {0.5 * $pitch * (41 - [llength $units])}]
    set k 0
    foreach u $units {
        set name "N${side}$k"
        mos $name sg13_lv_nmos 4 2 1 [expr {$x0 + $k * $pitch}] $y $side
        lassign [dict get $ndown $u] g s d
        gate $name $g $gch
        sd $name s $s nsd
        sd $name d $d nsd
        incr k
    }
}

tap p -1.0 128 nga vss
tap p -1.0 128 ngb vss

tracks
select top cell
gds write charge_pump.gds

} err]} {
    puts stderr "charge_pump.tcl: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
