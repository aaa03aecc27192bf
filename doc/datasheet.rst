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

Phase detector, pump and phase window
-------------------------------------

Each side of the pump steers its current between vctrl and a dummy node that
a buffer holds at vctrl. The phase detector opens each dummy switch before
the output switch closes and closes it only after the output switch has
opened, so the charge of a pulse does not depend on how the current divides
between two half-open switches. At code 0 the pump gives 98.5 µA each way at
typ, and the up/down mismatch times the reset pulse is under 0.3 ps at every
corner. The static phase offset at code 0 and vctrl 0.6 V is −4.6 ps at typ,
−13.8 ps at slow and 0.1 ps at fast (pump bench, schematic), so the ±5 ps
of the specification is not met at slow (see the design notes).

The lock_window cell beside the phase detector sets phase_flag on any
reference cycle whose up and dn pulses differ by more than its window, 138 to
365 ps over the corners and both directions (lock_window bench, schematic).
An error of 30 ps never sets it.
The flag stays set until the control logic asserts lock_clear, synchronously
to its 125 MHz clock, and the logic reads it through a two-flop synchroniser.

Deviations from the specification's device list
------------------------------------------------

Varactors
   The kit's accumulation-mode varactor (sg13_hv_svaricap) stops a transient
   above 50 °C, so each varactor is an sg13_lv_nmos with rfmode=1 used as a MOS
   varactor.

Prescaler
   The first divider is a CML master-slave ÷2, not a TSPC one. Three recorded
   TSPC sizings reached 5.56, 7.55 and 8.13 GHz at slow with an ideal clock,
   but the buffer from the tank could not give a TSPC clock above 4.4 GHz. The
   CML latches divide to 8.3 GHz at slow (prescaler bench). Its half-rate
   converter to CMOS still fails the high band at slow.

Oscillator gain
   Kvco is about twice the planned figure (931 MHz/V in the high band and
   594 MHz/V in the low band at typ), because the upper varactor group grew to
   keep each code's reach at slow. The pump runs at its lowest code to hold the
   planned loop gain.

Results
-------

All figures are from schematic simulations in ngspice at the corners of the
locked limits (typ: tt, 1.2 V, 25 °C; slow: ss, 1.14 V, 125 °C; fast: ff,
1.26 V, −40 °C).

.. list-table::
   :header-rows: 1

   * - Parameter
     - typ
     - slow
     - fast
     - Bench
   * - Low band range (MHz)
     - 3657 to 4446
     - 3602 to 4413
     - 3704 to 4428
     - oscillator
   * - High band range (MHz)
     - 6939 to 8192
     - 6824 to 8126
     - 7040 to 8190
     - oscillator
   * - Least code overlap, low / high (%)
     - 4.82 / 4.10
     - 3.99 / 3.39
     - 5.17 / 4.48
     - oscillator
   * - Largest bank step, low / high (%)
     - 0.67 / 0.75
     - 0.71 / 0.80
     - 0.56 / 0.68
     - oscillator
   * - Kvco at the channel centre, low / high (MHz/V)
     - 594 / 931
     - 587 / 973
     - 532 / 804
     - oscillator
   * - vctrl load with both sections (pF)
     - 1.39
     - 1.23
     - 1.55
     - oscillator
   * - Miscounted divider periods at the band edges
     - 0
     - 8
     - 0
     - divider
   * - Reset pulse of the phase detector (ps)
     - 381
     - 536
     - 278
     - pfd
   * - Reset pulse over the pump switch turn-on
     - 4.28
     - 4.71
     - 3.38
     - pfd
   * - Pump current at code 0, up / dn (µA)
     - 98.5 / 98.5
     - 96.5 / 96.5
     - 100.6 / 100.5
     - charge_pump
   * - Up/down mismatch at code 0 and vctrl 0.6 V times the reset pulse (ps)
     - 0.20
     - 0.20
     - 0.28
     - charge_pump
   * - Static phase offset at code 0, vctrl 0.3 / 0.6 / 0.9 V (ps)
     - −16.3 / −4.6 / 0.3
     - −35.8 / −13.8 / −7.4
     - 3.3 / 0.1 / 2.1
     - charge_pump
   * - Phase window, up leading / dn leading (ps)
     - 200 / 230
     - 290 / 365
     - 138 / 167
     - lock_window
   * - Output duty cycle at 7.5 GHz into 100 fF (%)
     - 50.4 to 50.8
     - 49.4 to 49.6
     - 51.5 to 52.1
     - out_buffer

The closed loop at 7.5 GHz with every block on transistors (loop bench in
``signoff run``) holds all 40 reference cycles after a 20 ps phase step at
typ and at fast, and draws 9.3 mW at typ (11.3 mW at fast). At typ the loop
settles 15 ps early, so the sign criterion is met at fast only. At slow the
divider does not divide in the high band, so the loop cannot lock there.

.. image:: plots/tuning_typ.png

.. image:: plots/lock_typ.png

Both plots are made by ``make plots`` (``doc/plot.py``) from runs of the
oscillator and loop benches at typ. The lock plot shown is from the loop
bench's run in ``signoff run``.

