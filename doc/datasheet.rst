Leeward-Tank datasheet
======================

Leeward-Tank is an integer-N charge-pump PLL on IHP SG13G2 that gives the
transmit clock of a serial-link PHY: 4.0 GHz (N = 16) or 7.5 GHz (N = 30)
from a 250 MHz reference, at 1.2 V ±5% and −40 to 125 °C. One LC oscillator
serves both bands. Its fourth-order resonator has two coil sections coupled
through cap_cmim capacitors, and its two modes are the two bands. You select
the band by enabling one of two cross-coupled NMOS negative-Gm stages, so no
switch sits in the tank.

This is the first closed loop on first-cut transistors. Every figure below is
from a schematic simulation in ngspice, and names the bench and corner that
produced it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference, CMOS levels
   * - band
     - in
     - 1 selects the 7.5 GHz band, 0 the 4.0 GHz band
   * - bank4 … bank0
     - in
     - bank code of both tank sections, binary; a higher code gives a lower
       frequency
   * - icp2 … icp0
     - in
     - pump current code, about 103 µA at 0 to 351 µA at 7 in 35 µA steps
   * - en_bias
     - in
     - enables the bias
   * - en_low, en_high
     - in
     - enable the low-band or the high-band Gm stage; exactly one is high
   * - loop_open
     - in
     - 1 turns the pump off and ties vctrl to its preset
   * - vctrl
     - analog
     - loop filter node, brought out for test; leave it open in use
   * - clk_out, clk_out_b
     - out
     - output clock pair
   * - clk_half
     - out
     - reference halved, 125 MHz, the clock of the control logic
   * - fb_half
     - out
     - feedback halved, counted by the bank search
   * - vdd, vss
     - supply
     - 1.2 V ±5%

Operation
---------

The control logic sets the band, the bank code and the pump code, enables the
bias and one Gm stage, and holds ``loop_open`` while it searches for the bank
code. In the high band the pump code is 0 (about 103 µA), because the measured
oscillator gain is near 850 MHz/V, about twice the planned figure, which puts
the loop crossover near the planned 2.7 MHz.

Deviations from the specification's device list
------------------------------------------------

Varactors
   The kit's accumulation-mode varactor (sg13_hv_svaricap) stops a transient
   above 50 °C, so each varactor is an sg13_lv_nmos with rfmode=1 used as a MOS
   varactor.

Results
-------

RESULTS_TABLE
