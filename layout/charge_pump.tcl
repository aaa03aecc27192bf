# Charge pump layout

# Output and dummy switch sizes (total width, length, fingers)
set psw_w 20
set psw_l 0.13
set psw_nf 4
set nsw_w 20
set nsw_l 0.13
set nsw_nf 4

# Current source unit pitch, shared by the up and down arrays so that each
# group's up and down units stand in the same columns. Rows a and b sit half
# a pitch apart and share one strip channel, and 3.8 um keeps every drain
# strip of one row at least 0.3 um clear of the other row's.
set pitch 3.8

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

# Unit order of a current source row: half a row, mirrored about its centre
proc mirror {half {centre {}}} { concat $half $centre [lreverse $half] }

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

if {[catch {

# Kit gates, kept as drawn in the kit's GDS
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load charge_pump
box values 0 0 0 0

# Floorplan, bottom to top: the down sources with their switches, the bias
# and gate drive rows, the gate logic, and the up sources with theirs. The
# capacitors and resistors fill the corner left of the bias rows. Each
# device row sends its gates to a Metal3 channel on one side and its strips
# to one on the other, and Metal4 spines join a net's tracks across channels.

# Down sources: two rows of 4/2 um units, each row symmetric about the same
# centre so every group (b, 0, 1, 2) and the replica R share one centroid;
# two dummies close each end
set rowa [mirror {2 B 1 2 B 2 1 R 2 B 0 2 1 B 2 2 1 B} 0]
set rowb [mirror {B 2 1 2 B 0 2 R B 2 1 2 0 B 2 1 2 B}]
set ndown {B {gnb fnb sn} 0 {gn0 fn0 sn} 1 {gn1 fn1 sn} 2 {gn2 fn2 sn} R {iref fnr snr} X {vss vss vss}}

set top [chan nga 0 {vss en2 en1 en0 lo_b vdd iref gn2 gn1 gn0 gnb}]
set yna [expr {$top + 1.3 + 2.0}]
# The replica's drain tracks (snr, spr) keep away from sn and sp, which
# swing with every pump pulse
set top [chan nsd [expr {$yna + 2.0 + 0.7}] {snr fnr fn2 fn1 fn0 fnb sn vss vrep vdum vctrl}]
set ynb [expr {$top + 0.7 + 2.0}]
set top [chan ngb [expr {$ynb - 2.0 + max(4.0, double($nsw_w) / $nsw_nf) + 1.3}] {gnb gn0 gn1 gn2 iref dn dn_b vdd vss}]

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

# Output switches and the replica switch beside down row b, foot switches
# beside row a past them, so that no strip of one meets a strip of the
# other in nsd. The output and dummy switches are split ABBA about one
# centre between two dummies; vctrl keeps to the track next to the switch
# diffusion in nsd, with the switch gates (dn, dn_b) on the far side of
# the row in ngb. Added devices on vctrl go in the switch list as one more
# line each.
set xextra [expr {41 * $pitch + 1.0}]
set nfoot {
    XMNFb 2 0.13 10 lo_b fnb vss
    XMNF0 1.75 0.13 4 en0 fn0 vss
    XMNF1 2 0.13 7 en1 fn1 vss
    XMNF2 2 0.13 14 en2 fn2 vss
    XMNFR 2 0.13 2 vdd fnr vss
}
set wsw [expr {double($nsw_w) / $nsw_nf}]
set nhalf [expr {$nsw_nf / 2}]
if {$nsw_nf % 2 || $psw_nf % 2} { error "switch finger counts must be even for the ABBA split" }
set nswitch [list \
    XMNSX1 $wsw $nsw_l 1 vss vss vss \
    XMNSWa $wsw $nsw_l $nhalf dn vctrl sn \
    XMNSDa $wsw $nsw_l $nhalf dn_b vdum sn \
    XMNSDb $wsw $nsw_l $nhalf dn_b vdum sn \
    XMNSWb $wsw $nsw_l $nhalf dn vctrl sn \
    XMNSX2 $wsw $nsw_l 1 vss vss vss \
    XMNSC 4.75 $nsw_l 4 dn_b vctrl vctrl \
    XMNRS 4 0.13 1 vdd vrep snr]
set xend [devrow $nswitch sg13_lv_nmos n [expr {$ynb - 2.0}] $xextra ngb nsd]
set xend [devrow $nfoot sg13_lv_nmos s [expr {$yna + 2.0}] $xend nga nsd]
tap p -1.5 [expr {$xend + 1.0}] nga vss
tap p -1.5 [expr {$xend + 1.0}] ngb vss
set xrow $xend

# Middle rows: gate drives, amplifier, vdum buffer and precharge, NMOS row
# below and PMOS row above, flush right so that the vctrl inputs sit near
# the vctrl spine; each amplifier's input pair stands side by side
set mn {
    XMTNNb 1 0.13 1 lo_b iref gnb
    XMTNDb 0.5 0.13 1 loop_open gnb vss
    XMTPNb 1 0.13 1 lo_b vbp gpb
    XMTNN0 1 0.13 1 en0 iref gn0
    XMTND0 0.5 0.13 1 enb0 gn0 vss
    XMTPN0 1 0.13 1 en0 vbp gp0
    XMTNN1 1 0.13 1 en1 iref gn1
    XMTND1 0.5 0.13 1 enb1 gn1 vss
    XMTPN1 1 0.13 1 en1 vbp gp1
    XMTNN2 1 0.13 1 en2 iref gn2
    XMTND2 0.5 0.13 1 enb2 gn2 vss
    XMTPN2 1 0.13 1 en2 vbp gp2
    XMNREF 4.2 2 4 iref iref vss
    XMNPF 4 2 1 iref vbpf vss
    XMNT 1 2 1 iref tn vss
    XMN1 2 0.5 1 vrep pa tn
    XMN2 2 0.5 1 vctrl pb tn
    XMNA 0.5 2 1 na na vss
    XMNB 0.5 2 1 nb nb vss
    XMNX 0.5 2 1 nb pa vss
    XMNO 0.5 2 1 na vbp vss
    XMNTD 2 2 1 iref tnD vss
    XMN1D 2 0.5 1 vctrl paD tnD
    XMN2D 2 0.5 1 vdum pbD tnD
    XMNAD 0.5 1 1 naD naD vss
    XMNBD 0.5 1 1 nbD nbD vss
    XMNXD 0.5 1 1 nbD paD vss
    XMNOD 0.5 1 4 naD vdum vss
    XMNPR 1 0.13 1 loop_open pbot vss
    XMNPS 2 0.13 1 loop_open vctrl vpre
}
set mp {
    XMTNPb 2 0.13 1 loop_open gnb iref
    XMTPPb 2 0.13 1 loop_open gpb vbp
    XMTPUb 1 0.13 1 lo_b gpb vdd
    XMTNP0 2 0.13 1 enb0 gn0 iref
    XMTPP0 2 0.13 1 enb0 gp0 vbp
    XMTPU0 1 0.13 1 en0 gp0 vdd
    XMTNP1 2 0.13 1 enb1 gn1 iref
    XMTPP1 2 0.13 1 enb1 gp1 vbp
    XMTPU1 1 0.13 1 en1 gp1 vdd
    XMTNP2 2 0.13 1 enb2 gn2 iref
    XMTPP2 2 0.13 1 enb2 gp2 vbp
    XMTPU2 1 0.13 1 en2 gp2 vdd
    XMPF 10 1 1 vbpf vbpf vdd
    XMPT 5 2 1 vbpf tp vdd
    XMP1 4 0.5 1 vrep na tp
    XMP2 4 0.5 1 vctrl nb tp
    XMPA 1 2 1 pa pa vdd
    XMPB 1 2 1 pb pb vdd
    XMPX 1 2 1 pb na vdd
    XMPO 1 2 1 pa vbp vdd
    XMPTD 5 1 1 vbpf tpD vdd
    XMP1D 4 0.5 1 vctrl naD tpD
    XMP2D 4 0.5 1 vdum nbD tpD
    XMPAD 1 1 1 paD paD vdd
    XMPBD 1 1 1 pbD pbD vdd
    XMPXD 1 1 1 pbD naD vdd
    XMPOD 1 1 4 paD vdum vdd
    XMPPR 2 0.13 1 lo_b pt vdd
    XMPPS 4 0.13 1 lo_b vctrl vpre
}
set y0 [expr {$top + 1.2}]
set top [chan mng $y0 [concat vss [lreverse [netsof $mn g]]]]
set ymn [expr {$top + 1.3 + [maxw $mn]}]
set top [chan mnsd [expr {$ymn + 0.7}] [netsof $mn d]]
set top [chan mpsd [expr {$top + 1.2}] [lreverse [netsof $mp d]]]
set ymp [expr {$top + 0.7}]
set top [chan mpg [expr {$ymp + [maxw $mp] + 1.3}] [concat [netsof $mp g] vdd]]
set xm0 [expr {$xrow - max([rowlen $mn], [rowlen $mp])}]
devrow $mn sg13_lv_nmos s $ymn $xm0 mng mnsd
set xmp [devrow $mp sg13_lv_pmos n $ymp $xm0 mpg mpsd]
tap p [expr {$xm0 - 1.5}] [expr {$xmp + 1.0}] mng vss
tap n [expr {$xm0 - 1.5}] [expr {$xmp + 1.0}] mpg vdd

# The PMOS row is taller than the latch-up reach from the mpg tap, so a
# second tap runs under it, tied at its right end to vdd in mpsd
set yt [expr {$ymp - 1.0}]
rect nsubdiff [expr {$xm0 - 1.0}] [expr {$yt - 0.3}] [expr {$xmp + 1.0}] [expr {$yt + 0.3}]
rect nsc [expr {$xm0 - 0.85}] [expr {$yt - 0.1}] [expr {$xmp + 0.85}] [expr {$yt + 0.1}]
rect metal1 [expr {$xm0 - 0.9}] [expr {$yt - 0.15}] [expr {$xmp + 0.9}] [expr {$yt + 0.15}]
set t [ty mpsd vdd]
rect metal1 [expr {$xmp + 0.45}] [expr {$t - 0.2}] [expr {$xmp + 0.9}] $yt
cut via1 [expr {$xmp + 0.675}] $t
cut via2 [expr {$xmp + 0.675}] $t
rect metal2 [expr {$xmp + 0.425}] [expr {$t - 0.15}] [expr {$xmp + 0.925}] [expr {$t + 0.15}]
reach mpsd vdd [expr {$xmp + 0.675}]
rect nwell [expr {$xm0 - 2.0}] [expr {$ymp - 1.7}] [expr {$xmp + 1.5}] [expr {[ty mpg vdd] + 1.0}]

# Gate logic, pins up to its own channel
set ylg [expr {$top + 3.0}]
set top [chan lg [expr {$ylg + 5.0}] {vss vdd loop_open lo_b icp0 enb0 en0 icp1 enb1 en1 icp2 enb2 en2}]
set x $xm0
foreach {name cell pins} {
    xlo sg13g2_inv_1 {loop_open 0.4675 1.685 lo_b 0.97 2.5}
    xen0 sg13g2_nand2_1 {icp0 1.435 1.685 lo_b 0.475 1.685 enb0 0.96 2.5}
    xenp0 sg13g2_inv_1 {enb0 0.4675 1.685 en0 0.97 2.5}
    xen1 sg13g2_nand2_1 {icp1 1.435 1.685 lo_b 0.475 1.685 enb1 0.96 2.5}
    xenp1 sg13g2_inv_1 {enb1 0.4675 1.685 en1 0.97 2.5}
    xen2 sg13g2_nand2_1 {icp2 1.435 1.685 lo_b 0.475 1.685 enb2 0.96 2.5}
    xenp2 sg13g2_inv_1 {enb2 0.4675 1.685 en2 0.97 2.5}
} {
    stdcell $name $cell $x $ylg lg $pins
    set x [expr {$x + ($cell eq "sg13g2_inv_1" ? 1.44 : 1.92)}]
}
rect metal1 [expr {$xm0 - 1.2}] [expr {$ylg - 0.22}] $xm0 [expr {$ylg + 0.22}]
rect metal1 [expr {$xm0 - 1.2}] [expr {$ylg + 3.56}] $xm0 [expr {$ylg + 4.0}]
foreach {net xs ys} [list vss [expr {$xm0 - 0.9}] $ylg vdd [expr {$xm0 - 0.4}] [expr {$ylg + 3.78}]] {
    cut via1 $xs $ys
    set t [ty lg $net]
    rect metal2 [expr {$xs - 0.1}] [expr {$ys - 0.15}] [expr {$xs + 0.1}] [expr {$t + 0.15}]
    cut via2 $xs $t
    reach lg $net $xs
}

# Up sources, as the down rows; output switches and the replica switch
# beside row b, head switches beside row a past them. The switch dummies'
# strips climb to vdd at the top of psd, so no head strip may stand above
# them.
set pup {B {gpb hpb sp} 0 {gp0 hp0 sp} 1 {gp1 hp1 sp} 2 {gp2 hp2 sp} R {vbp hpr spr} X {vdd vdd vdd}}
set top [chan pgb [expr {$top + 1.5}] {vdd vss up up_b vbp gp2 gp1 gp0 gpb}]
set wpsw [expr {double($psw_w) / $psw_nf}]
set ypb [expr {$top + 1.3 + max(10.0, $wpsw)}]
set top [chan psd [expr {$ypb + 0.7}] {vctrl vdum vrep vdd sp hp2 hp1 hp0 hpb hpr spr}]
set ypa [expr {$top + 0.7}]
set top [chan pga [expr {$ypa + 10.0 + 1.3}] {gpb gp0 gp1 gp2 vbp loop_open enb0 enb1 enb2 vss vdd}]
foreach {row edge side gch} [list $rowb $ypb s pgb $rowa $ypa n pga] {
    set units [concat X X $row X X]
    set x0 [expr {0.5 * $pitch * (41 - [llength $units])}]
    set k 0
    foreach u $units {
        set name "P${side}$k"
        set y [expr {$side eq "n" ? $edge + 5.0 : $edge - 5.0}]
        mos $name sg13_lv_pmos 10 1 1 [expr {$x0 + $k * $pitch}] $y $side
        lassign [dict get $pup $u] g s d
        gate $name $g $gch
        sd $name s $s psd
        sd $name d $d psd
        incr k
    }
}
set phead {
    XMPHb 4 0.13 10 loop_open hpb vdd
    XMPH0 3.5 0.13 4 enb0 hp0 vdd
    XMPH1 4 0.13 7 enb1 hp1 vdd
    XMPH2 4 0.13 14 enb2 hp2 vdd
    XMPHR 4 0.13 2 vss hpr vdd
}
set phalf [expr {$psw_nf / 2}]
set pswitch [list \
    XMPSX1 $wpsw $psw_l 1 vdd vdd vdd \
    XMPSWa $wpsw $psw_l $phalf up_b vctrl sp \
    XMPSDa $wpsw $psw_l $phalf up vdum sp \
    XMPSDb $wpsw $psw_l $phalf up vdum sp \
    XMPSWb $wpsw $psw_l $phalf up_b vctrl sp \
    XMPSX2 $wpsw $psw_l 1 vdd vdd vdd \
    XMPRS 4 0.13 1 vss vrep spr]
set xend [devrow $pswitch sg13_lv_pmos s $ypb $xextra pgb psd]
set xend [devrow $phead sg13_lv_pmos n $ypa $xend pga psd]
tap n -1.5 [expr {$xend + 1.0}] pgb vdd
tap n -1.5 [expr {$xend + 1.0}] pga vdd
rect nwell -2.0 [expr {[ty pgb vdd] - 1.0}] [expr {$xend + 1.5}] [expr {[ty pga vdd] + 1.0}]
set xrow [expr {max($xrow, $xend, $xmp)}]

# Switch gates and the gate logic's inputs are labelled on their tracks,
# the other ports on their spines
pin up pgb [expr {[lindex [strips XMPSWa 0] 0] - 0.5}]
pin up_b pgb [expr {[lindex [strips XMPSWa 0] 0] - 0.5}]
pin dn ngb [expr {[lindex [strips XMNSWa 0] 0] - 0.5}]
pin dn_b ngb [expr {[lindex [strips XMNSWa 0] 0] - 0.5}]
foreach n {icp0 icp1 icp2} { pin $n lg [expr {$xm0 - 1.5}] }

# Capacitors and resistors in the free corner left of the middle rows,
# between the down and up sources; their plates and pads reach the spines
# on Metal5 at these heights
set ylo [expr {[ty ngb vss] + 3.0}]
if {$ylo + 70.0 > [ty pgb vdd] - 2.0} { error "no room for the capacitors" }
set yc [expr {$ylo + 18.6}]
set yc2 [expr {$ylo + 40.2 + 13.6}]
set yr [expr {$ylo + 21.5}]
set ties [list vss [expr {$yc - 12.0}] vdum [expr {$yc + 8.0}] vrep [expr {$yc2 - 8.0}] \
    vbp [expr {$yc2 + 6.0}] pt [expr {$yr + 19.24}] vpre [expr {$yr - 19.24}] \
    vpre [expr {$yr + 21.24}] pbot [expr {$yr - 17.24}] vss $yr vss [expr {$yr + 2.0}]]

# Spines: vctrl right of the output switches, where it crosses none of the
# switch gate lines; every other net at the middle of what it joins, moved
# right past any spine it would touch
set chans {}
foreach key [array names span] {
    lassign [split $key ,] ch net
    dict lappend chans $net $ch
}
foreach {net y} $ties { dict lappend tieys $net $y }
set xsp(vctrl) [expr {$xrow + 3.0}]
set taken [list [list $xsp(vctrl) -1e9 1e9]]
set spines {}
foreach net [lsort [dict keys $chans]] {
    if {$net eq "vctrl" || ([llength [dict get $chans $net]] < 2 && ![dict exists $tieys $net])} { continue }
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
    set moved 1
    while {$moved} {
        set moved 0
        foreach t $taken {
            lassign $t tx ty0 ty1
            if {abs($x - $tx) < 0.79 && $y0 < $ty1 && $y1 > $ty0} { set x [expr {$tx + 0.8}]; set moved 1 }
        }
    }
    if {$x < 52.0} { error "spine of $net runs under the capacitors" }
    set xsp($net) $x
    lappend taken [list $x $y0 $y1]
    lappend spines $net
}
lappend spines vctrl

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
    rect metal5 [expr {$x - $hw}] [expr {$y - $hw}] $::xsp($net) [expr {$y + $hw}]
}

# Top plate strap on TopMetal1, down to Metal5 at the spine
proc topstrap {net x y} {
    set xs $::xsp($net)
    lappend ::tie($net) $y
    rect metal6 [expr {min($x, $xs - 1.0)}] [expr {$y - 1.0}] [expr {max($x, $xs + 1.0)}] [expr {$y + 1.0}]
    rect via5 [expr {$xs - 0.5}] [expr {$y - 0.5}] [expr {$xs + 0.5}] [expr {$y + 0.5}]
    rect metal5 [expr {$xs - 0.8}] [expr {$y - 0.8}] [expr {$xs + 0.8}] [expr {$y + 0.8}]
}

# MIM capacitors. The vdum capacitor is 36 um square, over the generator's
# 30 um limit, so its plates are painted here.
set xc 18.6
rect metal5 [expr {$xc - 18.6}] [expr {$yc - 18.6}] [expr {$xc + 18.6}] [expr {$yc + 18.6}]
rect mimcap [expr {$xc - 18.0}] [expr {$yc - 18.0}] [expr {$xc + 18.0}] [expr {$yc + 18.0}]
rect mimcapcontact [expr {$xc - 17.8}] [expr {$yc - 17.8}] [expr {$xc + 17.8}] [expr {$yc + 17.8}]
link vss [expr {$xc - 18.0}] [expr {$yc - 12.0}] 1.0
topstrap vdum $xc [expr {$yc + 8.0}]

set xc2 13.6
box values [f [expr {$xc2 - 13.6}]]um [f [expr {$yc2 - 13.6}]]um [f [expr {$xc2 - 13.6}]]um [f [expr {$yc2 - 13.6}]]um
magic::gencell sg13g2::cap_cmim XCC w 26 l 26
link vrep [expr {$xc2 - 13.0}] [expr {$yc2 - 8.0}] 1.0
topstrap vbp $xc2 [expr {$yc2 + 6.0}]

# Precharge divider, two 1 x 38 um rppd side by side, offset so that their
# pad links pass at different heights; each guard ring is tied to vss
extblock rppd_extblock.gds rppd_extblock 680 19610
gds read rppd_extblock.gds
foreach {name xr yoff ntop nbot} [list XRPT 42.0 0 pt vpre XRPB 47.0 2.0 vpre pbot] {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd rtmp w 1 l 38 bar 0
    select cell rtmp
    set def [instance list celldef]
    delete
    set y [expr {$yr + $yoff}]
    getcell $def child 0 0 parent [f $xr]um [f $y]um
    identify $name
    box values 0 0 0 0
    getcell rppd_extblock child 0 0 parent [f $xr]um [f $y]um
    foreach {net xp yp from} [list $ntop $xr [expr {$y + 19.24}] 2 $nbot $xr [expr {$y - 19.24}] 2 \
        vss [expr {$xr - 1.06}] $y 1] {
        stack $xp $yp $from
        link $net $xp $yp
    }
}

foreach net $spines {
    set cs {}
    if {[dict exists $chans $net]} { set cs [dict get $chans $net] }
    spine $net $xsp($net) $cs
}
foreach {net ch} {vctrl nsd loop_open pga iref ngb vdd pga vss nga} {
    pin $net $ch $xsp($net)
}

tracks
select top cell
gds write charge_pump.gds

} err]} {
    puts stderr "charge_pump.tcl: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
