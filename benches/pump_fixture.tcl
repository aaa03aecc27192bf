# Phase detector and pump fixture

# Reference and feedback behind 100 ohm, the PFD, and the pump at a code with
# vctrl held. The feedback edge comes fb_delay after the start, the reference
# edge at 1 ns.
proc pump_fixture {fb_delay code} {
    set bits {}
    foreach bit {2 1 0} {
        lappend bits [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
    }
    lassign $bits icp2 icp1 icp0
    return "vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}

* reference and feedback clocks behind 100 ohm
vref refsrc 0 pulse(0 {vdd} 1n 40p 40p 1.96n 4n)
rref refsrc ref 100
vfb fbsrc 0 pulse(0 {vdd} $fb_delay 40p 40p 1.96n 4n)
rfb fbsrc fb 100

xpfd ref fb up up_b dn dn_b vdd 0 pfd

* pump as the load, vctrl held
iref vddcp iref 20u
vctrl vctrl 0 0.6
vlo loop_open 0 0
vc2 icp2 0 $icp2
vc1 icp1 0 $icp1
vc0 icp0 0 $icp0
xcp up up_b dn dn_b vctrl icp2 icp1 icp0 loop_open iref vddcp 0 charge_pump"
}
