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

Oscillator
----------

The enabled Gm stage starts the tank from rest in its own mode when the bias
and the stage are enabled, with no kick from outside. Its start-up gm is at
least twice what the wanted mode needs at the slow corner on every bank code,
and less than a third of what the other mode needs at every corner. The tail
grows with bank4 and bank3, so the start-up margin and the swing stay nearly
even across the codes. The start-up testbench starts each band from a 10 ns
supply ramp with mismatch on, and the other mode lies more than 80 dB under
the wanted one in the settled spectrum.

The tank is centred on vdd, so the highest voltage on an LV device is the
crest of a tank node, vdd plus half the differential amplitude. At the fast
corner (1.26 V) this exceeds the 1.5 V goal for LV devices: 1.53 V in the low
band and 1.64 V in the high band, and during power-up the high-band tank
reaches 1.72 V. Holding the start-up margin at the slow corner sets the
swing, and a smaller high-band swing would need an amplitude control loop,
which is not in this release.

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
   Kvco is above the planned figure (651 MHz/V in the high band and 559 MHz/V
   in the low band at the typ lock points), because the upper varactor group
   grew to keep each code's reach at slow.

Results
-------

All figures are from schematic simulations in ngspice at the corners of the
locked limits (typ: tt, 1.2 V, 25 °C; slow: ss, 1.14 V, 125 °C; fast: ff,
1.26 V, −40 °C). The oscillator rows come from design runs of the oscillator
testbench, and the start-up rows from ``signoff sim`` of the start-up
testbench with five mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typ
     - slow
     - fast
     - Bench
   * - Low band range (MHz)
     - 3689 to 4491
     - 3669 to 4513
     - 3702 to 4440
     - oscillator
   * - High band range (MHz)
     - 7005 to 8121
     - 6944 to 8108
     - 7027 to 8060
     - oscillator
   * - Least code overlap, low / high (%)
     - 4.77 / 3.33
     - 4.16 / 2.96
     - 4.95 / 3.27
     - oscillator
   * - Largest bank step, low / high (%)
     - 0.61 / 0.91
     - 0.65 / 1.00
     - 0.54 / 0.87
     - oscillator
   * - Least reach from vctrl 0.6 V, up / down, low band (%)
     - 2.75 / 2.62
     - 1.91 / 2.78
     - 3.35 / 2.18
     - oscillator
   * - Least reach from vctrl 0.6 V, up / down, high band (%)
     - 1.91 / 2.10
     - 1.54 / 2.18
     - 2.12 / 1.82
     - oscillator
   * - Kvco at the lock point, low band (MHz/V, code)
     - 559 (18)
     - 507 (18)
     - 543 (15)
     - oscillator
   * - Kvco at the lock point, high band (MHz/V, code)
     - 651 (16)
     - 622 (15)
     - 678 (15)
     - oscillator
   * - vctrl load with both sections (pF)
     - 1.00
     - 0.89
     - 1.11
     - oscillator
   * - Differential amplitude, low band, code 0 / 31 (V)
     - 0.46 / 0.47
     - 0.48 / 0.46
     - 0.48 / 0.53
     - oscillator
   * - Differential amplitude, high band, code 0 / 31 (V)
     - 0.68 / 0.72
     - 0.70 / 0.70
     - 0.70 / 0.77
     - oscillator
   * - Start-up gm ratio over the codes, low / high
     - 2.28 to 2.39 / 2.21 to 2.34
     - 2.06 to 2.23 / 2.02 to 2.13
     - 2.52 to 2.67 / 2.48 to 2.70
     - oscillator
   * - Start-up gm ratio of the other mode, largest, low / high
     - 0.24 / 0.25
     - 0.24 / 0.25
     - 0.25 / 0.27
     - oscillator
   * - Highest LV terminal voltage, low / high (V)
     - 1.45 / 1.56
     - 1.40 / 1.50
     - 1.53 / 1.64
     - oscillator
   * - Highest LV terminal voltage while bank bits switch, low / high (V)
     - 1.46 / 1.59
     - 1.40 / 1.53
     - 1.54 / 1.65
     - oscillator
   * - Gm stage tail at code 16, low / high (mA)
     - 1.08 / 0.81
     - 1.22 / 0.92
     - 1.07 / 0.80
     - oscillator
   * - Other mode under the wanted one after start-up, five mismatch samples, low band (dB)
     - 131.1 to 131.5
     - 130.1 to 131.7
     - 129.7 to 131.5
     - startup
   * - Other mode under the wanted one after start-up, five mismatch samples, high band (dB)
     - 92.3 to 98.0
     - 103.6 to 121.6
     - 84.0 to 106.2
     - startup
   * - Highest tank node voltage during power-up, low / high (V)
     - 1.42 / 1.54
     - 1.34 / 1.43
     - 1.58 / 1.72
     - startup
   * - Miscounted divider periods at the band edges
     - 0
     - 8
     - 0
     - divider
   * - Reset pulse of the phase detector (ps)
     - 375
     - 528
     - 274
     - pfd
   * - Pump current at code 0 / code 3 (µA)
     - 103 / 210
     - 206 at code 3
     - 216 at code 3
     - charge_pump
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

