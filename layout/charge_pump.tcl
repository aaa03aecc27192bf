# Charge pump layout

# Current source units: device, finger width and length. Rows a and b of an
# array sit half a pitch apart and share one strip channel, and 3.8 um keeps
# every drain strip of one row at least 0.3 um clear of the other row's.
set up_unit {sg13_lv_pmos 10 1}
set down_unit {sg13_lv_nmos 4 2}
set pitch 3.8

# Unit nets by letter: gate, source, drain. R marks the replica's units,
# tied off like the end dummies X until the replica branch is drawn.
set up_codes {B {gpb hpb sp} 0 {gp0 hp0 sp} R {vdd vdd vdd} X {vdd vdd vdd}}
set down_codes {B {gnb fnb sn} 0 {gn0 fn0 sn} R {vss vss vss} X {vss vss vss}}

# Unit order, the same for the up and down arrays so that a group's up and
# down units share columns. Each row reads the same both ways about the
# array's centre, and row a has the centre unit.
set row_a {B 0 B B R B B 0 B B R B B 0 B}
set row_b {B B 0 B R B 0 B B 0 B R B 0 B B}
set end_dummies 2

# Device tables, one device a line: name, finger width, length, fingers,
# gate, drain, source

# Footer and header switches, in row a's line left of the arrays
set footers {
    XMNFb 2 0.13 10 lo_b fnb vss
    XMNF0 1.75 0.13 4 en0 fn0 vss
}
set headers {
    XMPHb 4 0.13 10 loop_open hpb vdd
    XMPH0 3.5 0.13 4 enb0 hp0 vdd
}

# Source gate drive, reference diode and vctrl preset
set drive_n {
    XMTNNb 1 0.13 1 lo_b iref gnb
    XMTNDb 0.5 0.13 1 loop_open gnb vss
    XMTPNb 1 0.13 1 lo_b vbp gpb
    XMTNN0 1 0.13 1 en0 iref gn0
    XMTND0 0.5 0.13 1 enb0 gn0 vss
    XMTPN0 1 0.13 1 en0 vbp gp0
    XMNREF 4.2 2 4 iref iref vss
    XMNPR 1 0.13 1 loop_open pbot vss
    XMNPS 2 0.13 1 loop_open vctrl vpre
}
set drive_p {
    XMTNPb 2 0.13 1 loop_open gnb iref
    XMTPPb 2 0.13 1 loop_open gpb vbp
    XMTPUb 1 0.13 1 lo_b gpb vdd
    XMTNP0 2 0.13 1 enb0 gn0 iref
    XMTPP0 2 0.13 1 enb0 gp0 vbp
    XMTPU0 1 0.13 1 en0 gp0 vdd
    XMPPR 2 0.13 1 lo_b pt vdd
    XMPPS 4 0.13 1 lo_b vctrl vpre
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

# Areas kept for the blocks still being designed: least width and height.
# A 0 takes the height of the band between the arrays, or the width of the
# column right of them.
set reserved {
    switches {26 0}
    replica {22 0}
    amplifiers {0 0}
    cc {0 21}
    cdum {38 38}
}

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
    if {($t - $yv) * $dir < 0.3} { error "$name: gate track $net under its via" }
    set end [expr {$t + $dir * 0.15}]
    if {abs($end - $yv) < 0.8} { set end [expr {$yv + $dir * 0.8}] }
    rect metal1 [expr {$xg - 0.15}] $yb [expr {$xg + 0.15}] [expr {$yv + $dir * 0.15}]
    cut via1 $xg $yv
    rect metal2 [expr {$xg - 0.1}] [expr {$yv - $dir * 0.15}] [expr {$xg + 0.1}] $end
    cut via2 $xg $t
    reach $ch $net $xg
}

# Metal4 spine joining a net's tracks in several channels, and reaching the
# Metal5 links that ask for it
proc spine {net x chans} {
    set ys {}
    if {[info exists ::tie($net)]} {
        foreach y $::tie($net) { lappend ys $y; cut via4 $x $y 0.2 0.2; rect metal5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
    }
    foreach ch $chans {
        set t [ty $ch $net]
        lappend ys $t
        cut via3 $x $t
        reach $ch $net $x
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# Substrate or well tap strip under a supply track, tied up to it at both
# ends, clear of the gate stubs that end on the same track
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

# Place devices left to right from x0, 0.8 um apart, diffusions aligned at
# edge (their bottoms for gates up, their tops for gates down); each entry is
# name w l nf gate drain source, w being one finger's width
proc devrow {devices type side edge x0 gch sdch} {
    set x $x0
    foreach {name w l nf g d s} $devices {
        set half [expr {($nf * ($l + 0.38) + 0.3) / 2.0}]
        set x [expr {$x + $half}]
        set y [expr {$side eq "n" ? $edge + $w / 2.0 : $edge - $w / 2.0}]
        mos $name $type $w $l $nf $x $y $side
        gate $name $g $gch
        sd $name d $d $sdch
        sd $name s $s $sdch
        set x [expr {$x + $half + 0.8}]
    }
    return $x
}

proc rowlen {devices} {
    set len 0
    foreach {name w l nf g d s} $devices { set len [expr {$len + $nf * ($l + 0.38) + 1.1}] }
    return $len
}

# Nets of a device list, in order of first use: gates, or drains and sources
proc netsof {devices which} {
    set nets {}
    foreach {name w l nf g d s} $devices {
        set use [expr {$which eq "g" ? [list $g] : [list $d $s]}]
        foreach n $use { if {$n ni $nets} { lappend nets $n } }
    }
    return $nets
}

proc maxw {devices} {
    set m 0
    foreach {name w l nf g d s} $devices { if {$w > $m} { set m $w } }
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

proc unique {nets} {
    set out {}
    foreach n $nets { if {$n ni $out} { lappend out $n } }
    return $out
}

# Reserved area, kept in ::area as x1 y1 x2 y2
proc reserve {name x1 y1 x2 y2} {
    if {$x2 - $x1 < 1.0 || $y2 - $y1 < 1.0} { error "no room for the $name area" }
    set ::area($name) [list $x1 $y1 $x2 $y2]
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

# Kit gates, kept as drawn in the kit's GDS
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load charge_pump
box values 0 0 0 0

# Floorplan in three bands: the down array at the bottom, the up array at
# the top, and between them the gate drive and logic, the switch block at
# the arrays' centroid, and the replica. The capacitors and amplifiers
# stand in a column right of the arrays, the preset divider in one left
# of them. Each device row sends its gates to a Metal3 channel on one side
# and its strips to one on the other, and Metal4 spines join a net's
# tracks across channels.

# Set the columns: divider, footers and headers, then the arrays about xc
set xa 0.0
set nrow [expr {[llength $row_b] + 2 * $end_dummies}]
set xc [expr {$xa + max([rowlen $footers], [rowlen $headers]) + 2.0 + 0.5 * $pitch * ($nrow - 1)}]
set xarr [expr {$xc + 0.5 * $pitch * ($nrow - 1) + 2.0}]
set xtap [expr {$xa - 1.5}]
set xdiv [expr {$xtap - 9.5}]
set xleft $xdiv
set dw [lindex $down_unit 1]
set uw [lindex $up_unit 1]

# Draw the down array. Row a gates down to nga and row b up to ngb. The
# switch gate lines dn and dn_b run in ngb, a tap track away from the
# unit gates.
set top [chan nga 0 [unique [concat vss [netsof $footers g] [lreverse [codenets $down_codes g]]]]]
set yna [expr {$top + 1.3 + $dw}]
set top [chan nsd [expr {$yna + 0.7}] [unique [concat sn [codenets $down_codes d] [netsof $footers d]]]]
set ynb [expr {$top + 0.7}]
set top [chan ngb [expr {$ynb + $dw + 1.3}] [unique [concat [codenets $down_codes g] vss dn dn_b]]]
unitrow Na $row_a $down_codes $down_unit $xc $yna s nga nsd
unitrow Nb $row_b $down_codes $down_unit $xc $ynb n ngb nsd
devrow $footers sg13_lv_nmos s $yna $xa nga nsd
tap p $xtap [expr {$xarr + 1.0}] nga vss
tap p $xtap [expr {$xarr + 1.0}] ngb vss
set ymid0 [expr {$top + 1.2}]

# Draw the middle band's left end: the gate drive NMOS row, then the PMOS
# row with the logic beside it, both pinned to the mpg channel above
set xlg [expr {$xa + 1.2}]
set wlg 0.0
foreach {name cell width pins} $logic { set wlg [expr {$wlg + $width}] }
set xm0 [expr {$xlg + $wlg + 3.5}]
set top [chan mng [expr {$ymid0 + 0.6}] [concat vss [lreverse [netsof $drive_n g]]]]
set ymn [expr {$top + 1.3 + [maxw $drive_n]}]
set top [chan mnsd [expr {$ymn + 0.7}] [netsof $drive_n d]]
set top [chan mpsd [expr {$top + 1.2}] [lreverse [netsof $drive_p d]]]
set ymp [expr {$top + 0.7}]
set lgnets {}
foreach {name cell width pins} $logic { foreach {net px py} $pins { lappend lgnets $net } }
set top [chan mpg [expr {$ymp + [maxw $drive_p] + 1.3}] \
    [unique [concat [netsof $drive_p g] $lgnets icp1 icp2 vss vdd]]]
set xmn [devrow $drive_n sg13_lv_nmos s $ymn $xm0 mng mnsd]
set xmp [devrow $drive_p sg13_lv_pmos n $ymp $xm0 mpg mpsd]
tap p [expr {$xm0 - 1.5}] [expr {$xmn + 1.0}] mng vss
tap n [expr {$xm0 - 1.5}] [expr {$xmp + 1.0}] mpg vdd
rect nwell [expr {$xm0 - 2.0}] [expr {$ymp - 1.7}] [expr {$xmp + 1.5}] [expr {[ty mpg vdd] + 1.0}]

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
set ymid1 [expr {[ty mpg vdd] + 2.0}]

# Draw the up array. Row b gates down to pgb and row a up to pga. The
# switch gate lines up and up_b run in pgb below the tap track.
set top [chan pgb $ymid1 [unique [concat up up_b vdd [lreverse [codenets $up_codes g]]]]]
set ypb [expr {$top + 1.3 + $uw}]
set top [chan psd [expr {$ypb + 0.7}] [unique [concat sp [codenets $up_codes d] [netsof $headers d]]]]
set ypa [expr {$top + 0.7}]
set top [chan pga [expr {$ypa + $uw + 1.3}] [unique [concat [codenets $up_codes g] [netsof $headers g] vdd]]]
unitrow Pb $row_b $up_codes $up_unit $xc $ypb s pgb psd
unitrow Pa $row_a $up_codes $up_unit $xc $ypa n pga psd
devrow $headers sg13_lv_pmos n $ypa $xa pga psd
tap n $xtap [expr {$xarr + 1.0}] pgb vdd
tap n $xtap [expr {$xarr + 1.0}] pga vdd
rect nwell [expr {$xtap - 0.5}] [expr {[ty pgb vdd] - 1.0}] [expr {$xarr + 1.5}] [expr {[ty pga vdd] + 1.0}]
set ytop [expr {[ty pga vdd] + 1.0}]

# Reserve the switch block on the arrays' centroid and the replica past it,
# toward vctrl's exit
set yb0 [expr {$ymid0 + 0.3}]
set yb1 [expr {[ty pgb up] - 0.6}]
set xs0 [expr {max($xmn + 1.0, $xmp + 2.5)}]
set xs1 [expr {2.0 * $xc - $xs0}]
foreach {name width} [list switches [expr {$xs1 - $xs0}] replica [expr {$xarr - $xs1 - 1.5}]] {
    set need [lindex [dict get $reserved $name] 0]
    if {$width < $need} { error "$name area [f $width] um wide, under its [f $need] um" }
}
reserve switches $xs0 $yb0 $xs1 $yb1
reserve replica [expr {$xs1 + 1.5}] $yb0 $xarr $yb1

# Reserve the right column: the Miller capacitor at the bottom, the
# amplifiers above it, and the vdum capacitor at the top
lassign [dict get $reserved cc] wcc hcc
lassign [dict get $reserved cdum] wcd hcd
set wamp [lindex [dict get $reserved amplifiers] 0]
set xcol [expr {$xarr + 3.0}]
set xright [expr {$xcol + max($wcc, $wamp, $wcd)}]
if {$wamp == 0} { set wamp [expr {$xright - $xcol}] }
if {$wcc == 0} { set wcc [expr {$xright - $xcol}] }
reserve cc [expr {$xright - $wcc}] 0 $xright $hcc
reserve cdum [expr {$xright - $wcd}] [expr {$ytop - $hcd}] $xright $ytop
reserve amplifiers [expr {$xright - $wamp}] [expr {$hcc + 1.0}] $xright [expr {$ytop - $hcd - 1.0}]

# Place the divider column left of the footers and logic
lassign $divider_size rw rl
set yr [expr {$rl / 2.0 + 2.0}]

# Bring the switch gates and the logic's inputs in on the left
foreach net {up up_b} { pin $net pgb [expr {$xleft + 0.3}]; reach pgb $net $xs0 }
foreach net {dn dn_b} { pin $net ngb [expr {$xleft + 0.3}]; reach ngb $net $xs0 }
foreach net {icp0 icp1 icp2} { pin $net mpg [expr {$xleft + 0.3}] }

# Divider pads and rings reach their spines on Metal5 at these heights
set ties {}
set yoff 0.0
foreach {name ntop nbot} $divider {
    set y [expr {$yr + $yoff}]
    lappend ties $ntop [expr {$y + $rl / 2.0 + 0.24}] $nbot [expr {$y - $rl / 2.0 - 0.24}] \
        vss [expr {$y - $rl / 2.0 + 4.0}]
    set yoff [expr {$yoff + 2.0}]
}

# Keep the divider's via stacks off the input tracks that cross its column
foreach {net y} $ties {
    foreach {ch pin} {pgb up pgb up_b ngb dn ngb dn_b mpg icp0 mpg icp1 mpg icp2} {
        if {abs($y - [ty $ch $pin]) < 0.8} { error "divider's $net stack meets the $pin track" }
    }
}
# Take vctrl out near the band's middle, clear of the divider's links
set ymiddle [expr {0.5 * ($yb0 + $yb1)}]
foreach shift {0 1 -1 2 -2 3 -3 4 -4} {
    set yout [expr {$ymiddle + $shift}]
    set clear 1
    foreach {net y} $ties { if {abs($y - $yout) < 1.0} { set clear 0 } }
    if {$clear} { break }
}
if {!$clear} { error "no room for the vctrl exit between the divider's links" }
lappend ties vctrl $yout

# Spines: every net at the middle of what it joins, moved right past any
# spine it would touch, and moved out of the switch and replica areas to
# their left. The centroid's spine is kept for sn and sp.
set chans {}
foreach key [array names span] {
    lassign [split $key ,] ch net
    dict lappend chans $net $ch
}
foreach {net y} $ties { dict lappend tieys $net $y }
set taken [list [list $xc -1e9 1e9]]
set spines {}
foreach net [lsort [dict keys $chans]] {
    if {$net in {sn sp}} { continue }
    if {[llength [dict get $chans $net]] < 2 && ![dict exists $tieys $net]} { continue }
    set xs {}
    set ys {}
    foreach ch [dict get $chans $net] {
        set xs [concat $xs $span($ch,$net)]
        lappend ys [ty $ch $net]
    }
    if {[dict exists $tieys $net]} { set ys [concat $ys [dict get $tieys $net]] }
    set ys [lsort -real $ys]
    set y0 [expr {[lindex $ys 0] - 1.0}]
    set y1 [expr {[lindex $ys end] + 1.0}]
    set x [expr {round(20.0 * [tcl::mathop::+ {*}$xs] / [llength $xs]) / 20.0}]
    set step 0.8
    set moved 1
    while {$moved} {
        set moved 0
        foreach t $taken {
            lassign $t tx ty0 ty1
            if {abs($x - $tx) < 0.79 && $y0 < $ty1 && $y1 > $ty0} { set x [expr {$tx + $step}]; set moved 1 }
        }
        foreach name {switches replica} {
            lassign $area($name) ax1 ay1 ax2 ay2
            if {$x > $ax1 - 0.5 && $x < $ax2 + 0.5 && $y0 < $ay2 && $y1 > $ay1} {
                set x [expr {[lindex $area(switches) 0] - 0.8}]
                set step -0.8
                set moved 1
            }
        }
    }
    set xsp($net) $x
    puts [format "spine %-10s x %7.2f  y %7.2f to %7.2f" $net $x $y0 $y1]
    lappend taken [list $x $y0 $y1]
    lappend spines $net
}

# Vias from Metal1 or Metal2 up to Metal5
proc stack {x y from} {
    for {set k $from} {$k <= 4} {incr k} {
        rect metal$k [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        cut via$k $x $y
    }
}

# Metal5 link from x y to a net's spine
proc link {net x y {hw 0.3}} {
    lappend ::tie($net) $y
    set xs $::xsp($net)
    rect metal5 [expr {min($x - $hw, $xs - 0.3)}] [expr {$y - $hw}] [expr {max($x + $hw, $xs + 0.3)}] [expr {$y + $hw}]
}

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
        link $net $xp $yp
    }
    set xr [expr {$xr + 5.0}]
    set yoff [expr {$yoff + 2.0}]
}

# Raise sn and sp from the strip channels to the switch area on Metal4
# at the centroid
foreach {net ch yend} [list sn nsd $yb0 sp psd $yb1] {
    set t [ty $ch $net]
    cut via3 $xc $t
    reach $ch $net $xc
    rect metal4 [expr {$xc - 0.15}] [expr {min($t - 0.15, $yend)}] [expr {$xc + 0.15}] [expr {max($t + 0.15, $yend)}]
}

# Ring the switch area with substrate taps tied down to vss in ngb
set x1 [lindex $area(switches) 0]
set x2 [lindex $area(switches) 2]
set y1 $yb0
set y2 $yb1
foreach {rx1 ry1 rx2 ry2} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
    $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
    rect psubdiff $rx1 $ry1 $rx2 $ry2
    rect psc [expr {$rx1 + 0.15}] [expr {$ry1 + 0.15}] [expr {$rx2 - 0.15}] [expr {$ry2 - 0.15}]
    rect metal1 [expr {$rx1 + 0.1}] [expr {$ry1 + 0.1}] [expr {$rx2 - 0.1}] [expr {$ry2 - 0.1}]
}
set t [ty ngb vss]
foreach x [list [expr {$x1 + 1.5}] [expr {$x2 - 1.5}]] {
    cut via1 $x [expr {$y1 + 0.3}]
    rect metal2 [expr {$x - 0.1}] [expr {$t - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.45}]
    cut via2 $x $t
    reach ngb vss $x
}

# Take vctrl out on the right edge on Metal5
lappend ::tie(vctrl) $yout
rect metal5 $xsp(vctrl) [expr {$yout - 0.3}] $xright [expr {$yout + 0.3}]
box values [f [expr {$xright - 0.3}]]um [f [expr {$yout - 0.3}]]um [f $xright]um [f [expr {$yout + 0.3}]]um
label vctrl c metal5
port make

foreach net $spines {
    set cs {}
    if {[dict exists $chans $net]} { set cs [dict get $chans $net] }
    spine $net $xsp($net) $cs
}
foreach {net ch} {loop_open pga iref mnsd vdd pga vss nga} {
    pin $net $ch $xsp($net)
}
tracks

# Report the reserved areas
select top cell
foreach name [lsort [array names area]] {
    lassign $area($name) x1 y1 x2 y2
    puts [format "area %-10s x %7.2f to %7.2f  y %7.2f to %7.2f  %6.1f x %5.1f um" $name $x1 $x2 $y1 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
gds write charge_pump.gds

} err]} {
    puts stderr "charge_pump.tcl: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
