# Phase detector layout

# Three rows of kit cells. The up flop and its drivers sit in the top row and
# the dn flop and its drivers in the bottom row, drawn by one procedure and
# both unflipped, so every wire of one side is the same shape on the other.
# The reset nand sits in the middle row, under the two Q outputs, and its
# rst_b trunk meets the two RESET_B pins from a point halfway between them.
# ref and fb enter on Metal3 at the left edge. up, up_b, dn and dn_b leave on
# Metal3 at the right edge, which faces the pump.
# Signals run on Metal2 up and down and Metal3 across. Metal1 outside the
# cells is only rail and the two D ties.

# Driver, keeper and reset cells. The chain of delay inverters after the
# nand is empty, since the nand drives RESET_B itself.
set inverter_cell sg13g2_inv_4
set buffer_cell sg13g2_buf_4
set keeper_cell sg13g2_inv_8
set reset_cell sg13g2_nand2_2
set chain_cells {}

# Kit cell widths, from the kit's LEF
array set cell_width {
    sg13g2_dfrbp_1 13.92
    sg13g2_nand2_1 1.92
    sg13g2_nand2_2 2.88
    sg13g2_inv_1 1.44
    sg13g2_inv_2 1.92
    sg13g2_inv_4 2.88
    sg13g2_inv_8 4.8
    sg13g2_buf_2 2.4
    sg13g2_buf_4 3.84
}

# Via x on the A pin, at the pin height
array set input_x {
    sg13g2_inv_1 0.465
    sg13g2_inv_2 0.445
    sg13g2_inv_4 1.5
    sg13g2_inv_8 1.5
    sg13g2_buf_2 1.945
    sg13g2_buf_4 2.925
}

# Via x on the output pin, away from the pin height
array set output_x {
    sg13g2_nand2_1 0.96
    sg13g2_nand2_2 1.44
    sg13g2_inv_1 0.97
    sg13g2_inv_2 0.925
    sg13g2_inv_4 0.905
}

# Via x on the output pin at the pin height, where the wider cells widen
array set output_pin_x {
    sg13g2_nand2_1 0.96
    sg13g2_nand2_2 1.44
    sg13g2_inv_1 0.97
    sg13g2_inv_2 1.3
    sg13g2_inv_4 2.39
    sg13g2_inv_8 3.4
    sg13g2_buf_2 1.0
    sg13g2_buf_4 0.66
}

# Heights above a flop row's VSS rail
set row_height 3.78
set site 0.48
set pin_y 1.685
set clock_y 1.68
set reset_y 1.74
set track(out) 0.185
set track(qb) 1.275
set track(q) 2.095
set track(out_b) 3.185

# Nand input vias, x and height in the cell. The nand2_2's A via sits in
# the middle of the pin's upright part, since at the other pins' height it
# would lie in the pin's corner with too little Metal1 endcap (V1.c1).
array set nand_a_x {sg13g2_nand2_1 1.435 sg13g2_nand2_2 1.92}
array set nand_a_y {sg13g2_nand2_1 1.685 sg13g2_nand2_2 2.025}
array set nand_b_x {sg13g2_nand2_1 0.475 sg13g2_nand2_2 0.96}

# Flop pin centres
set clock_x 6.72
set reset_x 2.45
set q_x 13.455
set qb_x 11.53

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {
        lassign [list $x2 $x1] x1 x2
    }
    if {$y1 > $y2} {
        lassign [list $y2 $y1] y1 y2
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {name cell x y {orientation 0}} {
    box position [um $x] [um $y]
    getcell $cell $orientation child 0 0
    identify $name
}

# Place cells side by side from x, and return the x of each
proc place_row {x y orientation names_and_cells} {
    set positions {}
    foreach {name cell} $names_and_cells {
        place $name $cell $x $y $orientation
        dict set positions $name $x
        set x [expr {$x + $::cell_width($cell)}]
    }
    dict set positions end $x
    return $positions
}

# Wires run 0.15 um past the via centres at their ends, for the via end caps
proc hwire {layer y x1 x2 {width 0.2}} {
    rect $layer [expr {$x1 - 0.15}] [expr {$y - $width / 2}] [expr {$x2 + 0.15}] [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    if {$y1 > $y2} {
        lassign [list $y2 $y1] y1 y2
    }
    rect $layer [expr {$x - $width / 2}] [expr {$y1 - 0.15}] [expr {$x + $width / 2}] [expr {$y2 + 0.15}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 pad of a stacked via is 0.3 um by 0.5 um, above the Metal2 minimum area
proc stack {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via1 $x $y
    via2 $x $y
}

# Drop from a Metal3 track to a Metal1 pin. A short drop runs 0.01 um further
# at its ends to stay above the Metal2 minimum area.
proc drop {x track_y pin_y} {
    via2 $x $track_y
    via1 $x $pin_y
    set low [expr {min($track_y, $pin_y)}]
    set high [expr {max($track_y, $pin_y)}]
    set extra [expr {max(0.0, (0.73 - ($high - $low) - 0.3) / 2)}]
    vwire metal2 $x [expr {$low - $extra}] [expr {$high + $extra}]
}

# Metal2 path between two rails through the given corners, with a Via1 at
# each end
proc strap {points} {
    set last [expr {[llength $points] / 2 - 1}]
    set segment 0
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        set start [expr {$segment == 0 ? 0.15 : 0.1}]
        set end [expr {$segment == $last - 1 ? 0.15 : 0.1}]
        if {$x1 == $x2} {
            set sign [expr {$y2 > $y1 ? 1 : -1}]
            rect metal2 [expr {$x1 - 0.1}] [expr {$y1 - $sign * $start}] [expr {$x1 + 0.1}] [expr {$y2 + $sign * $end}]
        } else {
            set sign [expr {$x2 > $x1 ? 1 : -1}]
            rect metal2 [expr {$x1 - $sign * $start}] [expr {$y1 - 0.1}] [expr {$x2 + $sign * $end}] [expr {$y1 + 0.1}]
        }
        incr segment
    }
    via1 [lindex $points 0] [lindex $points 1]
    via1 [lindex $points end-1] [lindex $points end]
}

proc pin {name layer x1 y1 x2 y2 index direction} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $direction
}

# Flop row: the flop, the two keepers, then the four drivers at the right
# edge. Each output node has an inverter from one flop output and a buffer
# from the other. Every driver and keeper pin is reached by a drop to the pin
# height, so out and out_b each get four drops of one length, and Q and Q_N
# each get two. The Q and Q_N tracks run over the same span, from q_start to
# the last driver input, so the two carry the same Metal3, and every output
# drop crosses one of them. The output tracks run beside the rails, 1.09 um
# from the Q and Q_N tracks. At the 0.21 um spacing they first had, each
# flop output coupled about 3 fF to the node that its inverter drives, in
# Magic's extraction.
proc flop_row {side y q_start} {
    global inverter_cell buffer_cell keeper_cell track pin_y
    set x [place_row 0 $y 0 [list \
        x$side sg13g2_dfrbp_1 \
        x${side}k1 $keeper_cell \
        x${side}k2 $keeper_cell \
        x${side}db $inverter_cell \
        x${side}d $inverter_cell \
        x${side}bd $buffer_cell \
        x${side}bdb $buffer_cell]]
    set edge [dict get $x end]
    set pin [expr {$y + $pin_y}]

    # Find each cell's input and output via
    foreach {name cell} [list k1 $keeper_cell k2 $keeper_cell \
            db $inverter_cell d $inverter_cell \
            bd $buffer_cell bdb $buffer_cell] {
        set in($name) [expr {[dict get $x x$side$name] + $::input_x($cell)}]
        set out($name) [expr {[dict get $x x$side$name] + $::output_pin_x($cell)}]
    }

    # Tie D to the VDD stub above it
    rect metal1 0.255 [expr {$y + 1.8}] 0.475 [expr {$y + 2.3}]

    # Route the clock from the left edge
    set clock [expr {$y + $::clock_y}]
    hwire metal3 $clock 0.15 $::clock_x
    stack $::clock_x $clock

    # Route Q and Q_N over the same span to their drivers
    set q_end [expr {max($in(d), $in(bdb), $in(db), $in(bd))}]
    set q [expr {$y + $track(q)}]
    stack $::q_x $q
    hwire metal3 $q $q_start $q_end
    drop $in(d) $q $pin
    drop $in(bdb) $q $pin
    set qb [expr {$y + $track(qb)}]
    stack $::qb_x $qb
    hwire metal3 $qb $q_start $q_end
    drop $in(db) $qb $pin
    drop $in(bd) $qb $pin

    # Route out and out_b from the first keeper pin to the pump
    set start [expr {min($in(k1), $out(k1), $in(k2), $out(k2))}]
    set out_y [expr {$y + $track(out)}]
    set out_b [expr {$y + $track(out_b)}]
    hwire metal3 $out_y $start [expr {$edge - 0.15}]
    hwire metal3 $out_b $start [expr {$edge - 0.15}]

    # Drop out to its drivers and keepers
    foreach x [list $out(db) $out(bdb) $out(k2) $in(k1)] {
        drop $x $out_y $pin
    }

    # Drop out_b to its drivers and keepers
    foreach x [list $out(d) $out(bd) $out(k1) $in(k2)] {
        drop $x $out_b $pin
    }

    return $edge
}

if {[catch {
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    load pfd
    box values 0 0 0 0

    set middle [expr {2 * $row_height}]
    set up_y $middle

    # Place the nand's B pin just left of the Q_N via, so that the Q track
    # reaches both nand drops over the span that the Q_N track has anyway.
    # The nand stays on the 0.48 um site grid, because its rail contacts
    # merge with the dn row's and must line up with them.
    set nand_x [expr {floor(($qb_x - $nand_b_x($reset_cell)) / $site) * $site}]
    set nand_a [expr {$nand_x + $nand_a_x($reset_cell)}]
    set nand_b [expr {$nand_x + $nand_b_x($reset_cell)}]
    set q_start [expr {min($nand_a, $nand_b, $qb_x)}]

    # Place both flop rows
    set edge [flop_row dn 0 $q_start]
    flop_row up $up_y $q_start

    # Place the reset row leftwards from the nand, flipped to share both
    # rails. The kit's fill cells are left out, because their poly extracts
    # as floating nets, which give ngspice a singular matrix at the
    # operating point.
    set chain [list xrst $reset_cell $nand_x]
    set x $nand_x
    foreach {name cell} $chain_cells {
        set x [expr {$x - $cell_width($cell)}]
        lappend chain $name $cell $x
    }
    foreach {name cell x} $chain {
        place $name $cell $x $middle v
    }

    # Drop qup and qdn to the nand. Both drops are one row long.
    set input [expr {$middle - $pin_y}]
    drop $nand_a [expr {$up_y + $track(q)}] [expr {$middle - $nand_a_y($reset_cell)}]
    drop $nand_b $track(q) $input

    # Chain the reset stages, alternating Metal3 at the pin height and
    # Metal2 below it, with Metal2 into the last stage. The nand's drops
    # block Metal2 beside it, so the chain must have an even number of
    # inverters, which the reset polarity needs anyway. With none, rst_b
    # leaves the nand's own output.
    set low [expr {$middle - 2.56}]
    set links [expr {[llength $chain] / 3 - 1}]
    for {set stage 0} {$stage < $links} {incr stage} {
        lassign [lrange $chain [expr {3 * $stage}] [expr {3 * $stage + 2}]] from_name from from_x
        lassign [lrange $chain [expr {3 * $stage + 3}] [expr {3 * $stage + 5}]] to_name to to_x
        set to_in [expr {$to_x + $input_x($to)}]
        if {($links - $stage) % 2 == 0} {
            set from_out [expr {$from_x + $output_pin_x($from)}]
            stack $from_out $input
            hwire metal3 $input $to_in $from_out
            stack $to_in $input
        } else {
            set from_out [expr {$from_x + $output_x($from)}]
            via1 $from_out $low
            hwire metal2 $low $to_in $from_out
            vwire metal2 $to_in $low $input
            via1 $to_in $input
        }
    }

    # Join rst_b halfway between the two RESET_B pins, so both flops clear together
    lassign [lrange $chain end-2 end] last_name last last_x
    set rst_b [expr {$last_x + $output_pin_x($last)}]
    set down $reset_y
    set up [expr {$up_y + $reset_y}]
    set half [expr {($down + $up) / 2}]
    via1 $rst_b $input
    vwire metal2 $rst_b $half $input 0.3
    via2 $rst_b $half
    hwire metal3 $half $reset_x $rst_b
    via2 $reset_x $half
    vwire metal2 $reset_x $down $up
    via1 $reset_x $down
    via1 $reset_x $up

    # Join the rails with Metal2 straps at the left edge and midway between
    # the Q via and the first keeper via, where the second pair crosses the Q
    # and Q_N tracks alike and no output track. Each flop row has its strap
    # at the same x, and the two jog apart in the middle row, the VSS strap
    # towards the nand and the VDD strap away from it. Narrow keepers leave
    # room for the strap only at its least spacing from the Q via.
    set top [expr {3 * $row_height}]
    set keeper_via [expr {$cell_width(sg13g2_dfrbp_1) + min($input_x($keeper_cell), $output_pin_x($keeper_cell))}]
    set strap [expr {max($q_x + 0.47, round(($q_x + $keeper_via) * 100) / 200.0)}]
    strap [list 0.72 0 0.72 $middle]
    strap [list 1.44 $row_height 1.44 $top]
    strap [list \
        $strap 0 \
        $strap [expr {$row_height + 1.42}] \
        [expr {$strap - 0.5}] [expr {$row_height + 1.42}] \
        [expr {$strap - 0.5}] $middle]
    strap [list \
        $strap $top \
        $strap [expr {$row_height + 2.42}] \
        [expr {$strap + 0.5}] [expr {$row_height + 2.42}] \
        [expr {$strap + 0.5}] $row_height]

    # Label the ports in the schematic's order
    set right [expr {$edge - 0.4}]
    foreach {name y index direction} [list \
        ref [expr {$up_y + $clock_y}] 1 input \
        fb $clock_y 2 input \
        up [expr {$up_y + $track(out)}] 3 output \
        up_b [expr {$up_y + $track(out_b)}] 4 output \
        dn $track(out) 5 output \
        dn_b $track(out_b) 6 output] {
        set x1 [expr {$direction eq "input" ? 0 : $right}]
        pin $name metal3 $x1 [expr {$y - 0.1}] [expr {$x1 + 0.4}] [expr {$y + 0.1}] $index $direction
    }
    pin vdd metal1 0 3.68 0.4 3.88 7 inout
    pin vss metal1 0 -0.1 0.4 0.1 8 inout

    # Write the GDS where magic runs
    select top cell
    gds write pfd
} message]} {
    puts stderr "pfd layout: $message"
    exit 1
}
quit -noprompt
