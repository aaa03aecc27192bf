# Charge pump layout

# Current source units: device, finger width and length. Rows a and b of an
# array sit half a pitch apart and share one strip channel, and 3.8 um keeps
# every drain strip of one row at least 0.3 um clear of the other row's.
set up_unit {sg13_lv_pmos 10 1}
set down_unit {sg13_lv_nmos 4 2}
set pitch 3.8

# Unit nets by letter: gate, source, drain. B is the base group, 0 the icp0
# group, R the replica and X a dummy.
set up_codes {B {vbp hpb sp} 0 {vbp hp0 sp0} R {vbp hpr spr} X {vdd vdd vdd}}
set down_codes {B {iref fnb sn} 0 {iref fn0 sn0} R {iref fnr snr} X {vss vss vss}}

# Unit order, the same for the up and down arrays so that a group's up and
# down units share columns. Each row reads the same both ways about the
# array's centre, and row a has the centre unit.
set row_a {B 0 B R B B R 0 B X B 0 R B B R B 0 B}
set row_b {B R B 0 B B 0 R B B R 0 B B 0 B R B}
set end_dummies 1

# Device tables, one device a line: name, finger width, length, fingers,
# gate, drain, source, and for PMOS the well's net. Consecutive PMOS on one
# well net share a well.

# Footers and headers, in the arrays' outer rows left of the units
set footers {
    XMNFb 2 0.13 10 lo_b fnb vss
    XMNF0 2 0.13 4 en0 fn0 vss
    XMNFR 2 0.13 4 vdd fnr vss
}
set headers {
    XMPHb 4 0.13 10 loop_open hpb vdd vdd
    XMPH0 4 0.13 4 enb0 hp0 vdd vdd
    XMPHR 4 0.13 4 vss hpr vdd vdd
}

# Reference diode and vctrl preset, left of the switch block
set drive_n {
    XMNREF 4.2 2 4 iref iref vss
    XMNPR 1 0.13 1 loop_open pbot vss
    XMNPS 2 0.13 1 loop_open vctrl vpre
}
set drive_p {
    XMPPR 2 0.13 1 lo_b pt vdd vdd
    XMPPS 4 0.13 1 lo_b vctrl vpre vdd
}

# Steering switches, mirrored about the block's centre: output side left,
# dummy side right. Each output switch and its dummy are interleaved on
# one diffusion (A the output, B the dummy) between end dummies. The icp0
# group's switches have rows of their own, so that each switch well is one
# piece.
set switch_n0 {
    XMNSW0/XMNSD0 0.3 0.13 -ABBA- dn/dn_b vctrl/vdum sn0
}
set switch_n {
    XMNCW 0.15 0.13 7 dn_b vctrl vctrl
    XMNSW/XMNSD 0.3 0.13 -ABBAABBAAB- dn/dn_b vctrl/vdum sn
    XMNCD 0.15 0.13 7 dn vdum vdum
}
set switch_p {
    XMPCW 0.4 0.13 7 up vctrl vctrl vctrl
    XMPSW/XMPSD 0.8 0.13 -ABBAABBAAB- up_b/up vctrl/vdum sp sp
    XMPCD 0.4 0.13 7 up_b vdum vdum vdum
}
set switch_p0 {
    XMPSW0/XMPSD0 0.8 0.13 -ABBA- up_b/up vctrl/vdum sp0 sp0
}

# Replica amplifier and the replica's switches, right of the switch block.
# Each pair stands side by side, mirrored about the input pair.
set replica_n {
    XMNT 4.2 2 1 iref tn vss
    XMNO 1 1 1 na vbp vss
    XMNA 1 1 1 na na vss
    XMN1 2 0.5 1 vrep pa tn
    XMN2 2 0.5 1 vctrl pb tn
    XMNB 1 1 1 nb nb vss
    XMNX 1 1 1 nb pa vss
    XMNRS 0.3 0.13 2 vdd vrep snr
}
set replica_p {
    XMPT 5 1 1 vbpf tp vdd vdd
    XMPO 2 1 1 pa vbp vdd vdd
    XMPA 2 1 1 pa pa vdd vdd
    XMP1 4 0.5 1 vrep na tp vdd
    XMP2 4 0.5 1 vctrl nb tp vdd
    XMPB 2 1 1 pb pb vdd vdd
    XMPX 2 1 1 pb na vdd vdd
    XMPRS 0.8 0.13 2 vss vrep spr spr
}

# Dummy-node buffer and the tail bias, in the column right of the arrays,
# two rows a type with each matched pair in one row
set buffer_n {
    XMNPF 4.2 2 2 iref vbpf vss
    XMNTD 4.2 2 2 iref tnD vss
    XMN1D 4 0.5 1 vctrl paD tnD
    XMN2D 4 0.5 1 vdum pbD tnD
}
set buffer_p {
    XMPF 5 1 2 vbpf vbpf vdd vdd
    XMPTD 5 1 2 vbpf tpD vdd vdd
    XMP1D 8 0.5 1 vctrl naD tpD vdd
    XMP2D 8 0.5 1 vdum nbD tpD vdd
}
set mirror_n {
    XMNOD 2 1 4 naD vdum vss
    XMNAD 2 1 1 naD naD vss
    XMNBD 2 1 1 nbD nbD vss
    XMNXD 2 1 1 nbD paD vss
}
set mirror_p {
    XMPOD 4 1 4 paD vdum vdd vdd
    XMPAD 4 1 1 paD paD vdd vdd
    XMPBD 4 1 1 pbD pbD vdd vdd
    XMPXD 4 1 1 pbD naD vdd vdd
}

# Code gating: kit cell, width, and pins as net x y
set logic {
    xlo sg13g2_inv_1 1.44 {loop_open 0.4675 1.685 lo_b 0.97 2.5}
    xen0 sg13g2_nand2_1 1.92 {icp0 1.435 1.685 lo_b 0.475 1.685 enb0 0.96 2.5}
    xenp0 sg13g2_inv_1 1.44 {enb0 0.4675 1.685 en0 0.97 2.5}
}

# Preset divider: rppd width and length, then name, top net, bottom net
set divider_size {1 38}
set divider {
    XRPT pt vpre
    XRPB vpre pbot
}

# MIM capacitors at the top right, left to right: name, side, then top
# and bottom plate nets, each with the column of the spine it joins
set capacitors {
    XCDUM 26 vdum S vss A
    XCC 26 vbp R vrep R
}

# Gap between wells on different nets
set well_gap 1.8

# Track step of the switch gate channels. The two lines of a pair swing in
# opposite directions, so their tracks stand 2.1 um apart rather than at
# the 0.3 um space.
set gate_step 2.4

# Switch gate lines on Metal5 from the left edge, bottom up, and their
# spacing. The two lines of a pair never stand side by side.
set gate_lines {dn up dn_b up_b}
set gate_pitch 4.5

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

# Channels: one Metal3 track a net, step apart (0.6 um unless given), from
# y0 upwards. A channel belongs to a column (side): A for the arrays'
# full-width channels, L, S, R or C for the columns of the middle band and
# the right.
proc chan {name y0 nets side {step 0.6}} {
    set k 0
    foreach net $nets {
        set ::track($name,$net) [expr {$y0 + $step * $k}]
        incr k
    }
    set ::side($name) $side
    return [expr {$y0 + $step * ($k - 1)}]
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
proc mos {name type w l nf x y side {conn 1}} {
    set key [list $type $w $l $nf $side $conn]
    if {![info exists ::gen($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type gentmp w $w l $l nf $nf topc [expr {$side eq "n"}] \
            botc [expr {$side eq "s"}] conn_gates $conn guard 0 viagate 0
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

# Finger pitch. Under 0.3 um the generator dogbones the diffusion at each
# contact and moves the contacts 0.06 um further from the gate.
proc fpitch {w l} { expr {$w < 0.295 ? $l + 0.44 : $l + 0.38} }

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
    foreach i $which { lappend xs [expr {$x + ($i - $nf / 2.0) * [fpitch $w $l]}] }
    return $xs
}

# Run source or drain strips on Metal2 out to a channel track
proc sd {name which net ch} {
    lassign $::dev($name) x y w l nf side
    set t [ty $ch $net]
    if {($t > $y) == ($side eq "n")} { error "$name: $net track on the gate side" }
    set dir [expr {$t > $y ? 1 : -1}]
    set y0 [expr {$y + $dir * max($w / 2.0 - 0.1, 0.0)}]
    foreach xs [strips $name $which] {
        # Narrow fingers' contacts hold too little Metal1 alone
        if {$w < 0.6} { rect metal1 [expr {$xs - 0.1}] $y [expr {$xs + 0.1}] [expr {$y + $dir * 0.5}] }
        rect metal2 [expr {$xs - 0.1}] $y0 [expr {$xs + 0.1}] [expr {$t + $dir * 0.15}]
        cut via2 $xs $t
        reach $ch $net $xs
    }
}

# Run a finger's gate contact (the first by default) out to a channel
# track. The via to Metal2 stands 0.6 um off the contact bar, clear of the
# drain strips.
proc gate {name net ch {finger 0}} {
    lassign $::dev($name) x y w l nf side
    set t [ty $ch $net]
    set dir [expr {$side eq "n" ? 1 : -1}]
    if {($t - $y) * $dir < 0} { error "$name: gate track $net on the strip side" }
    set xg [expr {$x + ($finger + 0.5 - $nf / 2.0) * [fpitch $w $l]}]
    set yb [expr {$y + $dir * ($w / 2.0 + 0.22)}]
    set yv [expr {$yb + $dir * 0.6}]
    if {($t - $yv) * $dir < 0.3} { error "$name: gate track $net under its via" }
    set end [expr {$t + $dir * 0.15}]
    if {abs($end - $yv) < 0.8} { set end [expr {$yv + $dir * 0.8}] }
    rect metal1 [expr {$xg - 0.15}] $yb [expr {$xg + 0.15}] [expr {$yv + $dir * 0.15}]
    cut via1 $xg $yv
    rect metal2 [expr {$xg - 0.1}] [expr {$yv - $dir * 0.15}] [expr {$xg + 0.1}] $end
    cut via2 $xg $t
    reach $ch $net $xg
}

# Substrate or well tap strip under a channel track, tied up to it at both
# ends
proc tap {kind x1 x2 ch net} {
    set y [ty $ch $net]
    if {$kind eq "p"} { set diff psubdiff; set cont psc } else { set diff nsubdiff; set cont nsc }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.15}] [expr {$y - 0.1}] [expr {$x2 - 0.15}] [expr {$y + 0.1}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    foreach x [list [expr {$x1 + 0.6}] [expr {$x2 - 0.6}]] {
        cut via1 $x $y
        cut via2 $x $y
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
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

# GDS of one cell holding an EXTBlock (111/0) box, read back with readonly
# set. Magic leaves that layer out of the rppd it writes, and without it the
# resistor is no device to LVS.
proc extblock {file cell hw hh} {
    set time [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set out [binary format SS 6 2][binary format S 600]
    foreach {type data} [list 0x0102 $time 0x0206 "MARKER" \
        0x0305 [binary format H* 3e4189374bc6a7ef3944b82fa09b5a51] 0x0502 $time 0x0606 $cell \
        0x0800 "" 0x0d02 [binary format S 111] 0x0e02 [binary format S 0] \
        0x1003 [binary format I10 [list -$hw -$hh $hw -$hh $hw $hh -$hw $hh -$hw -$hh]] \
        0x1100 "" 0x0700 "" 0x0400 ""] {
        if {[string length $data] % 2} { append data "\0" }
        append out [binary format SS [expr {[string length $data] + 4}] $type] $data
    }
    set fd [open $file wb]
    puts -nonewline $fd $out
    close $fd
}

# Fingers of a table entry: a number, or an interleave pattern such as
# ABBA, one letter a finger
proc nfin {nf} { expr {[string is integer $nf] ? $nf : [string length $nf]} }

proc width_of {w l nf} { expr {[nfin $nf] * [fpitch $w $l] + 0.3} }

# Place a device, or an interleaved pair: names, gates and drains of a
# pair are written A/B, and its pattern gives each finger's device, a dash
# being an end dummy. Both devices share the source strips, so every drain
# strip must have one device on both sides. A dummy takes the drain net of
# its neighbour on its gate and both strips; its gate is tied on Metal1 to
# its outer strip.
proc place {name type w l nf g d s x y side gch sdch} {
    if {[string first / $name] < 0} {
        mos $name $type $w $l $nf $x $y $side
        gate $name $g $gch
        sd $name d $d $sdch
        sd $name s $s $sdch
        return
    }
    set n [string length $nf]
    set core [string trim $nf -]
    set lead [expr {[string first [string index $core 0] $nf]}]
    set last [expr {$lead + [string length $core]}]
    mos $name $type $w $l $n $x $y $side 0
    set gates [dict create A [lindex [split $g /] 0] B [lindex [split $g /] 1]]
    set drains [dict create A [lindex [split $d /] 0] B [lindex [split $d /] 1]]
    set pitch [fpitch $w $l]
    set dir [expr {$side eq "n" ? 1 : -1}]
    for {set i 0} {$i < $n} {incr i} {
        set letter [string index $nf $i]
        if {$letter ne "-"} {
            # Join a run of fingers of one device on Metal1 and take it out
            # from the run's centre, so that the two devices' risers stand
            # further apart
            set j $i
            while {[string index $nf [expr {$j + 1}]] eq $letter} { incr j }
            set yb [expr {$y + $dir * ($w / 2.0 + 0.22)}]
            set xi [expr {$x + ($i + 0.5 - $n / 2.0) * $pitch}]
            set xj [expr {$x + ($j + 0.5 - $n / 2.0) * $pitch}]
            rect metal1 [expr {$xi - 0.15}] $yb [expr {$xj + 0.15}] [expr {$yb + $dir * 0.3}]
            gate $name [dict get $gates $letter] $gch [expr {($i + $j) / 2.0}]
            set i $j
            continue
        }
        set xg [expr {$x + ($i + 0.5 - $n / 2.0) * $pitch}]
        set xo [expr {$i < $lead ? $xg - 0.5 * $pitch : $xg + 0.5 * $pitch}]
        set yb [expr {$y + $dir * ($w / 2.0 + 0.22)}]
        rect metal1 [expr {min($xo, $xg) - 0.15}] $yb [expr {max($xo, $xg) + 0.15}] [expr {$yb + $dir * 0.3}]
        rect metal1 [expr {$xo - 0.15}] [expr {$y + $dir * ($w / 2.0 - 0.1)}] [expr {$xo + 0.15}] $yb
    }
    for {set k 0} {$k <= $n} {incr k} {
        set c [expr {min(max($k, $lead), $last) - $lead}]
        if {$c % 2} { sd $name [list $k] $s $sdch; continue }
        set left [string index $core [expr {$c - 1}]]
        set right [string index $core $c]
        if {$c > 0 && $c < [string length $core] && $left ne $right} { error "$name: drain strip $k between $left and $right" }
        sd $name [list $k] [dict get $drains [expr {$c > 0 ? $left : $right}]] $sdch
    }
}

# Place NMOS left to right from x0, 0.8 um apart, diffusions aligned at edge
# (their bottoms for gates up, their tops for gates down)
proc nrow {devices side edge x0 gch sdch} {
    set x $x0
    foreach {name w l nf g d s} $devices {
        set half [expr {[width_of $w $l $nf] / 2.0}]
        set x [expr {$x + $half}]
        set y [expr {$side eq "n" ? $edge + $w / 2.0 : $edge - $w / 2.0}]
        place $name sg13_lv_nmos $w $l $nf $g $d $s $x $y $side $gch $sdch
        set x [expr {$x + $half + 0.8}]
    }
    return $x
}

# Place a PMOS row, gates up, one well a run of devices on the same well
# net, each well tapped under its net's track in the strip channel. The
# wells stand well_gap apart.
proc prow {devices edge x0 gch sdch} {
    set x [expr {$x0 + 1.45}]
    set groups {}
    set last ""
    foreach {name w l nf g d s well} $devices {
        if {$well ne $last} {
            if {$last ne ""} {
                lappend groups [list $last $gx0 [expr {$x - 0.8}]]
                set x [expr {$x - 0.8 + 2.9 + $::well_gap}]
            }
            set gx0 $x
            set last $well
        }
        set half [expr {[width_of $w $l $nf] / 2.0}]
        set x [expr {$x + $half}]
        place $name sg13_lv_pmos $w $l $nf $g $d $s $x [expr {$edge + $w / 2.0}] n $gch $sdch
        set x [expr {$x + $half + 0.8}]
    }
    lappend groups [list $last $gx0 [expr {$x - 0.8}]]
    set wmax 0
    foreach {name w l nf g d s well} $devices { if {$w > $wmax} { set wmax $w } }
    foreach group $groups {
        lassign $group net gx0 gx1
        tap n [expr {$gx0 - 1.1}] [expr {$gx1 + 1.1}] $sdch $net
        rect nwell [expr {$gx0 - 1.45}] [expr {[ty $sdch $net] - 0.55}] [expr {$gx1 + 1.45}] [expr {$edge + $wmax + 0.6}]
    }
    return [expr {$x - 0.8 + 1.45}]
}

proc rowlen {devices stride} {
    set len 0
    foreach entry [chunks $devices $stride] {
        lassign $entry name w l nf
        set len [expr {$len + [width_of $w $l $nf] + 0.8}]
    }
    return $len
}

# Width a PMOS row takes in prow, wells included
proc prowlen {devices} {
    set len 2.9
    set last ""
    foreach {name w l nf g d s well} $devices {
        if {$last ne "" && $well ne $last} { set len [expr {$len + 2.9 + $::well_gap}] }
        set len [expr {$len + [width_of $w $l $nf] + 0.8}]
        set last $well
    }
    return [expr {$len - 0.8}]
}

proc chunks {devices stride} {
    set out {}
    for {set i 0} {$i < [llength $devices]} {incr i $stride} { lappend out [lrange $devices $i [expr {$i + $stride - 1}]] }
    return $out
}

# Nets of a device list, in order of first use: gates (g), or drains and
# sources (d)
proc netsof {devices stride which} {
    set nets {}
    foreach entry [chunks $devices $stride] {
        lassign $entry name w l nf g d s
        set use [expr {$which eq "g" ? [split $g /] : [concat [split $d /] [list $s]]}]
        foreach n $use { if {$n ni $nets} { lappend nets $n } }
    }
    return $nets
}

proc maxw {devices stride} {
    set m 0
    foreach entry [chunks $devices $stride] { if {[lindex $entry 1] > $m} { set m [lindex $entry 1] } }
    return $m
}

# Kit gate with its origin at x y; pins are net x y, joined on Metal2 to
# tracks of channel ch above the row
proc stdcell {name cell x y ch pins} {
    if {$cell ni [cellname list allcells]} { error "no kit cell $cell" }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [f $x]um [f $y]um
    identify $name
    foreach {net px py} $pins {
        set xp [expr {$x + $px}]
        set yp [expr {$y + $py}]
        cut via1 $xp $yp
        set t [ty $ch $net]
        rect metal2 [expr {$xp - 0.1}] [expr {$yp - 0.15}] [expr {$xp + 0.1}] [expr {$t + 0.15}]
        cut via2 $xp $t
        reach $ch $net $xp
    }
}

# Place the units of one array row, end dummies included, centred on xc
proc unitrow {prefix row codes unit xc edge side gch sdch} {
    lassign $unit type w l
    set units [concat [lrepeat $::end_dummies X] $row [lrepeat $::end_dummies X]]
    set x0 [expr {$xc - 0.5 * $::pitch * ([llength $units] - 1)}]
    set y [expr {$side eq "n" ? $edge + $w / 2.0 : $edge - $w / 2.0}]
    set k 0
    foreach u $units {
        set name "$prefix$k"
        mos $name $type $w $l 1 [expr {$x0 + $k * $::pitch}] $y $side
        lassign [dict get $codes $u] g s d
        gate $name $g $gch
        sd $name s $s $sdch
        sd $name d $d $sdch
        incr k
    }
}

# Nets of an array's units: gates, or sources and drains
proc codenets {codes which} {
    set nets {}
    foreach {u list} $codes {
        lassign $list g s d
        set use [expr {$which eq "g" ? [list $g] : [list $s $d]}]
        foreach n $use { if {$n ni $nets} { lappend nets $n } }
    }
    return $nets
}

proc dget {d key default} {
    if {[dict exists $d $key]} { return [dict get $d $key] }
    return $default
}

# Mean height of a net's tracks in some channels
proc mean_y {net chs} {
    set sum 0.0
    foreach ch $chs { set sum [expr {$sum + [ty $ch $net]}] }
    return [expr {$sum / [llength $chs]}]
}

proc unique {nets} {
    set out {}
    foreach n $nets { if {$n ni $out} { lappend out $n } }
    return $out
}

# Vias from Metal1 or Metal2 up to Metal5
proc stack {x y from} {
    for {set k $from} {$k <= 4} {incr k} {
        rect metal$k [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        cut via$k $x $y
    }
}

# Metal4 spine at x joining a net's tracks in several channels, with a via
# to Metal5 at each height in ys
proc spine {net x chans ys} {
    set all $ys
    foreach y $ys { cut via4 $x $y 0.2 0.2; rect metal5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
    foreach ch $chans {
        set t [ty $ch $net]
        lappend all $t
        cut via3 $x $t
        reach $ch $net $x
    }
    set all [lsort -real $all]
    rect metal4 [expr {$x - 0.15}] [expr {[lindex $all 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $all end] + 0.15}]
}

# Top plate strap on TopMetal1 from x y to a spine at xs, down to Metal5
proc topstrap {x y xs} {
    rect metal6 [expr {min($x, $xs - 1.0)}] [expr {$y - 1.0}] [expr {max($x, $xs + 1.0)}] [expr {$y + 1.0}]
    rect via5 [expr {$xs - 0.5}] [expr {$y - 0.5}] [expr {$xs + 0.5}] [expr {$y + 0.5}]
    rect metal5 [expr {$xs - 0.8}] [expr {$y - 0.8}] [expr {$xs + 0.8}] [expr {$y + 0.8}]
}

# An NMOS row with gates down and a PMOS row with gates up above it, each
# with its gate and strip channels, from x0 y0 in column col. Returns the
# right end and the top track.
proc rowpair {prefix col x0 y0 ntable ptable} {
    set top [chan ${prefix}ng [expr {$y0 + 0.6}] [unique [concat vss [netsof $ntable 7 g]]] $col]
    set yn [expr {$top + 1.3 + [maxw $ntable 7]}]
    set top [chan ${prefix}nsd [expr {$yn + 0.7}] [netsof $ntable 7 d] $col]
    set top [chan ${prefix}psd [expr {$top + 1.2}] [netsof $ptable 8 d] $col]
    set yp [expr {$top + 0.7}]
    set top [chan ${prefix}pg [expr {$yp + [maxw $ptable 8] + 1.3}] [netsof $ptable 8 g] $col]
    set xn [nrow $ntable s $yn $x0 ${prefix}ng ${prefix}nsd]
    set xp [prow $ptable $yp [expr {$x0 - 1.45}] ${prefix}pg ${prefix}psd]
    tap p [expr {$x0 - 1.5}] [expr {$xn + 1.0}] ${prefix}ng vss
    return [list [expr {max($xn + 1.0, $xp)}] $top]
}

if {[catch {

# Check the tables
foreach row [list $row_a $row_b] {
    if {$row ne [lreverse $row]} { error "unit row $row is not symmetric" }
}
if {[llength $row_a] % 2 != 1 || [llength $row_b] % 2 != 0} { error "row a needs a centre unit and row b none" }
foreach codes [list $up_codes $down_codes] {
    foreach u [concat $row_a $row_b] { if {![dict exists $codes $u]} { error "no nets for unit $u" } }
}
foreach table {footers drive_n switch_n0 switch_n replica_n buffer_n mirror_n} {
    if {[llength [set $table]] % 7} { error "table $table needs 7 fields a device" }
}
foreach table {headers drive_p switch_p switch_p0 replica_p buffer_p mirror_p} {
    if {[llength [set $table]] % 8} { error "table $table needs 8 fields a device" }
}

# Kit gates, kept as drawn in the kit's GDS
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load charge_pump
box values 0 0 0 0

# Floorplan. The down array is at the bottom and the up array at the top,
# both full width. Between them stand three columns: the reference diode,
# preset devices and logic (L), the switch block on the arrays' centroid
# (S) and the replica amplifier with the replica switches (R). Right of
# the arrays a column (C) holds the dummy-node buffer with both capacitors
# above it, and the preset divider stands left of everything. Each device
# row sends its gates to a Metal3 channel on one side and its strips to
# one on the other. Metal4 spines join a net's tracks within a column and
# to the nearest array channel, and Metal5 buses join what no array
# channel joins.

# Set the columns: divider, footers and headers, then the arrays about xc
set xa 0.0
set nunits [expr {max([llength $row_a], [llength $row_b]) + 2 * $end_dummies}]
set xc [expr {$xa + max([rowlen $footers 7], [prowlen $headers]) + 2.0 + 0.5 * $pitch * ($nunits - 1)}]
set xarr [expr {$xc + 0.5 * $pitch * ($nunits - 1) + 2.0}]
set xtap [expr {$xa - 1.5}]
set xdiv [expr {$xtap - 9.5}]
set xleft $xdiv
set dw [lindex $down_unit 1]
set uw [lindex $up_unit 1]

# Draw the down array. Row a gates down to nga and row b up to ngb.
set top [chan nga 0 [unique [concat vss [netsof $footers 7 g] [lreverse [codenets $down_codes g]]]] A]
set yna [expr {$top + 1.3 + $dw}]
set top [chan nsd [expr {$yna + 0.7}] [unique [concat sn sn0 snr [codenets $down_codes d] [netsof $footers 7 d]]] A]
set ynb [expr {$top + 0.7}]
set top [chan ngb [expr {$ynb + $dw + 1.3}] [unique [concat [codenets $down_codes g] vss]] A]
unitrow Na $row_a $down_codes $down_unit $xc $yna s nga nsd
unitrow Nb $row_b $down_codes $down_unit $xc $ynb n ngb nsd
nrow $footers s $yna $xa nga nsd
tap p $xtap [expr {$xarr + 1.0}] nga vss
tap p $xtap [expr {$xarr + 1.0}] ngb vss
set ymid0 [expr {$top + 1.2}]

# Size the switch block and its guard ring about xc
set wsw [expr {max([prowlen $switch_p], [prowlen $switch_p0], [rowlen $switch_n 7], [rowlen $switch_n0 7])}]
set xs0 [expr {$xc - 0.5 * $wsw - 1.3}]
set xs1 [expr {$xc + 0.5 * $wsw + 1.3}]

# Column L: the NMOS row, then the PMOS row with the logic beside it
set xlg [expr {$xa + 1.2}]
set wlg 0.0
foreach {name cell width pins} $logic { set wlg [expr {$wlg + $width}] }
set xm0 [expr {$xlg + $wlg + 3.5}]
set top [chan mng [expr {$ymid0 + 0.6}] [unique [concat vss [lreverse [netsof $drive_n 7 g]]]] L]
set ymn [expr {$top + 1.3 + [maxw $drive_n 7]}]
set top [chan mnsd [expr {$ymn + 0.7}] [netsof $drive_n 7 d] L]
set top [chan mpsd [expr {$top + 1.2}] [netsof $drive_p 8 d] L]
set ymp [expr {$top + 0.7}]
set lgnets {}
foreach {name cell width pins} $logic { foreach {net px py} $pins { lappend lgnets $net } }
set ltop [chan mpg [expr {$ymp + [maxw $drive_p 8] + 1.3}] \
    [unique [concat [netsof $drive_p 8 g] $lgnets icp1 icp2 vss vdd]] L]
set xmn [nrow $drive_n s $ymn $xm0 mng mnsd]
set xmp [prow $drive_p $ymp $xm0 mpg mpsd]
tap p [expr {$xm0 - 1.5}] [expr {$xmn + 1.0}] mng vss
if {max($xmn + 1.0, $xmp) > $xs0 - 1.5} { error "column L runs into the switch block" }

# Place the logic and tie its rails at the left end to the vss and vdd tracks
set x $xlg
foreach {name cell width pins} $logic {
    stdcell $name $cell $x $ymp mpg $pins
    set x [expr {$x + $width}]
}
rect metal1 [expr {$xlg - 1.2}] [expr {$ymp - 0.22}] $xlg [expr {$ymp + 0.22}]
rect metal1 [expr {$xlg - 1.2}] [expr {$ymp + 3.56}] $xlg [expr {$ymp + 4.0}]
foreach {net xs ys} [list vss [expr {$xlg - 0.9}] $ymp vdd [expr {$xlg - 0.4}] [expr {$ymp + 3.78}]] {
    cut via1 $xs $ys
    set t [ty mpg $net]
    rect metal2 [expr {$xs - 0.1}] [expr {$ys - 0.15}] [expr {$xs + 0.1}] [expr {$t + 0.15}]
    cut via2 $xs $t
    reach mpg $net $xs
}

# Column S: two NMOS rows over a vss track whose tap is the guard ring's
# bottom side, then two PMOS rows with the switches in their own wells.
# The order of a pair's gate tracks is swapped between the two rows of a
# type, so that each line has one track beside its row and one beside the
# next channel.
set top [chan Sr [expr {$ymid0 + 0.6}] {vss} S]
set top [chan Sn0g [expr {$top + 1.8}] {dn dn_b} S $gate_step]
set ysn0 [expr {$top + 1.3 + [maxw $switch_n0 7]}]
set top [chan Sn0sd [expr {$ysn0 + 0.7}] [netsof $switch_n0 7 d] S]
set top [chan Sng [expr {$top + 1.2}] {dn_b dn} S $gate_step]
set ysn [expr {$top + 1.3 + [maxw $switch_n 7]}]
set top [chan Snsd [expr {$ysn + 0.7}] [netsof $switch_n 7 d] S]
set top [chan Spsd [expr {$top + 1.2}] [netsof $switch_p 8 d] S]
set ysp [expr {$top + 0.7}]
set top [chan Spg [expr {$ysp + [maxw $switch_p 8] + 1.3}] [netsof $switch_p 8 g] S $gate_step]
set top [chan Sp0sd [expr {$top + 1.2}] [netsof $switch_p0 8 d] S]
set ysp0 [expr {$top + 0.7}]
set stop [chan Sp0g [expr {$ysp0 + [maxw $switch_p0 8] + 1.3}] [netsof $switch_p0 8 g] S $gate_step]
nrow $switch_n0 s $ysn0 [expr {$xc - 0.5 * [rowlen $switch_n0 7] + 0.4}] Sn0g Sn0sd
nrow $switch_n s $ysn [expr {$xc - 0.5 * [rowlen $switch_n 7] + 0.4}] Sng Snsd
prow $switch_p $ysp [expr {$xc - 0.5 * [prowlen $switch_p]}] Spg Spsd
prow $switch_p0 $ysp0 [expr {$xc - 0.5 * [prowlen $switch_p0]}] Sp0g Sp0sd
set yr1 [expr {$stop + 1.2}]
tap p $xs0 $xs1 Sr vss
set yr0 [expr {[ty Sr vss] - 0.3}]
foreach {rx1 ry1 rx2 ry2} [list $xs0 [expr {$yr1 - 0.6}] $xs1 $yr1 \
    $xs0 $yr0 [expr {$xs0 + 0.6}] $yr1 [expr {$xs1 - 0.6}] $yr0 $xs1 $yr1] {
    rect psubdiff $rx1 $ry1 $rx2 $ry2
    rect psc [expr {$rx1 + 0.15}] [expr {$ry1 + 0.15}] [expr {$rx2 - 0.15}] [expr {$ry2 - 0.15}]
    rect metal1 [expr {$rx1 + 0.1}] [expr {$ry1 + 0.1}] [expr {$rx2 - 0.1}] [expr {$ry2 - 0.1}]
}

# Column R: the replica amplifier's NMOS row and its PMOS row, with the
# replica switches at their ends
lassign [rowpair R R [expr {$xs1 + 2.5}] $ymid0 $replica_n $replica_p] xrend rtop

# Draw the up array. Row b gates down to pgb and row a up to pga.
set ymid1 [expr {max($ltop, $yr1, $rtop) + 1.2}]
set top [chan pgb $ymid1 [unique [concat vdd [lreverse [codenets $up_codes g]]]] A]
set ypb [expr {$top + 1.3 + $uw}]
set top [chan psd [expr {$ypb + 0.7}] [unique [concat sp sp0 spr [codenets $up_codes d] [netsof $headers 8 d]]] A]
set ypa [expr {$top + 0.7}]
set top [chan pga [expr {$ypa + $uw + 1.3}] [unique [concat [lsearch -all -inline -not [codenets $up_codes g] vdd] \
    [netsof $headers 8 g] vdd]] A]
unitrow Pb $row_b $up_codes $up_unit $xc $ypb s pgb psd
unitrow Pa $row_a $up_codes $up_unit $xc $ypa n pga psd
prow $headers $ypa [expr {$xa - 1.45}] pga psd
tap n $xtap [expr {$xarr + 1.0}] pgb vdd
tap n $xtap [expr {$xarr + 1.0}] pga vdd
rect nwell [expr {$xtap - 0.5}] [expr {[ty pgb vdd] - 0.6}] [expr {$xarr + 1.5}] [expr {[ty pga vdd] + 1.0}]
set ytop [expr {[ty pga vdd] + 1.0}]

# Column C: the buffer's two row pairs from the bottom
set xcol [expr {max($xarr + 1.5, $xrend) + 2.0}]
lassign [rowpair C1 C [expr {$xcol + 3.5}] 0 $buffer_n $buffer_p] xc1 top
lassign [rowpair C2 C [expr {$xcol + 3.5}] [expr {$top + 0.6}] $mirror_n $mirror_p] xc2 ctop
set xright [expr {max($xc1, $xc2) + 0.5}]

# Capacitors at the top right, flush with the buffer column's right edge,
# so that the Miller capacitor's plate covers no unit. Their bottom plates
# link on Metal5 and their top plates strap on TopMetal1, each to a spine
# beside them. The gap between them holds two spines and keeps a strap
# clear of the next top plate.
set capw 27.2
set capgap 6.0
set ncap [expr {[llength $capacitors] / 6}]
set xcap [expr {$xright - $capw * $ncap - $capgap * ($ncap - 1)}]
set ycap0 [expr {$ytop - 0.5 - $capw}]
set capties {}
set caps {}
foreach {name size ntop tcol nbot bcol} $capacitors {
    set cx [expr {$xcap + 0.5 * $capw}]
    set cy [expr {$ycap0 + 0.5 * $capw}]
    set capat($name) [list $cx $cy]
    lappend capties $nbot:$bcol [expr {$cy - 8.0}] $ntop:$tcol [expr {$cy + 6.0}]
    lappend caps [list $xcap [expr {$xcap + $capw}]]
    set xcap [expr {$xcap + $capw + $capgap}]
}

# Place the divider column left of the footers and logic
lassign $divider_size rw rl
set yr [expr {$rl / 2.0 + 2.0}]

# Bring the logic's inputs in on the left. The switch gate lines come in
# on Metal5 over column L, each alone at its own height.
foreach net {icp0 icp1 icp2} { pin $net mpg [expr {$xleft + 0.3}] }
set k 0
foreach net $gate_lines {
    dict set gatey $net [expr {$ymid0 + 4.5 + $gate_pitch * $k}]
    incr k
}

# Divider pads and rings reach their spines on Metal5 at these heights,
# moved up until the via stacks stay off the input tracks that cross the
# divider's column
set inputs {mpg icp0 mpg icp1 mpg icp2}
for {set k 0} {$k < 40} {incr k} {
    set ties {}
    set yoff 0.0
    foreach {name ntop nbot} $divider {
        set y [expr {$yr + $yoff}]
        lappend ties $ntop [expr {$y + $rl / 2.0 + 0.24}] $nbot [expr {$y - $rl / 2.0 - 0.24}] \
            vss [expr {$y - $rl / 2.0 + 4.0}]
        set yoff [expr {$yoff + 2.0}]
    }
    set clear 1
    foreach {net y} $ties {
        foreach {ch pin} $inputs { if {abs($y - [ty $ch $pin]) < 0.8} { set clear 0 } }
        dict for {gnet gy} $gatey { if {abs($y - $gy) < $gate_pitch} { set clear 0 } }
    }
    if {$clear} { break }
    set yr [expr {$yr + 0.3}]
}
if {!$clear} { error "no height for the divider clear of the input tracks" }

# Plan the spines: for every net one in each column it uses, joined to
# the nearest array channel on that net, and one in column L joining the
# array channels when there are several. Column C joins no array channel.
set chans {}
foreach key [array names span] {
    lassign [split $key ,] ch net
    if {$ch ni [dget $chans $net {}]} { dict lappend chans $net $ch }
}
set plan {}
foreach net [lsort [dict keys $chans]] {
    set bycol {}
    foreach ch [dict get $chans $net] { dict lappend bycol $side($ch) $ch }
    set arr [dget $bycol A {}]
    if {[llength $arr] >= 2} { dict set plan $net:A [list $net L $arr 1] }
    foreach col {L S R C} {
        if {![dict exists $bycol $col]} { continue }
        set chs [dict get $bycol $col]
        set joined 0
        if {$col ne "C" && [llength $arr]} {
            set ym [mean_y $net $chs]
            set near [lindex $arr 0]
            foreach ch $arr { if {abs([ty $ch $net] - $ym) < abs([ty $near $net] - $ym)} { set near $ch } }
            lappend chs $near
            set joined 1
        }
        dict set plan $net:$col [list $net $col $chs $joined]
    }
}

# Heights where each spine meets Metal5: divider ties in column L, and
# the capacitors' plates at the spines their table names
foreach {net y} $ties { dict lappend tiey $net:L $y }
foreach {id y} $capties { dict lappend tiey $id $y }
dict for {net y} $gatey { dict lappend tiey $net:S $y }
foreach id [dict keys $tiey] {
    if {![dict exists $plan $id]} { lassign [split $id :] net col; dict set plan $id [list $net $col {} 0] }
}

# Buses: a net whose spines are not all joined through the arrays gets a
# Metal5 bus through those that are not, and through its rightmost spine
# that is
set order {A 0 L 1 S 2 R 3 C 4}
set buses {}
foreach net [lsort [dict keys $chans]] {
    set loose {}
    set joined {}
    foreach id [dict keys $plan] {
        lassign [dict get $plan $id] n col chs j
        if {$n ne $net} { continue }
        if {$j || $col eq "A"} { lappend joined $id } else { lappend loose $id }
    }
    if {[llength $loose] + ([llength $joined] > 0) < 2} { continue }
    set members $loose
    if {[llength $joined]} {
        set best [lindex $joined 0]
        foreach id $joined {
            if {[dict get $order [lindex [split $id :] 1]] > [dict get $order [lindex [split $best :] 1]]} { set best $id }
        }
        lappend members $best
    }
    dict set buses $net $members
}
if {![dict exists $buses vctrl]} { error "vctrl has no bus to take it out" }

# Bus heights, below the capacitors and clear of every tie and each other
set used {}
foreach {net y} [concat $ties $capties $gatey] { lappend used $y }
set ybus [expr {$ymid1 - 1.2}]
foreach net [dict keys $buses] {
    while {1} {
        set clear 1
        foreach y $used { if {abs($y - $ybus) < 1.2} { set clear 0 } }
        if {$clear} { break }
        set ybus [expr {$ybus - 1.2}]
    }
    if {$ybus < 1.0} { error "no room for the $net bus" }
    dict set busy $net $ybus
    lappend used $ybus
    foreach id [dict get $buses $net] { dict lappend tiey $id $ybus }
}

# Regions where each column's spines may stand
set region(A) [list [expr {$xa + 0.5}] [expr {$xs0 - 0.8}]]
set region(L) $region(A)
set region(S) [list [expr {$xs0 + 1.0}] [expr {$xs1 - 1.0}]]
set region(R) [list [expr {$xs1 + 1.0}] [expr {$xcol - 1.0}]]
set region(C) [list [expr {$xcol + 0.3}] [expr {$xright - 0.3}]]

# Place the spines: first the switch gate lines', at the switch block's
# left end, and the switch nodes', sp and sp0 apart on either side of the
# centre, then those that reach the capacitors, which stand clear of
# every plate, then the rest
set ids [lsort [dict keys $plan]]
set xg [lindex $region(S) 0]
set prefer [dict create dn_b:S $xg dn:S [expr {$xg + $gate_pitch}] \
    up_b:S $xg up:S [expr {$xg + 1.5 * $gate_pitch}] \
    sp:S [expr {$xc - 1.2}] sn:S [expr {$xc - 1.2}] sp0:S [expr {$xc + 1.2}] sn0:S [expr {$xc + 1.2}] \
    vdum:S [expr {$xc + 2.8}]]
set gates {}
set first {}
set rest {}
foreach id $ids {
    set ys [dget $tiey $id {}]
    set high 0
    foreach y $ys { if {$y > $ycap0 - 1.0} { set high 1 } }
    lassign [dict get $plan $id] net col chs j
    if {[llength $chs] < 2 && ![llength $ys]} { dict unset plan $id; continue }
    if {$high} { lappend first $id } elseif {[dict exists $prefer $id]} { lappend gates $id } else { lappend rest $id }
}
set straps {}
foreach {name size ntop tcol nbot bcol} $capacitors { lappend straps $ntop:$tcol }
set taken {}
foreach id [concat $gates $first $rest] {
    lassign [dict get $plan $id] net col chs j
    set ys [dget $tiey $id {}]
    set xs {}
    foreach ch $chs {
        lappend ys [ty $ch $net]
        if {$side($ch) ne "A" || [llength $chs] == 1} { set xs [concat $xs $span($ch,$net)] }
    }
    if {![llength $xs]} { foreach ch $chs { set xs [concat $xs $span($ch,$net)] } }
    set ys [lsort -real $ys]
    set y0 [expr {[lindex $ys 0] - 0.8}]
    set y1 [expr {[lindex $ys end] + 0.8}]
    lassign $region($col) lo hi
    set x0 [expr {round(20.0 * [tcl::mathop::+ {*}$xs] / [llength $xs]) / 20.0}]
    if {[dict exists $prefer $id]} { set x0 [dict get $prefer $id] }
    set x0 [expr {min(max($x0, $lo), $hi)}]
    set found 0
    for {set k 0} {$k < 800} {incr k} {
        set x [expr {$x0 + 0.4 * (($k + 1) / 2) * ($k % 2 ? 1 : -1)}]
        if {$x < $lo || $x > $hi} { continue }
        set clear 1
        if {$id in $first} {
            set margin [expr {$id in $straps ? 2.7 : 1.3}]
            foreach cap $caps { if {$x > [lindex $cap 0] - $margin && $x < [lindex $cap 1] + $margin} { set clear 0 } }
        }
        foreach t $taken {
            lassign $t tx ty0 ty1
            if {abs($x - $tx) < 0.79 && $y0 < $ty1 && $y1 > $ty0} { set clear 0; break }
        }
        if {$clear} { set found 1; break }
    }
    if {!$found} { error "no room for the spine of $id" }
    set xsp($id) $x
    lappend taken [list $x $y0 $y1]
    puts [format "spine %-12s x %7.2f  y %7.2f to %7.2f" $id $x $y0 $y1]
}

# Run each switch gate line on Metal5 from its pin to its spine
dict for {net y} $gatey {
    rect metal5 $xleft [expr {$y - 0.1}] $xsp($net:S) [expr {$y + 0.1}]
    box values [f $xleft]um [f [expr {$y - 0.1}]]um [f [expr {$xleft + 0.2}]]um [f [expr {$y + 0.1}]]um
    label $net c metal5
    port make
}

# Draw the buses, vctrl's out to the right edge
dict for {net members} $buses {
    set y [dict get $busy $net]
    set xs {}
    foreach id $members { lappend xs $xsp($id) }
    set xs [lsort -real $xs]
    set x2 [expr {$net eq "vctrl" ? $xright : [lindex $xs end] + 0.3}]
    rect metal5 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    puts [format "bus   %-12s y %7.2f  x %7.2f to %7.2f" $net $y [lindex $xs 0] $x2]
}
set yout [dict get $busy vctrl]
box values [f [expr {$xright - 0.3}]]um [f [expr {$yout - 0.3}]]um [f $xright]um [f [expr {$yout + 0.3}]]um
label vctrl c metal5
port make

# Preset divider, two rppd side by side, offset so that their pad links
# pass at different heights; each guard ring is tied to vss
extblock rppd_extblock.gds rppd_extblock 680 [expr {int(round(($rl / 2.0 + 0.61) * 1000))}]
gds read rppd_extblock.gds
set xr [expr {$xdiv + 2.0}]
set yoff 0.0
foreach {name ntop nbot} $divider {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd rtmp w $rw l $rl bar 0
    select cell rtmp
    set def [instance list celldef]
    delete
    set y [expr {$yr + $yoff}]
    getcell $def child 0 0 parent [f $xr]um [f $y]um
    identify $name
    box values 0 0 0 0
    getcell rppd_extblock child 0 0 parent [f $xr]um [f $y]um
    foreach {net xp yp from} [list $ntop $xr [expr {$y + $rl / 2.0 + 0.24}] 2 $nbot $xr [expr {$y - $rl / 2.0 - 0.24}] 2 \
        vss [expr {$xr - 1.06}] [expr {$y - $rl / 2.0 + 4.0}] 1] {
        stack $xp $yp $from
        rect metal5 [expr {$xp - 0.3}] [expr {$yp - 0.3}] [expr {$xsp($net:L) + 0.3}] [expr {$yp + 0.3}]
    }
    set xr [expr {$xr + 5.0}]
    set yoff [expr {$yoff + 2.0}]
}

# Capacitors: each plate reaches its spine on the near side
foreach {name size ntop tcol nbot bcol} $capacitors {
    lassign $capat($name) cx cy
    set x0 [expr {$cx - 0.5 * $capw}]
    set y0 [expr {$cy - 0.5 * $capw}]
    box values [f $x0]um [f $y0]um [f $x0]um [f $y0]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    set xs $xsp($nbot:$bcol)
    set edge [expr {$xs < $cx ? $x0 + 2.0 : $x0 + $capw - 2.0}]
    rect metal5 [expr {$xs - 0.3}] [expr {$cy - 9.0}] $edge [expr {$cy - 7.0}]
    topstrap $cx [expr {$cy + 6.0}] $xsp($ntop:$tcol)
}

# Draw the spines and label the supply and bias pins on them
foreach id [dict keys $plan] {
    lassign [dict get $plan $id] net col chs j
    spine $net $xsp($id) $chs [dget $tiey $id {}]
}
foreach {net ch id} {loop_open pga loop_open:L iref mnsd iref:L vdd pga vdd:A vss nga vss:A} {
    pin $net $ch $xsp($id)
}
tracks

# Report the floorplan
select top cell
foreach {name x1 y1 x2 y2} [list \
    "down array" $xtap 0 [expr {$xarr + 1.0}] $ymid0 \
    "column L" $xa $ymid0 $xs0 $ymid1 \
    "switches" $xs0 $yr0 $xs1 $yr1 \
    "column R" [expr {$xs1 + 1.0}] $ymid0 $xrend $ymid1 \
    "up array" $xtap $ymid1 [expr {$xarr + 1.0}] [expr {[ty pga vdd] + 1.0}] \
    "buffer" $xcol 0 $xright $ctop \
    "capacitors" [expr {$xright - $capw * $ncap - $capgap * ($ncap - 1)}] $ycap0 $xright [expr {$ycap0 + $capw}]] {
    puts [format "block %-11s x %7.2f to %7.2f  y %7.2f to %7.2f  %6.1f x %5.1f um" $name $x1 $x2 $y1 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
gds write charge_pump.gds

} err]} {
    puts stderr "charge_pump.tcl: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
