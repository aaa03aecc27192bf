Design notes
============

Each note gives a failure met while the first loop was built, its cause and
its fix. Every figure comes from a schematic simulation in ngspice with no
mismatch. Unless a note names another run, a figure comes from a design run
(``tclsh benches/NAME.tcl --corner C``) of the block bench of its section:
the oscillator bench for the oscillator, the bias and out_buffer benches, the
pfd and charge_pump benches, and the prescaler and divider benches. The
corner is typ unless one is named.

Oscillator
----------

Varactor quality factor near 20
   The kit's rfmode model puts a fixed 40 Ω gate resistance on each instance,
   so one multi-finger varactor had a Q near 20 (AC runs of the tank at typ).
   Single-finger instances in parallel give 30 to 45.

Low mode at 4.8 GHz in the first AC run
   The disabled gm_low's capacitance was overestimated. The section
   capacitances are now solved from the two measured mode frequencies, and the
   fixed cap_cmim values were refitted three times as the design changed.

Large-signal frequency 2% above the small-signal one
   The fixed capacitors were re-centred on the transient frequency.

Reach below the preset of 1.3% with one varactor group
   The C-V curve of the MOS varactor is an S centred near 0.65 V, so one group
   gave 720 MHz/V at 0.6 V and too little range below it. A second group,
   AC-coupled and biased 0.35 V below the tank, fills the bottom of the vctrl
   window.

Reach above the preset of 0.87% at slow
   At 1.14 V (slow) the upper group's transition moves below the window. The
   upper group grew from 19 to 35 units a side in the high section, which is why
   Kvco is about twice the plan's (931 MHz/V in the high band at typ, 804 at
   fast, 973 at slow). Kvco/N is nearly the same in both bands, so the pump
   runs at its lowest code, about 100 µA, to keep the planned loop gain.

False frequencies when a bank bit turned off
   A switch node that turns off recharges through its weak pull-up for tens of
   nanoseconds, which read as a code 0.1 to 0.2% slow and as a false 1.8 V of
   oxide stress. The pull-downs are stronger and the oscillator bench visits
   the codes in chains that only turn bits on.

gm_high tail of 0.868 mA at fast
   The mirror ratio went from 16.5 to 16, which gives 0.842 mA at fast.

Start-up window of gm_high
   The high section's impedance is only 330 to 400 Ω with 0.8 nH and a Q of 10
   to 12, so the start-up gm ratio is 1.28 to 2.19 over the corners against the
   2 to 2.8 of the plan, and gm_low's is short at slow (1.62 to 2.08). This is
   open: it needs a larger coil in the high section or a higher tail, which the
   oxide limit rules out. The ratios are the oscillator bench's
   gm_wanted_ratio figures at typ, slow and fast. The rows on mode start-up need the start-up bench,
   which is not built.

Bias
----

Off current of 2.9 µA
   The OTA pair of the pump reference had its well tied to its source, so the
   drain junction conducted with the cell off. The well now goes to vdd, and
   the off current is 0.01 µA at typ (bias bench).

Pump reference 4% high
   The OTA's NMOS loads sat at very different drain voltages, which gave a
   12 mV offset. Loads of 1/4 µm and a 2 µm pair cut it to 3.5 mV.

Pump reference at 21.2 µA
   The reference and output PMOS sat at different drain voltages. Both are now
   4 µm long and the resistor 59 µm, which gives 19.96 µA at typ.

Output buffer
-------------

First three cuts failed at 7.5 GHz
   A resistive CML stage into a DC-coupled inverter chain with a cross-coupled
   latch stopped toggling, an inverter chain without the latch had a gain near
   one a stage, a PMOS-mirror converter reached only 0.5 V, and DC-coupled
   input pairs fell into triode. The cell now couples the tank through
   cap_cmim into two CML stages and drives each output with a self-biased
   inverter held at its trip point, which holds the duty cycle at every corner
   (48.6 to 52.4%, out_buffer bench at the three corners and both crossings).

Output swing at 7.5 GHz is not rail to rail
   The self-biased driver gives 0.26 V into 100 fF at typ and 0.08 V at
   slow-cold. This is open: the output must be a full CMOS swing for the PHY,
   so the driver needs a tapered chain or a lighter specified load.

Phase detector and charge pump
------------------------------

Dummy node shared with the replica
   With only up or only dn on, the whole pump current landed on the shared node,
   the replica loop drove the PMOS gate line to the rail and up read 2.3 mA. The
   dummy node now has its own buffer.

Pump current 9% high
   The reference diode ran at a lower drain voltage than the sources. Its
   fingers are 5% wider, which gives 210 µA at code 3 at typ.

Mismatch of 2.5% at code 0
   The replica's NMOS switch ran at a higher current density than the main one.
   Both switches were doubled (main 20 µm, replica 2 µm), giving 1.58%, the
   worst over vctrl 0.3 to 0.9 V.

Reset pulse of 591 ps at slow
   inv_4 drivers loaded the flip-flop outputs and the delay ended in an inv_1.
   inv_2 drivers and an inv_2 last delay stage give 528 ps at slow and 274 ps
   at fast, 5.4 times the pump switch turn-on (pfd bench).

Static phase offset of 31.7 ps
   dn and dn_b were driven so that the steering order was opposite on the two
   sides. buf_1 on the dn side brings the offset to 0.95 ps at typ and −5 ps at
   slow.

Pump at the fast-hot crossing
   At ff, 1.14 V and 125 °C the up/down mismatch is 5.2% at code 0 and 3.4% at
   code 1, the static offset −18.7 ps and the leakage with the loop open
   6.5 µA (charge_pump bench). This is open: the disabled current groups need a
   firmer cut-off, or the replica must scale with the code.

Up and dn pulses offset by 90 ps
   Each cycle carries a charge doublet of about 19 fC although the net charge
   cancels, and in the closed loop it makes vctrl dip first in every cycle
   (see Closed loop). This is open.

Closing the loop block by block
-------------------------------

The loop was first closed on behavioural stand-ins (``benches/behavioural``),
and the blocks were then swapped for their transistors one group at a time.
Each step is a run of the loop bench at typ: 40 reference cycles at 7.5 GHz
from lock with a 20 ps phase step. The second and third rows ran on earlier
versions of the bench (gear at reltol 1e-4, then the trapezoidal rule at
2.6 ps steps) and of the oscillator, and were not repeated.

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Held cycles
     - Right sign
     - First error (ps)
     - Last five (ps)
     - Power (mW)
     - Bench time (s)
   * - none
     - 40
     - 1
     - 19.5
     - 1.9
     - stand-ins
     - 9
   * - oscillator
     - 40
     - 1
     - 19.7
     - 2.5
     - 1.3
     - 879
   * - oscillator, bias, PFD, pump, filter, output buffer
     - 40
     - 1
     - 20.9
     - 0.8
     - 6.0
     - 812
   * - every block
     - 40
     - 0
     - 14.5
     - 14.8
     - 9.3
     - 527

The last row is the loop bench in ``signoff run`` at typ. With every block on
transistors the pump's first cycle moves vctrl 3.5 mV up before the window
opens, so the first counted error is 14.5 ps, not 20 ps.

Divider
-------

TSPC prescaler at the slow corner
   The TSPC ÷2 was sized first, as its own bench, with an ideal rail-to-rail
   clock of 20 ps edges at the slow corner (ss, 1.14 V, 125 °C). Three attempts
   were recorded: the baseline sizes (0.5 to 1.5 µm, one finger) divided up to
   5.56 GHz, a width search with one finger reached 7.55 GHz, and multi-finger
   devices with a second search reached 8.13 GHz, just over the 8.07 GHz that
   7.69 GHz + 5% needs. The slow-cold corner was not run with the ideal clock.

No rail-to-rail clock above 4.4 GHz
   With the real div_buffer in front, the chain miscounted every input above
   4.4 GHz even at typ (prescaler bench and divider bench, count_errors = 26).
   The oscillator's high section swings only about ±0.23 V a node, and an
   inverter biased at its trip point in this kit has a gain near one at
   7.7 GHz, so no full-rate CML-to-CMOS converter gave more than 0.17 to
   0.97 V, whatever its current (six variants up to 2.75 mA). The TSPC needs a
   clock whose low level is under 0.2 V and whose edges are near 20 ps: a
   0.2 to 1.0 V clock divides by three, and 40 ps edges stop it.

CML prescaler instead of the TSPC one
   The plan allows a CML ÷2 after three recorded TSPC attempts, and it is now
   the prescaler: two CML latches with a tail-less clock pair, clocked by the
   band-selected CML buffer, then a CML-to-CMOS converter at half rate. The
   latches divide up to 8.3 GHz at slow (prescaler bench). At typ and fast the
   divider bench counts every band-edge case right (count_errors = 0). At slow
   the converter after the latches lacks gain, so the prescaler output is right
   only up to 5.0 GHz input, and the high band fails at slow (divider bench
   at slow: count_errors = 8, chain_fmax_mhz = 4400). At slow-cold the
   converter fails at every input, the low band too, although the latches
   divide up to 9 GHz. This is open. Every gain stage tried between the
   latches and the inverters either gave too little swing or loaded the slave
   latch out of lock at 8.1 GHz. The next step is more clock swing from the
   buffer (0.24 V a side at slow, 0.20 V at slow-cold), so that the latches
   lock over a wider range with a heavier load.

First 2/3 cell swallowed twice, so N = 30 gave 32
   The second cell's modulus pulse ended 20 to 30 ps after the first cell's
   next sampling edge at 3.85 GHz. Every 2/3 cell now retimes mod_out with a
   latch that is open while its clock is low, which gives the modulus loop a
   full output period of slack. The first cell is a faster variant,
   div23_fast.

No division in the first CML prescaler
   The master and slave latches had no inversion around their loop, so the
   pair held its state. The master's sense drains were swapped.

CML latch resting at its balance point
   The hold gain of each latch was about one, so the latch followed the clock
   and never held. The loads went to 1.6 kΩ and the cross-coupled pair was
   widened, for a hold gain above two at slow.

Buffer tail in triode
   The 4 µm input pair needed 0.8 V of gate drive, which left the tail at
   0.09 V. A 10 µm pair and tail units of 2/0.25 µm with a lower Vdsat fixed it.

No DC operating point in the divider
   The TSPC stage nodes float while the clock is low, and the converter output
   sat at its trip point. Weak pull-ups on the floating nodes and a weak
   pull-down on the converter give every clock in the chain a low DC level, and
   the operating point converges at every corner.

Chained div23 cells fail gmin stepping
   Three chained div23 cells with their modulus loop fail gmin stepping at the
   operating point, and ngspice converges by source stepping. Each cell alone
   solves. The dynamic nodes float while the clock is low.

Closed loop
-----------

Loop bench segmentation faults
   ngspice crashed whenever an ``.ic`` was given while a behavioural stand-in
   left a node with only a current source on it. The stand-ins now give every
   such node a resistive path.

First fb edge without a reference edge
   The divider gives an fb edge within the first 100 ps, before the first
   reference edge of the first deck, so dn stayed high for 4 ns and vctrl fell
   to 0.29 V. The reference now has an edge on every fb edge from the start.

Loop bench too slow
   With only the oscillator on transistors, the 40-cycle run took 539 s and
   the whole bench 879 s, because gear integration at reltol 1e-4 took steps
   of 0.6 ps. With every block on transistors each Newton iteration evaluates
   about 480 PSP devices and 56 resistors in about 4 ms, so only the number of
   time points can be cut. The bench now integrates with the trapezoidal rule
   at 3.3 ps, 40 steps an oscillator cycle. That shortens the simulated period
   by about 0.1%, the same in the oscillator-only runs and in the whole PLL to
   within 3e-4, and the lock-point search removes it because its last
   correction runs on the same deck as the loop. The whole bench took 819 s at
   typ on an idle machine (design run).

vctrl search on the whole PLL
   The oscillator alone and the whole PLL run 2.6e-4 to 6e-4 apart at the same
   vctrl, because the divider's fast edges shorten the time steps of the
   whole PLL. The search refines vctrl on the oscillator alone, then corrects
   it once from the feedback period of the whole PLL with vctrl held, and
   moves the predicted feedback phase by what the corrected frequency gains
   from the start.

dn asserted at the operating point
   The kit flip-flops of the phase detector are bistable, and the operating
   point came out with dn high. The pump then drained vctrl until the first
   reference edge, its dummy node railed at 1.18 V, and the recovery took the
   loop 500 ps off lock. The loop bench now starts the phase detector with both
   flip-flops cleared, as they are between edges in lock.

First counted cycle started in the tank's start-up
   The first window cycle counted its oscillator periods from a feedback edge
   at 1.6 ns, when the tank was still growing from its 2 mV start, and the
   small early swings were not counted, so the cycle read as a miscount. The
   window now starts at the second feedback edge after 4 ns.

Static phase offset of 15 ps and a first vctrl move downward
   With every block on transistors at typ the 20 ps step is corrected within
   about 10 cycles, but the loop then settles 15 ps early, so the last five
   cycles average 15.1 ps against the 10 ps of the sign criterion, and vctrl
   first dips in every cycle, because the dn pulse reaches the pump before the
   up pulse (the 90 ps skew above). The charge_pump bench run once at code 0
   (vctrl held at 0.6 V) gives the same static offset, −15.6 ps, with up and
   down currents of 102.8 and 103.6 µA. That 0.8% mismatch accounts for about
   3 ps over the 375 ps reset pulse, so most of the offset comes from the
   switching at code 0, where the 90 ps skew between the up and dn pulses is
   the largest asymmetry seen. At code 3 the same bench gives 0.95 ps. This is
   open: the up path needs a delay that matches the dn path, and the offset
   must be checked at code 0, the loop's code, rather than at code 3.

Bank code frequencies read after a code change
   The first lock-point search stepped the bank code inside one transient and
   read each code 1.2 ns after the change. A switch node that turns off
   recharges through its weak pull-up for tens of nanoseconds, so code 15 of
   the high band read 7498.4 MHz after code 16 and 7519.1 MHz after code 14,
   against 7518.8 MHz once settled from its own operating point. Code 10 of the
   low band read 4089.5 MHz against 4119.1 MHz. Every oscillator point of the
   loop benches now starts from its own operating point with a 20 mV kick and
   is read from 2.5 to 5 ns, and the bench fails when the two halves of that
   window differ by more than 2e-4.

Feedback period fitted during the tank's start-up
   With vctrl held, the fb edges of the whole PLL came at 1.698, 5.594, 9.592
   and 13.592 ns at typ, so the period between the second and third was still
   6e-4 short while the tank's amplitude settled. The fit took the edges after
   5 ns and set the lock point 2 mV low. Fitted over the edges from 9 to 22 ns
   the period is still 6.2e-5 short, because the tank's frequency keeps
   falling by about 1e-4 over its first 20 ns (oscillator alone, code 15,
   held for 60 ns). The loop run at the vctrl corrected by that fit (−0.5 mV)
   settled as the model did with the oscillator's own lock point (model step
   error 11.8%) and not with the corrected one (38.5%, the model overshooting
   to −19 ps). The fit is therefore taken as good to about 1e-4. Within that
   the loop runs at the oscillator's lock point, the held runs' vctrl, and
   beyond it vctrl and the model's lock point are both corrected. With the
   oscillator cells of the high coil of 1.2 nH (a trial merge, loop bench at
   typ) the held period is 4.4e-4 short. Left uncorrected the loop held only
   20 cycles, and corrected it held all 40, while the model missed by 40.5%
   with a fitted loop gain of 1.41, which is open.
   The difference of 2.6e-4 to 6e-4 between the oscillator alone and the
   whole PLL in the note above may come in part from fits of the same
   start-up edges. That was not checked further.

Disturbed start of the 40-cycle run (finding L4)
   The first reference edge met an fb edge 113 ps late and left vctrl 2.6 mV
   above vzero at the step. The reference edges before the window now sit on
   the fb edges of the held run, moved by the static offset measured in place
   (next note), so the loop starts in lock, and the model is given vctrl and
   vzero 100 ps ahead of the first edge pair of the window and the first
   error. In the loop bench at typ the pair just before the window meets
   lock within 0.44 ps. The first pair, at 1.7 ns while the tank starts, is
   18.7 ps off, because that fb edge moves with the start-up and vctrl is free
   in the loop run but held in the held runs. Its charge leaves vctrl 0.60 mV
   above vzero at the step. This is open.

Static phase offset set by the feedback edge (review finding P2)
   The phase detector and pump run of the block measurements drives ref and fb
   through 50 Ω with 40 ps ramps and gives +13.4 ps at typ, fb late in lock.
   In the loop the fb edge takes 69 ps from 20 to 80% and the reference edge
   24 ps. With the fb ramp of that run stretched to 110 ps, which gives 66 ps
   from 20 to 80%, the same run gave −4.7 ps, and the whole PLL with vctrl held
   and its own edges gives −16.3 ps (loop bench at typ), close to the −15 ps
   at which the first loop settled. The loop bench therefore measures the
   offset in place. The held run is repeated with the reference 20 ps late
   for three cycles and 20 ps early for three, against the known fb edges,
   and the zero of the net charge into the held vctrl is the offset that the
   comparison carries. This is open at the phase detector: its two inputs
   need edges of the same rate, for example both through the same kit buffer,
   before the short run can stand for the loop.

Loop bench at typ after findings L4, L5, P2 and P5
   ``signoff sim signoff/pll.toml loop --corner typ``, schematic, first-loop
   cells: code 15, lock vctrl 0.57938 V, 40 cycles held, no count error,
   first errors 2.81, 3.17, 1.06 and 1.29 ps, last five cycles 17.4 ps from
   zero, static offset in place −16.27 ps, even-odd difference of the last ten
   cycles 1.14 ps, power 9.33 mW. The model, started from the measured state
   and carrying the offset, stays within 11.3% of the step (2.27 ps) in every
   cycle, and the loop gain fitted with the offset held is 0.923 (7.7%), so
   ``model_step_error_pct`` is 11.3. The sign row still fails because the loop
   settles at the offset, and the even-odd pattern (finding L3) is nearly four
   times the 0.3 ps allowed. The bench took 751 s.

Benches
-------

One script serves two benches. ``tclsh benches/pll.tcl --stage model``
measures the blocks of both bands at the corner and runs the phase-domain
model on them. ``--stage loop`` repeats those measurements, then measures the
offset in place, runs 40 reference cycles on transistors from lock with a
20 ps step and compares the model with them. No result passes from one bench
to the other.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it gives
   * - ``BAND_code_coarse``, ``BAND_code_fine_N``
     - frequency at the preset of codes 31, 15 and 0, then of the neighbours
       of the interpolated code, each from its own operating point
   * - ``BAND_ramp``, ``BAND_lock``
     - frequency 25 mV either side of the lock estimate (gain and lock
       point), and the vctrl load from a 50 mV ramp
   * - ``blocks``
     - pump currents at each band's lock point (up, then dn asserted, bias
       from the bias cell) and the filter fitted at 3 MHz
   * - ``detector``
     - phase detector and pump at each band's lock point with the feedback
       20 ps early and late: net charge, reset pulse, offset
   * - ``phase``, ``offset`` (loop only)
     - whole PLL with vctrl held at the lock point: fb edges, reference pin
       delay, the offset in place and the fb period
   * - ``loop`` (loop only)
     - the 40-cycle run, measured by ``python3 -m model.measure loop``

Until the lock_window cell is measured, the model's phase window is the
measured reset pulse of the phase detector, and the bench says so.

Loop bench time (findings L5 and P5)
   ngspice's rusage report of the 40-cycle run at typ (``signoff sim``, on the
   shared design machine at a load of 7 to 8) gives 527.8 s, of which device
   load 463.2 s (88%), factoring 20.8 s, solving 7.0 s and truncation 9.2 s,
   over 51,332 time points and 182,912 Newton iterations, 3.6 a point and
   2.5 ms of device load each. The steps sit at the 3.3 ps limit nearly all
   the time, so the run's cost follows the device count and the iterations,
   and neither is cut. KLU on the first 30 ns of the same deck took 81.5 s
   against 94.4 s with the default solver and gave the same fb edges to within
   1e-18 s. It halves the factor and solve times, and the rest of the
   difference lies within the spread of load time on the shared machine. The
   transient decks use KLU, and no deck runs ``.noise``. The run now ends 1 ns
   after the 40th reference edge, 7.5 ns sooner. The bench prints the rusage
   figures (``loop_*_s``) and its own time (``bench_seconds``) at every run.
   Of the 751 s of the last run at typ, the 40-cycle run took 500 s, the two
   held runs 105 s, the oscillator points of both bands 97 s and the phase
   detector runs 44 s.

Printed values split by solver notes
   ngspice writes notes on stderr, and with both streams in one log a note
   could land inside a printed line, which lost a value. The bench library
   keeps stderr in its own file and checks both for errors.

Kit cells defined twice under signoff
   The signoff netlist carries the kit cells that the listed cells use, once
   for each such cell, and the loop bench also included the kit's whole cell
   library. ngspice reported the redefinitions, which the bench library takes
   as an error, so the first loop runs under signoff failed at once. The kit
   library is now included only when the netlist has no kit cells, and a
   repeated kit cell is accepted while a repeated cell of the project's own
   still fails the run.

Quantised edges of the behavioural divider
   The behavioural divider samples its input once a time step, so its edges
   carry up to 2.6 ps of error and its period is known only to 1e-3. The lock
   point search on the behavioural divider accepted 1e-3 instead of 2e-5. The
   loop bench no longer refines vctrl by iteration, and runs under signoff
   never use the stand-ins.

alter with a vector failed in the oscillator bench
   ngspice would not take an alter whose value was a vector expression, so the
   AC sweep over the codes sets parameters with alterparam and resets the
   circuit instead.

