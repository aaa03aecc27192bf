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

Control logic
-------------

``pll_ctrl`` (``rtl/pll_ctrl.sv``) runs on ``clk_half``, the reference halved
in transistors (125 MHz). It sequences start-up, searches the bank code,
closes the loop and watches lock. Its outputs drive the pins of the analog
block of the same names.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
     - Reset
   * - clk
     - in
     - 1
     - logic clock, ``clk_half`` of the PLL
     - –
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released on clk through two flip-flops
     - –
   * - fb_half
     - in
     - 1
     - feedback halved, counted in its own clock domain
     - –
   * - phase_flag
     - in
     - 1
     - sticky flag of the ``lock_window`` cell, synchronised by two flip-flops
     - –
   * - reg_write, reg_addr, reg_wdata
     - in
     - 1, 3, 16
     - register write port, sampled on the rising edge of clk
     - –
   * - reg_rdata
     - out
     - 16
     - register at reg_addr, one clk cycle later
     - 0
   * - band
     - out
     - 1
     - 0 for 4.0 GHz (N = 16), 1 for 7.5 GHz (N = 30)
     - 0
   * - bank
     - out
     - 5
     - bank code; a higher code gives a lower frequency
     - 31
   * - icp
     - out
     - 3
     - pump code of the band in use
     - 0
   * - en_bias, en_low, en_high
     - out
     - 1 each
     - bias and Gm stage enables; en_low and en_high are never both high
     - 0
   * - loop_open
     - out
     - 1
     - pump off and vctrl at its preset
     - 1
   * - lock_clear
     - out
     - 1
     - clears the ``lock_window`` flag, high while the loop is open and for
       one cycle at each window start
     - 1
   * - locked, fail
     - out
     - 1 each
     - lock flag, and calibration or lock failed
     - 0

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0
     - CONTROL
     - rw
     - [0] enable, [1] band request, [2] restart (reads 0). A 0 in enable
       powers everything down, and a change of band starts a new search.
     - 0x0001
   * - 1
     - PUMP
     - rw
     - [2:0] low-band pump code, [6:4] high-band pump code
     - 0x0000
   * - 2
     - STATUS
     - ro
     - [0] locked, [1] fail, [2] wrong mode seen, [3] oscillator restarted,
       [4] search ended at an end of the bank, [5] band in use, [7:6]
       re-searches since the last lock, [9:8] fail cause (1: count outside
       192 to 336 twice, 2: no lock after two re-searches), [10] lock lost,
       [15:12] state
     - 0x0000
   * - 3
     - CODE
     - ro
     - [4:0] bank code in use
     - 31
   * - 4
     - COUNT
     - ro
     - [9:0] last 256-cycle search count
     - 0
   * - 5
     - LOCK
     - ro
     - [7:0] lock sum S (held to ±127 for reading), [15:8] windows since
       closing (saturates at 255)
     - 0

The state codes are 0 off, 1 bias, 2 oscillator stop, 3 oscillator start,
4 settle, 5 count, 6 mode check, 7 close, 8 lock wait, 9 locked and 10 fail.

Start-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

After reset the logic starts on its own in the low band, with pump code 0 in
both bands. To start in the high band, or with other pump codes, write PUMP
and then CONTROL within the first microsecond, while the bias settles.
Writes are taken from the third rising edge of clk after rst_n rises. Hold
rst_n low for at least 100 ns, so that the oscillator has stopped before the
reset is released.

The sequencer enables the bias for 128 cycles (1.024 µs), then enables the
Gm stage of the requested band at code 31, the slowest, with the loop open,
and waits 128 cycles. The search then counts fb_half edges over 256 cycles
after 64 cycles of settling on each code. The count is
256 × f_osc / (N × 250 MHz), so one count is 0.39% of the carrier. The search
steps one code faster at a time, stops at the first count of 256 or more and
keeps that code or the slower one before it, whichever count is nearer 256.
No code past the channel's top is ever tried, so the divider is never
overdriven. A whole search of 32 codes takes 82.7 µs.

Every count is also a mode check. A count outside 192 to 336 means that the
oscillator started in the wrong mode (about 137 in the high band, 480 in the
low band) or is not running. The logic sets the wrong-mode flag, stops the
oscillator for 64 cycles and starts it again. A second count outside the
range gives the fail state.

The loop is closed 64 cycles after the chosen code is set. Lock is judged
over 128-cycle windows from the close, on the sum S of (count − 128) and on
the phase flag. Window 1 is ignored. A window is good when \|S\| ≤ 1 and the
flag stayed clear, and lock is declared when two windows running are good,
from window 3 on. ``locked`` rises 3.096 µs after closing at the earliest.
Once locked, \|S\| ≥ 3, or the flag in two windows running, is a loss of lock,
and the logic opens the loop and searches again. If 16 windows pass without
lock the logic searches again, and after two such re-searches it enters the
fail state. In the fail state the loop stays open at the preset, and the
bias and the Gm stage stay on so that you can read COUNT and CODE. A restart,
a band change, clearing enable or a reset leaves it.

In the logic bench (RTL in Icarus, around a behavioural loop with the
oscillator table of the oscillator bench at typ), lock came 49.6 µs after
reset. A search that runs to code 0 takes about 88 µs.

Deviations from the specification's device list
------------------------------------------------

Varactors
   The kit's accumulation-mode varactor (sg13_hv_svaricap) stops a transient
   above 50 °C, so each varactor is an sg13_lv_nmos with rfmode=1 used as a MOS
   varactor.

Prescaler
   The first divider is a CML master-slave ÷2, not a TSPC one. Three recorded
   TSPC sizings reached 5.56, 7.55 and 8.13 GHz at slow with an ideal clock,
   but the buffer from the tank could not give a TSPC clock above 4.4 GHz.
   Four common-source stages and a tapered inverter chain convert the latches'
   half-rate output to CMOS, because at slow an inverter has a gain near one at
   4 GHz. With the oscillator's own swing the whole divider counts every
   band-edge case right at typ, slow, fast and slow-cold, and its highest clean
   input is 8600 MHz at typ and fast, 8100 MHz at slow and 7688 MHz at
   slow-cold (divider bench, schematic). The prescaler draws 3.36 mW at
   7.5 GHz at typ, above the 2.5 mW that the power budget gives it.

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

