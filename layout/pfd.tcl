# Phase detector layout

# Three rows of kit cells, 20.16 um wide. The up flop and its switch drivers
# sit in the top row and the dn flop and its drivers in the bottom row, both
# unflipped, so the ref and fb paths are the same drawing 7.56 um apart. The
# reset chain sits in the middle row, between the two Q outputs, and its rst_b
# trunk meets the two RESET_B pins from a point halfway between them.
# ref and fb enter on Metal3 at the left edge over equal wires. up, up_b, dn
# and dn_b leave on Metal3 at the right edge, which faces the pump, each on
# its own track from its driver, up and up_b in the top row and dn and dn_b
# in the bottom row.
# Signals run on Metal2 up and down and Metal3 across. Metal1 outside the
# cells is only rail and the two D ties.

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {name cell x y {orientation 0}} {
    box position [um $x] [um $y]
    getcell $cell $orientation child 0 0
    identify $name
}

# Wires run 0.15 um past the via centres at their ends, for the via end caps
proc hwire {layer y x1 x2 {width 0.2}} {
    rect $layer [expr {$x1 - 0.15}] [expr {$y - $width / 2}] [expr {$x2 + 0.15}] [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2}] [expr {$y1 - 0.15}] [expr {$x + $width / 2}] [expr {$y2 + 0.15}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 pad of a stacked via is 0.3 um by 0.5 um, above the Metal2 minimum area
proc stack {x y {across 0}} {
    if {$across} {
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    via1 $x $y
    via2 $x $y
}

proc pin {name layer x1 y1 x2 y2 index direction} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $direction
}

if {[catch {
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    load pfd
    box values 0 0 0 0

    # Place the dn row
    place xdn sg13g2_dfrbp_1 0 0
    place xdno sg13g2_buf_2 13.92 0
    place xdnbo sg13g2_nor2_1 16.32 0

    # Place the reset row, flipped to share both rails. The kit's fill cells
    # are left out, because their poly extracts as floating nets, which give
    # ngspice a singular matrix at the operating point.
    place xdly2 sg13g2_inv_2 11.04 7.56 v
    place xdly1 sg13g2_inv_1 12.96 7.56 v
    place xrst sg13g2_nand2_1 14.4 7.56 v

    # Place the up row
    place xup sg13g2_dfrbp_1 0 7.56
    place xupbo sg13g2_inv_2 13.92 7.56
    place xupbo2 sg13g2_inv_1 15.84 7.56
    place xupo sg13g2_nand2_2 17.28 7.56

    # Draw the dn row's rails on to the right edge
    rect metal1 18.24 -0.22 20.16 0.22
    rect metal1 18.24 3.56 20.16 4.0

    # Tie both D inputs to the VDD stub above them
    rect metal1 0.255 1.8 0.475 2.3
    rect metal1 0.255 9.36 0.475 9.86

    # Join the rails with Metal2 straps at both sides
    foreach {x y1 y2} {0.72 0 7.56  18.96 0 7.56  1.44 3.78 11.34  19.92 3.78 11.34} {
        vwire metal2 $x $y1 $y2 0.3
        via1 $x $y1
        via1 $x $y2
    }

    # Route ref and fb to the clock pins
    foreach y {1.68 9.24} {
        hwire metal3 $y 0.15 6.72
        stack 6.72 $y
    }

    # Route qdn to its drivers and up to the nand
    stack 13.455 1.68
    stack 15.87 1.68
    stack 16.835 1.68
    hwire metal3 1.68 13.455 16.835
    via2 14.875 1.68
    vwire metal2 14.875 1.68 5.875
    via1 14.875 5.875

    # Route dn to the nor and to the pump
    stack 15.025 0.9
    hwire metal3 0.9 15.025 20.01
    via2 17.73 0.9
    vwire metal2 17.73 0.9 1.685
    via1 17.73 1.685

    # Route dn_b to the pump
    stack 17.73 2.7
    hwire metal3 2.7 17.73 20.01

    # Route qup to its drivers and down to the nand
    stack 13.455 9.245
    stack 14.365 9.245
    stack 16.31 9.245
    hwire metal3 9.245 13.455 16.31
    via2 15.835 9.245
    vwire metal2 15.835 5.875 9.245
    via1 15.835 5.875

    # Route qup_b to the nand2_2
    stack 11.53 9.83
    hwire metal3 9.83 11.53 19.2
    via2 19.2 9.83
    vwire metal2 19.2 9.59 9.83 0.3
    via1 19.2 9.59

    # Route up_b from both inverters to the nand2_2 and to the pump
    stack 14.845 8.4
    stack 16.81 8.4
    hwire metal3 8.4 14.845 20.01
    via2 18.24 8.4
    vwire metal2 18.24 8.4 9.23
    via1 18.24 9.23

    # Route up to the pump
    stack 19.29 10.39 1
    hwire metal3 10.39 19.29 20.01

    # Route the reset chain
    stack 13.43 5.875
    stack 15.36 5.875
    hwire metal3 5.875 13.43 15.36
    via1 13.93 5.0
    hwire metal2 5.0 11.485 13.93
    vwire metal2 11.485 5.0 5.875
    via1 11.485 5.875

    # Join rst_b halfway between the two RESET_B pins, so both flops clear together
    via1 12.34 5.875
    via2 12.34 5.52
    vwire metal2 12.34 5.52 5.875 0.3
    hwire metal3 5.52 2.45 12.34
    via2 2.45 5.52
    vwire metal2 2.45 1.74 9.3
    via1 2.45 1.74
    via1 2.45 9.3

    # Label the ports in the schematic's order
    pin ref metal3 0 9.14 0.4 9.34 1 input
    pin fb metal3 0 1.58 0.4 1.78 2 input
    pin up metal3 19.76 10.29 20.16 10.49 3 output
    pin up_b metal3 19.76 8.3 20.16 8.5 4 output
    pin dn metal3 19.76 0.8 20.16 1.0 5 output
    pin dn_b metal3 19.76 2.6 20.16 2.8 6 output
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
