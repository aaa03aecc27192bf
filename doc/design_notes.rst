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
   With 0.8 nH a half in both sections the high port was only 330 to 400 Ω,
   so the start-up gm ratio of gm_high was 1.28 to 1.63 at slow, its
   differential amplitude 0.27 V at slow, and the LV devices peaked at
   1.56 V at fast (1.70 V while a bank bit switched). The specification
   fixes only the coils' Q, so the sections were re-sized. The attempts are
   listed below with the oscillator bench's figures (design runs,
   schematic).

   Attempt 1: the high coil is 1.2 nH a half and the low coil 1.1 nH, every
   varactor, bank capacitor and switch of each section is scaled by the
   inverse of its coil, the coupling falls from 200 fF to 75 fF so that the
   high section keeps room for its Gm pair, and the low fixed capacitor falls
   to 33 fF. gm_high has a 44 µm pair on an 11 times tail (0.56 mA at typ)
   and gm_low keeps its 260 µm pair on a 23 times tail (1.18 mA at typ).
   All six tuning rows are met at typ, slow and fast. The low band starts
   with a ratio of 2.05 to 2.64 at slow and the high band with 1.55 to 1.93.
   The differential amplitude at slow is 0.43 to 0.64 V (low) and 0.39 to
   0.59 V (high). The LV peak at fast is 1.57 V in both bands, 1.67 and
   1.73 V while bank bits switch.

   Attempt 2: an amplitude loop in each Gm cell. Two source followers on the
   tank nodes charge a peak detector, a replica follower at the tank's rest
   level is the reference, and a differential pair takes up to 60% of the
   tail reference away when the detector rises past a resistor's drop. It
   held the high band at 0.45 V at fast on code 31, but it settled in 10 to
   15 ns, far longer than the bench's 2 ns code windows, and its set level
   fell at slow (0.26 V low band, 0.31 V high band on code 31) because the
   follower's rectification loss grows with temperature. The loop was
   withdrawn.

   Attempt 3 (the design now): legs on the tail mirror, switched by bank4
   and bank3, raise the tail on the codes whose bank capacitors lower the
   tank resistance, so the ratio is nearly flat over the codes. The tails are
   17 times the reference at code 0 with legs of 4.3 and 2.1 in gm_low, and
   13.3 times with legs of 2.9 and 1.3 in gm_high. At slow the ratio is 2.06
   to 2.23 (low) and 2.02 to 2.13 (high), and the differential amplitude
   0.44 to 0.48 V and 0.66 to 0.71 V. At fast the LV peak is 1.53 V (low)
   and 1.64 V (high), so the oxide goal of 1.5 V is still missed at fast.

Start-up ratio against the oxide limit
   The tank is centred on vdd, so the LV peak is the crest of a tank node,
   vdd plus half the differential amplitude, and at fast (1.26 V) the
   amplitude must stay under about 0.48 V. While the tail limits the swing,
   the amplitude is 4/π times the tail current and the port resistance, and
   the ratio is the pair's gm times the same resistance. Their quotient is
   8/π over the pair's gm/Id at start-up, whatever the coil. The bias gives
   59 µA at slow and 47.6 µA at fast (bias bench) while the coil's Q rises
   from 10 to 12, so the amplitude at fast comes out a little above that at
   slow. In attempt 3 a ratio of 2.06 at slow goes with 0.54 V at fast in
   the low band, and 2.02 with 0.77 V in the high band. Holding 0.48 V at
   fast would need about 12% more gm per unit of tail current from the low
   pair and about 60% more from the high pair. The high pair cannot give it,
   because a pair wide enough to work at that current density would take the
   capacitance that the high section needs for its tuning range. The LV goal
   at fast and the ratio at slow can be met together only by regulating the
   amplitude with a loop that settles within a bank window, or by a tank
   common mode below vdd. The ratio was kept, since the start-up rows and the
   divider's swing depend on it.

Large kick on a switch node when a bank bit turns on
   The gate edge of a bank switch coupled into its x and y nodes, which sit
   at vdd while the bit is off, and lifted them 0.1 V above the tank crest.
   Each switch gate now has an rppd sized for 0.25 ns, so the pull-downs
   hold x and y before the switch gate rises. The peak while bits switch at
   fast fell from 1.64 to 1.54 V in the low band (design runs of attempt 3
   before and after).

Unwanted ratio of zero on every code
   The ratio of the unwanted mode was taken at a parallel resonance of the
   enabled port, and no port shows one at its unwanted mode, so the bench
   printed 0. The bench now divides the gm by the least magnitude of the port
   admittance within 8% of the other mode, which bounds the ratio from above
   whether or not a resonance shows. It gives 0.24 to 0.27.

Tail reference from an ideal source
   The oscillator bench fed each Gm cell an ideal 50 µA, so it missed the
   bias cell's spread over the corners (59 µA at slow, 47.6 µA at fast). The
   bench now runs the bias cell, with the other outputs into their
   consumers' diodes.

Start-up from rest not settled after 500 cycles
   The start-up testbench first judged the low band at slow unsettled after
   514 cycles. The lower varactor group's gate bias is fed through about
   40 kΩ onto its coupling capacitor, so it settles with a time constant near
   35 ns and moves with the swing, and the amplitude drifts for about 150 ns
   after the bias has started. The bench now starts with 640 cycles after the
   bias's first 60 ns, and takes the amplitude as settled when the last 40
   cycle peaks spread by less than 2% and their halves agree to 1%. At slow
   the settled amplitude of the wanted line is 12 to 21% under the peak that
   the oscillator bench reads in windows ending 4 to 14 ns after the tank
   starts, and at fast the two agree within 7%. The settled frequency is 0.2
   to 0.4% above the oscillator bench's at slow (start-up bench in signoff
   sim, five samples a corner, against the oscillator bench's design runs,
   code 31).

Start-up bench time
   The start-up testbench ran 640 cycles after the first 60 ns at every
   corner and sample (145 ns high band, 220 ns low band), 4.0 to 4.8 minutes
   a sample in the CI run. ngspice's rusage report of the high band at slow
   gives 84% device load, two Newton iterations a point and every step at the
   2.5 ps limit, so only the length of the run can fall. The bench now runs
   ngspice in pipe mode, pauses every 20 cycles of the nominal frequency,
   reads the new points and stops at the first pause where 160 cycles have
   run since the start level and the last 40 cycle peaks pass the settling
   test above. A sample takes 79 to 92 s at typ, 81 to 98 s at fast and
   147 to 200 s at slow (design runs, seeds 1 to 5, schematic). At slow the
   bias starts the tank only 64 to 84 ns after the supply and the test
   passes 330 to 450 cycles later, so the runs still end at 123 to 131 ns
   (high band) and 165 to 175 ns (low band).

   The settling test passes while the envelope still drifts about 1.5% in
   40 cycles, so the wanted amplitude reads 5 to 8% under the longer runs'
   at slow, up to 5% under at typ and 10 to 16% over them at fast, where the
   start-up overshoot is still decaying. The supply current and node peak move with it. The
   rejection stays within the spread that one waveform gives for records
   ending anywhere from 60 to 145 ns (84 to 97 dB, high band, fast, seed 1),
   at 80.8 to 121.7 dB in every sample against the 20 dB row.

Paused start-up run moved the waveform
   The first pauses were set by time (stop when time), which adds a
   breakpoint and a first-order step, and moved the tank voltage by 5.5 µV
   within 30 ns of a test run. The pauses are now set by point count (stop
   after), which gives the same waveform as one run to the last digit.
   ngspice would not write a slice of the running plot with a single scale,
   so each new part is copied into a plot of its own with its own time scale.

Zero impedance in the trimmed AC sweep
   The AC sweeps of the oscillator bench now cover only the points of the
   5 MHz grid that the figures read: the other port over the other mode's
   window, then the enabled port within 12% of each code's running frequency
   and 8% of its other mode. The first cut set the AC currents once before
   the loop over the codes, and the reset after each code change cleared
   them, so the other port read zero and the bench failed with no impedance
   peak. The currents are now set after each reset. With KLU on the
   transients the figures equal the CI run's at typ and slow, and nine
   vctrl 0.9 V frequencies at fast move by at most 0.05 MHz. The bench takes
   6.9 minutes at slow, 8.0 at fast and 8.5 at typ (design runs), because
   its three vctrl sweeps and the Kvco run are 85% of it and their 4 ns
   starts and 2 ns code windows are what the figures are measured on.

Crossings
   At slow-cold (ss, 1.14 V, −40 °C, coil Q 12) the oscillator covers both
   channels with overlaps of 4.38% (low) and 3.53% (high), and starts with
   ratios of 2.20 and 2.10. The least reach above the preset is 1.29% (low)
   and 1.23% (high), under the 1.5% that the bank search needs, because the
   cold threshold and the low supply move the upper varactor group's
   transition below the preset, so little of it is left above 0.6 V. This is
   open. A larger upper group would mend it at the cost of a higher Kvco at
   the other corners.

   At fast-hot (ff, 1.14 V, 125 °C, coil Q 10) both channels are covered with
   overlaps of 3.97% and 2.69%, every reach is at least 1.70%, and the ratios
   are 2.31 and 2.39. The bias gives more current hot, so the tails are 1.74
   and 1.30 mA, the high band swings 0.80 to 0.91 V and its LV peak is
   1.60 V. The low band's Kvco there is 409 MHz/V, 27% under typ, so over the
   crossings Kvco leaves the ±20% window (design runs of the oscillator
   testbench at slow_cold and fast_hot). A start-up testbench run at
   slow-cold with seed 1 gave 131.9 dB (low) and 121.6 dB (high).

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

Bench drove the buffer harder than the oscillator does
   The first out_buffer bench drove one tank section with an ideal sine of 0.8
   and 1.2 V peak to peak (differential) behind 150 Ω and held the other
   section at VDD. The oscillator gives 0.44 to 0.81 V differential peak in
   the high band and 0.33 to 0.61 V in the low band, from slow-cold to
   fast-hot, and its idle section swings by 0.03 to 0.05 V at the same
   frequency. The bench now runs the oscillator cells, the bias cell and the
   divider buffer as the PLL top connects them, holds vctrl at the 0.6 V
   preset, takes the bank code nearest each carrier from a sweep of five codes,
   and measures 12 whole output cycles from 4 ns after the code change, when
   the tank amplitude has settled to within 1%. Every out_buffer figure below
   is from this bench (design runs, schematic, with the oscillator whose tails
   have legs on bank4 and bank3) unless a note says otherwise.

Output swing is not rail to rail
   The self-biased driver holds the duty cycle but not the levels. The high
   and low levels are the worst cycle of either output, as a share of VDD, and
   the power is the cell's own supply current.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 4.0 GHz high / low level (%)
        - 4.0 GHz duty (%)
        - 7.5 GHz high / low level (%)
        - 7.5 GHz duty (%)
        - Power at 7.5 GHz (mW)
      * - typ
        - 77.3 / 21.4
        - 50.5 to 50.6
        - 63.8 / 35.6
        - 50.5 to 50.6
        - 4.41
      * - slow
        - 72.9 / 26.0
        - 50.0 to 50.3
        - 61.0 / 38.3
        - 49.8 to 50.3
        - 4.04
      * - fast
        - 84.3 / 15.7
        - 50.9 to 51.0
        - 68.7 / 32.0
        - 51.4 to 51.5
        - 5.52
      * - slow-cold
        - 57.9 / 41.6
        - 50.1 to 50.6
        - 53.6 / 46.0
        - 49.3 to 50.2
        - 2.07
      * - fast-hot
        - 90.9 / 9.3
        - 50.9 to 51.0
        - 75.1 / 25.7
        - 51.6 to 51.7
        - 6.71

   Only the low band at fast-hot reaches 10% of both rails. This is open, and
   the attempts below show why.

Inverter chains lose the clock at 7.5 GHz
   Three chains after the CML stages were tried. The first two ran in decks of
   the cell alone with an ideal sine behind 100 Ω at the tank pins (0.37 V
   differential peak at typ, 0.24 V at slow-cold), the third in the
   out_buffer bench with the previous oscillator (0.8 nH coils).

   Attempt 1: an AC-coupled self-biased inverter (2 µm NMOS, PMOS 2.3 times
   wider) after the second CML stage, then DC-coupled inverters of 3.5, 6 and
   11 µm. The DC-coupled stages amplify the trip-point offset of the first, so
   every output stayed at a rail at typ, slow and slow-cold. The first inverter
   gave only 0.45 V peak to peak at typ and 0.13 V at slow-cold from 0.62 V and
   0.38 V at its coupling capacitor.

   Attempt 2: the first two inverters AC-coupled and self-biased, the rest
   DC-coupled. The output swung between 1% and 44% of VDD at typ. Weak
   cross-coupled inverters between the two chains (1 µm) latched them, and the
   outputs stopped toggling.

   Attempt 3: eight inverters, each AC-coupled and held at its trip point by a
   resistor from its own output, tapered 1.3 a stage from 3 to 18 µm. The low
   band met the levels at typ (103.6% and −2.4%, duty 50.7 to 51.0%, 10.0 mW),
   but at slow its duty spread over 46.4 to 67.0%. In the high band the
   search window at code 0 (7.97 GHz) left the chain dropping pulses, and it
   did not recover at the carrier. Over 2.9 ns the third stage carried all 22
   cycles at 0.28 to 1.00 V, the fifth 13 and the seventh 4. Gates biased from a
   replica inverter dropped pulses from the third stage, and DC coupling after
   the third or fourth stage dropped them from the fifth. With the larger
   high-band swing of the oscillator whose tails have bank legs, the same
   chain gave 93.7% and 12.4% at 7.5 GHz at typ with the duty spread over
   43.6 to 62.8% and 12.2 mW, and no whole cycle at slow (the bench's decks
   at the chosen codes). The cell went back to the self-biased driver.

   Larger CML loads on the kept cell (about 720 Ω in both stages, in the
   bench's decks at the chosen codes, before the oscillator's tails got their
   bank legs) lift the low band to 91.2% and 4.8% at typ and 96.0% and 2.4%
   at fast, but leave slow at 74.7% and 19.8% and spread the high band's duty
   at slow over 42.0 to 52.1%, so they were not kept.

Kit inverters at 7.5 GHz
   A five-stage ring of 2 µm inverters (PMOS 4.6 µm) gives a fanout-1 delay
   of 24.0 ps at typ, 33.5 ps at slow, 32.1 ps at slow-cold and 17.6 ps at
   fast, so half a period at 7.5 GHz (66.7 ps) is only two such delays at slow.
   In an AC run the small-signal gain of a self-biased inverter at 7.5 GHz is
   0.93 at fanout 1 and 0.56 at fanout 2 at typ (0.70 and 0.46 at slow), so no
   inverter amplifies the 0.4 to 0.6 V that the CML stages give, and a chain
   keeps switching only from a near-rail input. Fed an ideal rail-to-rail
   square wave with 25 ps edges, five inverters tapered 1.7 a stage into
   100 fF swing rail to rail at typ, but stop toggling at slow and reach only
   3% to 80% of VDD at slow-cold with a gentler taper. These are design runs of
   decks of the inverters alone. The levels at 7.5 GHz at slow and slow-cold
   therefore need more than a tapered chain on this process.

Loop filter
-----------

C1 over the whole C2 of 16
   The vctrl load of both tank sections was 1.23 to 1.55 pF, not the 0.5 pF
   first assumed, so with C2 at 1.6 pF C1 over the whole C2 was 16 instead of
   25. The re-sized oscillator loads vctrl with 1.003, 0.888 and 1.111 pF at
   typ, slow and fast (0.772 pF at slow-cold), the small-signal load at code 16
   and 0.6 V with both sections and the bias cell, as the oscillator bench
   measures it for its vctrl_cap_pf. The bench itself gave 0.997, 0.883 and
   1.105 pF before the tails got their bank legs. C2 is now a 25.8 µm square
   of cap_cmim, so C2 and the load make about 2 pF at every corner, because
   cap_cmim moves against the varactors over the corners. At slow-cold C1 over
   the whole C2 is 28.7.

   .. list-table::
      :header-rows: 1

      * - Corner
        - C1 (pF)
        - C2 (pF)
        - vctrl load (pF)
        - C1 over C2 and the load
      * - typ
        - 48.9
        - 1.00
        - 1.003
        - 24.4
      * - slow
        - 53.8
        - 1.10
        - 0.888
        - 27.0
      * - fast
        - 44.0
        - 0.90
        - 1.111
        - 21.9

   The loads and the capacitor values are from small-signal design runs at
   each corner. The 20 fF vctrl wire and the pump's own output capacitance
   come on top, so the loop sees a little more.

Phase detector and charge pump
------------------------------

The pump was redesigned after the drawn blocks were reviewed (findings D1
to D5). The notes below come from design runs on the schematic
(``benches/pfd.tcl``, ``benches/charge_pump.tcl`` and
``benches/offset.tcl``, 12-cycle runs where named), unless they name a
signoff run of the drawn blocks.

Earlier pump
   The first pump steered each side between vctrl and a dummy node with
   20 µm switches sized for code 7, and its detector opened each dummy switch
   before the output switch closed, through a nand2 on one side and a nor2 on
   the other. Its offset was walked into the limit by driver strengths and,
   once drawn, by a 19 µm NMOS on vctrl sized to centre the extracted offset
   at code 1 (+4.08, −4.82 and +0.35 ps at typ, slow and fast). That device,
   the unlike drivers and the code 2 to 7 current groups are gone. The
   lessons kept from it are these: the charge that the sources store on sp
   and sn while both switches of a side are off reaches the output in full,
   every millivolt of dummy-node error moved the charge of a cycle by about
   0.27 fC, and the offset of the drawn cells was 25 to 30 ps from their
   schematic's, about 14 ps of it on the 233 fF and 152 fF of wiring on sp
   and sn.

Switch segments a group
   With one switch pair for both groups the DC up/down mismatch at 0.6 V was
   0.6%. Each current group now has its own switch pair at one switch finger
   for four source fingers, as the replica has, and the mismatch is 0.07% at
   both codes (0.22% over 0.3 to 0.9 V at typ, 0.84% at slow), 0.28 ps over
   the reset pulse at code 1 and typ.

Complements from one inverter a side
   Each flip-flop's Q and Q_N drove one inv_2 to the two gates of a steering
   pair, with a cross-coupled inv_1 pair between them. The two edges of a
   pair crossed 10 to 47 ps apart at typ. A latch weaker than the drivers
   barely aligns them, and one four times stronger than the drivers did not
   flip, so the latch is now as strong as the drivers of a node together.

Lead of Q_N over Q
   With inv_4 drivers and an inv_4 latch the offset at code 1 and 0.6 V was
   −37.2, −52.7 and −28.3 ps at typ, slow and fast (offset bench). The kit
   flip-flop makes Q_N one inverter before Q, and the PMOS output switch
   (up_b) and the NMOS output switch (dn) must come from opposite flop
   outputs because of their polarities, so whatever is left of that lead at
   the switches widens the up pulse against the dn pulse. In the last cycle
   at typ dn turned off 22 ps before up at the switch thresholds, 2.8 fC of
   the 5.2 fC a cycle. The offset was very sensitive to it: an inv_4 input
   added to each Q_N moved the offset from −37 to about +42 ps, and a weaker
   Q_N driver changed the skews but not the offset. Each node is now driven
   by an inv_2 from one flop output and a buf_2 from the other, so both
   nodes of a pair sit on average one stage after Q at the set and at the
   reset edge alike, with an inv_4 latch. The offset at code 1 and 0.6 V is
   −2.1, +0.2 and −0.1 ps at typ, slow and fast (12 cycles), the reset pulse
   386, 544 and 280 ps and the switch turn-on 26, 38 and 18 ps. The same
   cells with an inv_2 latch gave −15.6 ps and with inv_4 and buf_4 drivers
   −18.3 ps at typ, so the latch must match the two drivers of a node.

vctrl excursion within a cycle
   In the pump's own equilibrium at code 1 and 0.6 V vctrl dips 1.0 mV
   (pump bench, typ), against the 0.5 mV of the project's row. The dip
   comes at the start of each pulse. Both switches of a pair pass mid-rail
   together, so sn falls about 100 mV and sp rises about 40 mV, and their
   recovery is drawn from vctrl through the output switches, about 2.4 fC.
   The charge returns at the pulse's end into the dummy node, which dips
   2 mV. Cross-coupled nor2 gates on the up side and nand2 gates on the dn
   side, which lower the PMOS pair's crossing and raise the NMOS pair's,
   moved sn by only 5 mV and gave 1.53 mV with −20 ps of offset. inv_4 and
   buf_4 drivers with an inv_8 latch gave 1.00 mV. These were the first
   three attempts: the first redesign (2.76 mV at typ), the matched
   drivers (1.00 mV) and the crossing latches (1.53 mV).

   The NMOS output switch is saturated at 0.6 V. sn rests 0.84 V below
   its gate (0.30 V at slow), so while the gates cross it follows the
   lower of them and then recovers through the switch's transconductance.
   At slow vctrl's dip peaks at 0.96 mV about 160 ps after the crossing,
   with sn still 16 mV low 200 ps after it (pump bench waveforms,
   schematic).
   The charge that sn and sp draw back scales with the capacitance of
   their nodes, and most of it is the source arrays' drains.

   A cascode between the sources and the switches, the fourth attempt,
   does not fit the vctrl window at slow. In DC runs of the schematic at
   slow with the switches on, the PMOS base source has 0.167 V across it
   at vctrl 0.9 V against its saturation voltage of 0.173 V (the header
   drops 5 mV and the switch 68 mV), and the NMOS base source has 0.195 V
   against 0.190 V at vctrl 0.3 V (the switch drops 102 mV). A cascode
   needs 0.16 to 0.18 V more. An NMOS cascode of 10 µm and 0.13 µm on the
   base group and 4 µm on the icp0 group and the replica, with its gate
   on a 5 µA diode, was run in the pump bench on the schematic's netlist
   with those devices added. It halved the excursion at 0.6 V (0.60, 0.45
   and 0.55 mV at typ, slow and fast), but both devices sat in triode. The
   code 1 current at 0.6 V fell from 127.1, 105.3 and 154.6 µA to 90.3,
   85.6 and 99.2 µA, the up/down mismatch rose to −1.13, −0.76 and
   −1.26%, mismatch times the reset pulse was 4.24, 3.98 and 3.45 ps at
   code 1 against 2.5 ps, the +20 ps step at code 1 and 0.3 V first moved
   vctrl down at slow, and the offset bench at slow gave −6.55 ps at code
   1 and 0.6 V. A DC sweep of the cascode's gate from 0.50 to 0.75 V at
   slow found no voltage that holds both devices in saturation at 0.6 V.

   Source arrays a quarter as long and a quarter as wide (NMOS 0.5 µm,
   PMOS 0.25 µm), with the reference diode and the tail mirrors at the
   NMOS unit's length, keep W/L and the saturation voltage and cut the
   drain capacitance on sp and sn to about a quarter. The runs of this
   attempt are listed below (pump bench at code 1, schematic, design runs
   at commit 36f374b with the named change in the netlist).

   .. list-table::
      :header-rows: 1

      * - Pump
        - Excursion at 0.3 / 0.6 / 0.9 V, typ (mV)
        - slow
        - fast
      * - Before
        - 0.63 / 1.06 / 1.47
        - 0.51 / 0.91 / 1.38
        - 0.65 / 0.97 / 1.35
      * - NMOS cascode
        - 0.70 / 0.60 / 0.58
        - 0.62 / 0.45 / 0.58
        - 0.87 / 0.55 / 0.43
      * - Sources half as long and wide
        - 0.59 / 0.81 / 1.21
        - 0.50 / 0.68 / 1.10
        - not run
      * - Sources a quarter as long and wide
        - 0.70 / 0.29 / 0.99
        - 0.52 / 0.30 / 0.91
        - 0.93 / 0.19 / 0.88
      * - NMOS switches three times as wide
        - 0.78 / 1.60 / 1.83
        - 0.69 / 1.51 / 1.76
        - not run
      * - 30 fF more on sn, 12 fF on sn0
        - not run
        - 0.41 / 0.73 / 1.49
        - not run

   With the shorter sources the +20 and −20 ps steps take the error's
   sign at every corner, the detector gain is 1.004, 1.024 and 1.078, and mismatch
   times the reset pulse is 0.47, 0.72 and 0.44 ps at code 1 (pump bench,
   schematic). The offset bench on the schematic gives +0.45, −2.25 and
   +1.16 ps at code 1 and +0.82, −1.78 and +1.42 ps at code 0 at typ, slow
   and fast. The code 1 current at 0.6 V is 2 to 4% lower (123.7, 100.9 and 153.1 µA), and the
   shorter sources' lower output resistance moves the current by up to
   1.1% over 0.3 to 0.9 V at slow, against 0.83% before. vdum comes
   within 0.1 mV after a kick in 28, 50 and 15 ns instead of 54, 76 and
   39 ns. The sources' area is a sixteenth of what it was, so their
   random mismatch is about four times larger and their flicker noise
   about 12 dB higher. The pump bench simulates neither, and they would
   show in the spur bench's mismatch samples and in the jitter estimate.
   The excursion at 0.3 and 0.9 V, which the row prints and does not
   judge, is still 0.5 to 1.0 mV.

   These sources were drawn (the same arrays with shorter units, DRC and
   LVS clean, 129.78 × 75.33 µm, 46.6 fF and 31.1 fF of wiring on sp and
   sn). In ``signoff sim`` runs of the pump bench on that drawing the
   excursion at code 1 and 0.6 V was 0.388, 0.394 and 0.209 mV at typ,
   slow and fast, and the detector gain 0.957, 0.954 and 0.998, but the
   +20 ps step at code 1 and 0.9 V first moved vctrl down at slow
   (pump_step_sign 0), where the excursion at 0.9 V is 1.10 mV. The
   signoff run of the drawn PFD and pump was not made in the time
   available, so the drawing was not kept, and the pump stays as it was.
   The shorter sources are the next step, with the dip at 0.9 V at slow
   still to be found and the cost in random mismatch and flicker noise to
   be weighed.

Offset of the drawn blocks
   On the first drawing of the redesigned pump, with inv_2 and buf_2
   drivers, the offset at code 1 and 0.6 V was +8.35, +12.29 and +7.24 ps
   at typ, slow and fast, and +11.4, +17.8 and +8.6 ps at code 0 (signoff
   run of the drawn blocks, extracted). Design runs of the offset bench at
   typ and code 1, each with one part of the extraction, put the drawn PFD
   at −0.7 ps and the drawn pump at +9.0 ps of that. With the pump's
   wiring capacitors on its four switch gate lines removed the offset was
   −0.7 ps, without those on sp, sn, sp0 and sn0 +3.5 ps, and without
   those on vctrl and vdum +6.7 ps. Each gate line carried 28 to 30 fF, 14 fF
   of it to its complement beside it, which slowed the drivers' edges. inv_4
   and buf_4 drivers with an inv_8 latch took the offset on that drawing to
   +2.4, +4.9 and +1.1 ps (schematic PFD), and the gate lines were redrawn
   apart on Metal5 at 10.1 to 11.1 fF with about 2 fF within a pair. Then
   the offset was +0.19, +1.77 and +2.06 ps at code 1 and +1.24, +3.53 and
   +2.76 ps at code 0 (signoff sim runs of the offset bench on the drawn
   blocks, with an inv_2 and inv_4 reset delay that was not kept). With
   the nand2_2 reset it is +0.33, +1.22 and +0.94 ps at code 1 and +1.14,
   +2.68 and +1.45 ps at code 0 (signoff run of commit 4c551f5). The
   offset at 0.9 V is larger, up to +36 ps at code 0 and slow, where the
   dummy node sits about 16 mV below vctrl (pump bench).

Reset pulse at slow
   With the x4 drivers the overlap of both output switches in lock was 452,
   646 and 320 ps at typ, slow and fast on the drawn blocks (offset bench,
   CI signoff run of commit 0b1cf4c), against at most 600 ps at slow. The
   reset was a nand2_1 with an inv_1 and inv_2 delay into both RESET_B
   pins. In the aligned case of the pfd bench at slow (schematic, nand2_1
   alone, that case's deck with the flops' inner nodes measured) the later
   flop's Q rose 304 ps after its clock, RESET_B fell
   136 ps later and Q fell 421 ps after that. Most of the pulse is the kit
   flip-flop's own reset path. RESET_B turns on a 0.42 µm PMOS that pulls
   the master latch's node up against the NMOS path that RESET_B is turning
   off, so the flop resets more slowly on a slow RESET_B edge. The extracted
   rst_b carries 9.2 fF, much of it inside the kit cells, and 9 fF on rst_b
   lengthened the schematic's pulse by 59 ps.

   The nand2_2 now drives both RESET_B pins with no delay inverters. The
   attempts below give the pulse of the later input in the aligned case of
   the pfd bench at slow on the schematic. The first, second and fourth
   rows are runs of the bench. The others ran that case's deck with the
   reset gate or the flops swapped and the named capacitors added.

   .. list-table::
      :header-rows: 1

      * - Reset path
        - Pulse (ps)
      * - nand2_1, inv_1 and inv_2 (before)
        - 573
      * - nand2_1 alone
        - 546
      * - or2_1 / or2_2 from both Q_N
        - 548 / 564
      * - nand2_2 alone (kept)
        - 501
      * - nand2_2, 9 fF on rst_b
        - 560
      * - two nand2_2, 11 fF on rst_b and 1 fF more on each Q
        - 553
      * - nor2_1 from both Q_N and an inv_4, 9 fF on rst_b
        - 613
      * - nand2_2, 9 fF on rst_b, 7 fF on each Q and 5.7 fF on each Q_N,
          dfrbp_1 / dfrbp_2
        - 605 / 561

   On the drawn blocks the kept nand2_2 gives 427.1, 610.5 and 302.7 ps at
   typ, slow and fast (offset bench, signoff run of commit 4c551f5), so the
   slow corner misses by 10.5 ps, and the lower bound, twice the switches'
   17.7 ps turn-on at fast, holds. An inv_2 and inv_4 delay had given
   654 ps at slow. dfrbp_2 flops with the nand2_2 met the budget, at
   401.7, 569.1 and 287.6 ps, but their stronger outputs upset the balance
   of Q and Q_N that the drivers are built on. The offset at 0.6 V moved
   to −4.97, −0.70 and −3.88 ps at code 1 and −4.41, +0.55 and −3.26 ps at
   code 0 (offset bench on the drawn blocks of commit 36d358b, a signoff
   run at typ and signoff sim runs at slow and fast). The offset at typ
   sits 0.03 ps inside the limit, so the dfrbp_1 flops were kept. Both flops
   reset fully at every corner. Their outputs stay within 0.3 mV of ground
   between edges, and errors of ±1 and ±5 ps move the net charge of a cycle
   by ±0.074 and ±0.372 fC at slow, ±0.094 and ±0.470 fC at typ and ±0.119
   and ±0.588 fC at fast, in proportion to the error (pfd bench, schematic).

Dummy-node buffer and replica
   The class-AB dummy buffer has 10 µA tails and a four-times output stage.
   Its loop gain is about 26 dB at 0.6 V and 7 to 24 dB at the ends of the
   range, because the sources' current moves about 35% a volt with their
   drain voltage, and the fold mirrors add a systematic error, so vdum sits
   +6.3, −2.8 and −11.8 mV from vctrl at 0.3, 0.6 and 0.9 V at typ and takes
   34 to 55 ns to come within 0.1 mV after a kick (pump bench). Within one
   reference cycle is not met. The static error is nearly the same at
   codes 0 and 1 (−2.84 and −2.81 mV at 0.6 V, −12.18 and −11.80 mV at
   0.9 V, pump bench at typ), although code 1 loads vdum with about 40%
   more source conductance, so most of it is the buffer's own systematic
   offset. The replica loop has 72 to 74 dB of gain, a
   unity-gain frequency of 7.5 to 14.8 MHz and 53 to 61° of margin at slow,
   typ and fast (AC run at 0.6 V), and vrep sits 5 to 14 mV above vctrl,
   because vbp sits away from the mirror diodes' voltages.

Two-stage dummy buffer
   Three two-stage buffers were tried in place of the dummy buffer, each
   with its input pairs and diode loads kept ahead of a class-AB output
   stage. They ran on the schematic at code 1 in design decks built like
   the pump bench's DC and step decks (the static error at the operating
   point, the 5 mV steps 100 ns apart rather than 200 ns), and the third
   also in the whole pump bench at typ and slow. None
   was kept, so the drawn buffer stands and its row stays open.

   In the first, each diode load drove a one-times mirror into one of two
   high-impedance nodes, a floating PMOS and NMOS pair between the nodes
   set about 100 µA in the output stage, and a Miller capacitor ran from
   vdum to each node. vdum sat −2.62, −1.21 and +1.24 mV from vctrl at 0.3,
   0.6 and 0.9 V at typ. The cross mirrors, which fold one pair's current
   onto the other pair's diode, have their drains 0.2 to 0.3 V from their
   own diodes' voltage, and the current error this leaves is the offset.

   The second put a cascode on each cross mirror, biased from the floating
   pair's bias stacks. The static error fell to −0.19, −0.16 and −0.15 mV,
   but the step took 22, 31 and 17 ns at typ. The loop had 63.6 dB of gain
   and 39° of margin at 61 MHz (AC run at 0.6 V, typ), because Miller
   capacitors of about 0.15 pF are small beside the output gates and the
   1 pF dummy capacitor, so the output pole sits near the crossover. A
   faster variant with 0.5 µm mirrors, 20 µA tails and 0.13 µm output
   devices moved the mirror drains 0.1 to 0.4 V off their diodes and sat
   +1.03 mV off at 0.6 V.

   The third added 16 kΩ in series with each Miller capacitor (an ideal
   resistor in these runs) and cut the dummy capacitor to 14 × 14 µm. The
   margin was 70° at 116 MHz at typ, 82° at 53 MHz at slow and 43° at
   212 MHz at fast (AC runs at 0.6 V). At code 1 and 0.6 V the pump bench
   gave −0.13 mV and 31.6 ns at typ and −0.25 mV and 42.6 ns at slow (the
   step decks gave −0.17 mV and 23.8 ns at fast). With vbp held at its
   operating point the step at typ settled in 11.6 ns (step decks), so
   most of the tail is the replica loop moving vbp after the step: the
   sources' current at vdum follows for 30 to 60 ns, and the buffer's gain
   at those frequencies does not hold vdum within 0.1 mV against it. What
   is left is a ring of about 1 mV 6 ns after the step, which was not
   traced. The smaller capacitor also raised vdum's excursion in
   equilibrium from 2.3 to 6.6 mV at typ, and the bench's offset estimate
   at code 1 and 0.9 V moved from +1.5 to −13.7 ps. These runs do not
   separate how much of that shift comes from the excursion and how much
   from the static error that the drawn buffer leaves at 0.9 V, which had
   been offsetting another error there. The next step is a replica
   loop whose vbp barely moves after a vctrl step, or a buffer whose
   output impedance stays under about 300 Ω up to the replica's bandwidth,
   with the ring found and removed.

Code 0 current
   Code 0 gives 90.8 µA at typ, not the 98 µA of the earlier pump, because
   the narrow NMOS switch holds sn near 0.35 V, where the NMOS sources lose
   current. The loop and the model use the measured currents.

Bench stops on a time step of 1e-24 s
   A zero-volt ammeter between the pump and the filter, and clock sources
   whose edges fell 1e-24 s from another breakpoint, stopped slow-corner
   transients. The offset bench reads the pump current across a 1 Ω route,
   and the transients merge breakpoints closer than 0.1 ps.

Even and odd cycles
   The halvers on ref and fb change the input edges on alternate cycles, by
   about 0.2 fC of charge, so the benches take the mean of two cycles.

Copies in one deck
   The pump and offset benches first ran their copies side by side in one
   deck, where every copy's edges cut every other copy's time steps. Six
   copies of four cycles took 108 s and 18 copies of five cycles 941 s,
   against 9 s for one copy of seven cycles, so each copy now runs in its
   own deck.

Offset bench
   The offset bench reads the offset as the loop sees it: the error at the
   detector inputs at which the net charge of a cycle into the loop filter
   is zero, with vctrl started at 0.3, 0.6 or 0.9 V and the pump at code 0
   or 1. Any other error moves vzero every cycle, so the loop can settle
   only there. Two copies at −15 and +15 ps give the zero, and the same line
   four cycles earlier gives the drift that is left. The bench fails when
   the drift at 0.6 V is over 1 ps. With the redesigned dummy buffer and
   replica it settles in 16 cycles, against 48 for the earlier pump.

Phase window
   The lock_window cell samples each side's switch gate with the other
   side's gate delayed by the window, in a kit flip-flop that holds its set
   state until lock_clear. It reads up_b and dn_b. With the inv_4 and buf_4
   drivers and the nand2_2 reset the window is 183 to 247 ps at typ, 269 to
   361 ps at slow and 119 to 186 ps at fast over both directions, and an
   error of 30 ps never sets the flag (lock_window bench, design runs on the
   schematic at commit 84908c0). The bench ramps the error in 25 ps steps,
   so each figure is the middle of a 25 ps step. The flag stayed clear at
   106 ps at fast and set at 374 ps at slow, so the window lies within 100
   to 400 ps at every corner. The inv_2 and buf_2 drivers of the redesign
   gave the same figures at slow and fast and 272 ps up at typ.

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
   divide up to 9 GHz. The notes below take it from there.

Tank stand-in stronger than the oscillator
   The divider and prescaler benches drove only the selected section, with a
   sine of 0.16 V a side at slow and 0.23 V at typ and fast behind 120 Ω, left
   the other section idle and took the bias current from an ideal source. With
   the bias cell and both buffers on it, the oscillator of the first loop gave
   0.149 V a side at slow and 0.102 V at slow-cold in the high band at code 31,
   where the swing is smallest, and its other section carried 12 to 14% of that
   swing. The divider bench now runs the oscillator first, as in the loop, and
   drives both sections with the measured swing, share and phase behind 180 Ω,
   about a section's resistance at resonance, with the bias cell. With the
   latest oscillator the tank step gives 0.316, 0.303, 0.345 and 0.213 V a
   side in the high band at typ, slow, fast and slow-cold (divider bench, tank
   step). The prescaler bench takes the same figures from a table.

div_buffer gain near one at 8 GHz
   The AC-coupled input lost about 30% into the gate of its pair, and one stage
   of 1.2 mA into 420 Ω has a gain near one at 8 GHz at slow, so the buffer gave
   0.16 V peak differential from a 0.20 V tank at slow-cold (a one-off run of
   the oscillator with both buffers on it). The input pairs now sit on the tank
   directly, whose common mode is the supply, and a second stage shared by both
   bands follows (1 mA and 0.9 mA into 450 Ω). From a 0.150 V tank the clock at
   8.1 GHz rose from 0.224 to 0.278 V peak to peak a side at slow, and from
   0.137 to 0.155 V at slow-cold from 0.102 V (prescaler bench). That is less
   than two stages promise, because each stage still has a gain near 1.2 there.

Half-rate converter at the slow corner
   With the tank swing of the oscillator the prescaler was right only up to
   5.0 GHz at slow and at no input at slow-cold, although its latches divided
   from 3.5 to 8.3 GHz (prescaler bench). At slow an inverter held at its trip
   point has a gain near one at 4 GHz (a ring of five fan-out-one inverters runs
   at 2.95 GHz, 34 ps a stage), and the slave latch swings only 0.3 to 0.4 V.
   Four converters were tried, each in a transient run of the div_buffer, the
   prescaler and two 2/3 cells with the prescaler bench's tank stand-in at slow
   and 8.1 GHz (one-off decks, not kept):

   1. Both latch outputs into AC-coupled self-biased inverters, with a weak
      cross-coupled pair after them. The pair held its state.
   2. PMOS inputs DC-coupled to the latch outputs into an NMOS mirror. The
      mirror pole filtered the pull-down to its mean, and the output sat at
      0.03 to 0.07 V at slow-cold.
   3. A CML stage with 2 kΩ loads into an AC-coupled inverter. It gave 0.39 V
      after the CML stage and 0.50 V after the inverter.
   4. An NMOS pair with a tail into cross-coupled PMOS loads. With 1 µm PMOS
      both outputs stayed low, and with 3 µm the pair held its state.

   The converter is now four common-source NMOS stages with resistor loads,
   each AC-coupled and biased from the latch's replica, which raise the swing
   from 0.30 to 0.44, 0.61, 0.76 and 0.91 V at slow and 8.1 GHz, and then an
   inverter chain tapered to the first 2/3 cell's clock. At the replica's
   current density a common-source stage has a gain near 1.5 at 4 GHz at slow.
   A self-biased inverter after the last stage gave less swing than a direct
   connection, because its feedback resistor loads the stage before it, and a
   larger first stage (6 µm) loaded the slave latch out of clean division.

   The stages draw their current at all times, so the prescaler takes 3.36 mW
   at 7.5 GHz at typ and 2.52 mW at slow (divider bench), over the 2.5 mW that
   the power budget gives it at typ. Two cuts were tried at slow and 8.1 GHz:
   4 µm stages on 2.6 kΩ in place of 6 µm on 1.8 kΩ saved 0.26 mA and still
   divide with the wider first 2/3 cell (prescaler bench at slow), and 3 µm
   stages on 3.5 kΩ saved another 0.21 mA but miscounted (one-off deck). This
   is open.

Latches slipping at 8.1 GHz at slow
   The prescaler and the first 2/3 cell alone divided to 8.1 GHz at slow
   (prescaler bench), but the whole chain at N = 30 miscounted at 8.1 GHz at
   slow and slow-cold (divider bench, over_8100_errors = 7). The fb periods
   were 30.7 to 31.9 input periods, not whole numbers, so the latches slipped
   on a clock of 0.22 V peak to peak at their gates, behind 54 fF coupling
   capacitors. The capacitors are now 120 fF, which gives 0.25 V, and the
   latches divide cleanly at 8.2 GHz at slow (one-off deck, 12 ns), where they
   slipped before. The chain is right to 8.1 GHz at slow now (divider bench),
   but at slow-cold, where the bias cell gives the buffer only 31.9 µA, the
   chain still stops at 8.1 GHz and its highest clean input is 7688 MHz
   (divider bench, design run at slow-cold). The buffer's low bias current
   was taken as the cause, but the next note shows that it was not.

Clock duty of the first 2/3 cell at slow-cold
   More buffer current did not move the slow-cold limit. The divider bench's
   case at 8.1 GHz was run with the buffer fed 32, 45, 55 and 65 µA, and the
   clock at the prescaler rose from 0.41 to 0.76 V peak to peak differential,
   but the chain miscounted at every current (one-off decks from the divider
   bench at slow-cold). The latches and the common-source stages divided
   cleanly at 32 µA, and the first 2/3 cell did not. Each inverter of the taper
   after the last common-source stage bends the duty by 3 to 6%, and at
   slow-cold the bends add up, so the prescaler output fell from a duty of
   0.49 at c4 to 0.31 at out. Its high phase of 76 ps was too short for the
   TSPC stages of div23_fast, and out reached only 1.02 V. At slow the same
   taper gave 0.41, and the chain divided.

   Narrower NMOS in the second inverter (MFN) and the driver (MDN) raise the
   duty at both corners, but a duty near 0.7 at slow also miscounts, so the
   sizes were centred between the two limits. The duty of out is taken at
   VDD/2 at 8.1 GHz (one-off decks as above, with the tank swing and buffer
   current of the divider bench at each corner).

   .. list-table::
      :header-rows: 1

      * - MFN / MDN width (µm)
        - Duty at slow-cold
        - Duty at slow
      * - 2 / 10
        - 0.31, miscounts
        - 0.41
      * - 2 / 8
        - 0.35, miscounts
        - 0.44
      * - 2 / 7
        - 0.38, miscounts
        - 0.47
      * - 1.8 / 8
        - 0.41
        - 0.52
      * - 1.7 / 8 (kept)
        - 0.45
        - 0.56
      * - 1.6 / 8
        - 0.49
        - 0.62
      * - 1.4 / 10
        - 0.50
        - 0.68, miscounts
      * - 1.4 / 6
        - 0.55
        - 0.72, miscounts

   With 1.7 and 8 µm the duty is 0.52 at fast-hot, with a tank stand-in of
   0.30 V a side that was not measured at that corner. Design runs of the
   divider bench give a highest clean input of 8100 MHz at slow-cold and slow
   and 8600 MHz at typ and fast, with count_errors = 0 at every corner. The
   prescaler draws 3.34 mW at 7.5 GHz at typ (3.38 mW before), 2.51 mW at
   slow, 4.24 mW at fast and 2.48 mW at slow-cold, because the two devices are
   smaller. The bias cell is unchanged, and the buffer still runs on 31.9 µA
   at slow-cold. The duty still moves by about 0.11 between slow-cold and
   slow, which leaves 0.04 to 0.06 of duty to the nearest miscounting sizes at
   either corner. The chain still miscounts at 8.6 GHz at slow and slow-cold.

Wrong mode of the high band counted inside the valid window
   The bench's windows for the wrong modes were four fb periods of the case
   frequency, in which fewer than two fb_half edges fell, so a prescaler that
   did not follow its input read as fb_half 0 and a count of 0. The wrong-mode
   cases now run 16 ns and take the count from fb. In the high band's wrong
   mode the buffer reads section B, which carries only 6% of the low mode's
   swing (0.013 V a side at typ). The prescaler then runs free near 6.7 GHz of
   input at typ and 5.9 GHz at slow, and at 3.5 and 4.4 GHz the count is 229
   to 230 at typ, 202 at slow, 250 to 252 at fast and 211 to 212 at slow-cold,
   inside the valid window of 192 to 336 (divider bench,
   wrong_counts_in_window = 2 at every corner). A
   free-running CML divider lands in the window of one band or the other over
   most of its range. Two attempts to make the latches hold without a clock
   were run at typ with 0.013 V at 3.5 GHz and at slow with 0.170 V at 8.1 GHz
   (one-off decks as above): hold clock devices of 8 µm against 6 µm sense
   devices still ran free near 5.25 GHz of input, which counts 336 at N = 16, and
   12 µm divided the small input right but ran at 1.9 GHz instead of 4.05 GHz
   at slow. This is open. A buffer that reads both sections in every band, or
   an amplitude check that holds the prescaler on a small clock, would remove
   it.

Divider bench without an operating point at slow
   With p = 0 the chain's dynamic nodes gave no operating point at slow
   (gmin and source stepping failed), so every case now starts from a 0.3 ns
   supply ramp. The chain's first periods after the ramp are irregular, up to
   8 ns at slow-cold, which first read as miscounts at 7.3125 GHz at slow and
   7.6875 GHz at slow-cold, so counting starts at 8 ns. The bias cell did not
   start under the ramp, so the buffer takes the bias cell's current from the
   tank step (58.8 µA at slow, 31.9 µA at slow-cold) from a current source.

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

Divider bench time
   The divider bench took 7.6 to 8.4 minutes in the CI run, of which the ten
   count cases took 349 to 375 s and the isolation run 74 to 90 s. ngspice's
   rusage report of the cases at slow gives 85 to 90% device load and 3.0 to
   3.4 Newton iterations a point, at the step of 1/50 of the input period
   that the counts are measured with. Factoring and solving are about 5%, so
   KLU and saving only the vectors that are read leave the figures as they
   were and the time nearly so: 6.1 minutes at slow and 6.5 at fast (design
   runs), with the cases at 283 to 301 s and the isolation run at 61 s.

Control logic
-------------

Register writes lost after reset
   Writes in the first two clk cycles after rst_n rose were lost, because the
   reset is released through two flip-flops. The design is kept, and the
   datasheet says that writes are taken from the third rising edge.

Unknown feedback count in the first bench case
   The bench held rst_n low from time zero, which gives no reset edge in
   simulation, so the feedback counter stayed unknown. The bench now drives a
   real reset edge.

Between-codes case after the oscillator table was regenerated
   With the re-sized oscillator the high band's step from code 16 to code 17
   is only 0.19%, less than one count, so a target 0.1 of a step above code 16
   could end the search on code 17 as rightly as on 16, and the case failed
   twice. The case now takes the first code at or below 16 whose slower
   neighbour lies more than two counts away, and all 18 cases pass (logic
   bench, RTL in Icarus).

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
   The 90 ps compared the dummy-side PMOS gate with the output-side NMOS gate,
   so it was the wrong reading. The cause and its fix are under Phase
   detector and charge pump.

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

Detector input buffers wired output first
   The kit's buffer cells take their output pin first (X, A, VDD, VSS). The
   first cut of the matched buffers at the detector inputs put fb on a
   buffer's output, which fought the last 2/3 cell. Between pulses fb sat near
   0.5 V with a glitch, and the whole PLL read a 2 ns feedback period at typ
   (loop bench, held run). The instances now follow the kit's port order, and
   fb swings rail to rail with a 4.0 ns period.

No operating point for the whole PLL at slow and fast
   With the re-sized oscillator and divider, the whole PLL had no DC operating
   point at slow. Gmin and source stepping failed, and with KLU the solution
   diverged to a supply current of 1e209 A. Giving every node 10 GΩ to ground
   (``rshunt=1e10``) lets it converge at 8.0 mA. Shunts of 1e12 Ω, gmin of
   1e-10 with 100 gmin steps, 50 source steps and 500 operating-point
   iterations did not (one operating-point run of the held deck at slow for
   each). The shunts draw 0.1 nA a volt, far below any current that the loop
   integrates.

High band bandwidth of 1.79 MHz at slow
   With the re-sized oscillator the high band's gain at its slow lock point
   fell to 628 MHz/V, and at pump code 0 (82 µA at slow) the model bench gave
   a crossover of 1.79 MHz against the 2 MHz row. The high band now runs at
   pump code 1, which the control logic sets from reset, and the loop bench
   gives 2.36 MHz at slow and 2.97 MHz at fast with a margin of 63.9 to
   66.7° (model).

Window start from the detector run's offset
   One version of the loop bench placed the reference edges before the window
   at the offset of the short detector and pump run (−0.4 ps at slow, 1.2 ps
   at fast) instead of the offset measured in place (−41 and −13 ps). The held
   loop then sat 35 and 14 ps away from its own equilibrium at the last
   pre-window pair, the first counted errors were 54 and 34 ps, past the
   30 ps window, and no cycle counted as held (signoff sim at slow and fast).
   The window's start stays at the offset in place, and only the model
   comparison takes the detector run's offset, with which the model agrees
   within 7.5% at typ and 5.3% at fast.

Even-odd difference at slow
   The loop bench reads −0.50 ps at slow against 0.3 ps, but the last ten
   errors there fall by about 0.8 ps a cycle. With a quadratic trend removed
   the even-odd difference of the same ten cycles is 0.005 ps (CI run at
   slow), so the pattern of the first loop is gone and the figure shows the
   drift.

Detector offset read before the pump had settled
   The detector run of the loop bench read the net charge over its second
   cycle only and gave −0.41 ps at slow, while the loop's error drifted
   through zero to −15.4 ps at cycle 40 (CI run at slow). Run for 30 cycles
   with the feedback at fixed errors, the same detector and pump move from
   +0.9 ps over cycles 1 and 2 to −15.8 ps from cycle 25 on, and at typ from
   +4.3 to −1.9 ps (design runs, high band at its lock point, schematic).
   The pump's dummy node on its 2.6 pF and the replica bias settle that
   slowly from the operating point. The detector run now lasts 28 cycles and
   takes the mean of the last two, which cancels the halvers' even-odd
   pattern. Both inputs pass through the kit buffers of the pll level, the
   feedback from a kit inverter as strong as the last 2/3 cell, and the
   lock_window cell loads up_b and dn_b. The same pair four cycles earlier
   is printed as ``high_offset_drift_ps`` (−0.02 ps at slow, 0.30 ps at typ).

Detector offset depending on the time step
   With the step limited to 3.3, 10, 20 and 50 ps the settled offset at slow
   came out −15.5, −15.8, −17.9 and −26.2 ps (detector runs of 30 cycles).
   The detector run is limited to 10 ps.

Loop run following the pump's settling
   Started from the operating point, the pump of the whole PLL settles
   during the 40 counted cycles, so the error follows its drift, which a model
   with a constant offset can't follow. Presetting only the dummy node was
   not enough, because the offset then still moved from −16.8 to −8.8 ps in
   six cycles. The held runs and the loop run now start all 48 internal nodes
   of the pump at the detector run's state at the end of its last cycle,
   interpolated to the offset. From that state a detector run stays within
   0.6 ps of its settled offset over eight cycles (slow).

Held runs read before the detector buffers
   After the kit buffers went in at the detector inputs, the held runs still
   read ref and fb ahead of them, so the offset in place and the pre-window
   errors were taken on another plane than the loop's errors. They are now
   read at the detector inputs. With that and the settled pump the offset in
   place came to −17.5 ps at slow and −0.5 ps at typ, against −41.4 and
   −18.4 ps before, so most of what had been put down to the tank's current
   into the held vctrl was the plane and the unsettled pump.

Window start from the settled detector offset
   With the pump settled and the errors read at the detector inputs, the
   reference edges before the window now sit at the detector run's offset,
   and the held run that measured the offset in place is dropped. The one
   held run lasts three reference periods past the warm-up, so the fb period
   is fitted over 9 to 21 ns. At slow and typ the pre-window errors stay
   within 0.44 ps of lock and all 40 cycles are held (table below), and the
   bench is about 140 s shorter. At fast it holds 40 cycles too, with the
   pre-window errors within 0.31 ps and a first counted error of 18.6 ps,
   and the detector offset is −1.22 ps against a last-five mean of 0.11 ps,
   while the model misses by 31.1% (design run, 1057 s).

Loop bench with the settled offset
   Design runs, schematic, high band, code 16:

   .. list-table::
      :header-rows: 1

      * - Figure
        - slow, in place kept
        - slow
        - typ, in place kept
        - typ
      * - detector offset (ps)
        - −15.75
        - −15.75
        - −2.68
        - −2.68
      * - offset in place (ps)
        - −17.52
        - not run
        - −0.47
        - not run
      * - error at cycle 40 (ps)
        - −15.84
        - −15.79
        - 1.26
        - 1.56
      * - exponential fit of cycles 15 to 40 (ps)
        - −17.5
        - −17.8
        - 0.7
        - 1.1
      * - held cycles
        - 40
        - 40
        - 40
        - 40
      * - largest pre-window error from lock (ps)
        - 0.41
        - 0.44
        - 0.44
        - 0.39
      * - first counted error (ps)
        - 1.82
        - 3.57
        - 18.81
        - 16.72
      * - ``model_step_error_pct``
        - 8.0
        - 10.7
        - 41.2
        - 43.9
      * - bench time (s)
        - 1178
        - 1039
        - 1309
        - 1036

   At slow the detector offset lies within 2 ps of where the loop settles,
   and the model follows the transistors within 10.7%. At typ the loop
   settles at +1.2 ps, 3.9 ps from the detector offset, and the model, which
   also undershoots by about 2 ps from the state at the step, misses by
   41% (with the loop's own +1.24 ps it would miss by 11.7%). This is open.
   The held vctrl of the detector run and its feedback driver are the two
   differences from the loop that remain to be checked.

Detector run's errors off the low band's zero at fast
   The detector run set its two feedback edges 30 ps early and 10 ps late
   against a fixed lead of 70 ps for the kit inverter of the feedback path.
   That inverter's delay over the reference path's is 86.7, 62.3 and 42.6 ps
   at slow, typ and fast (model bench, ``feedback_lead_ps``), so at fast both
   errors at the detector's inputs fell about 27 ps early, the low band's
   zero (+4.1 ps) lay more than 20 ps above the later one, and the model
   bench stopped on its guard in the CI run. The bench now measures the lead
   at the corner in a three-cycle run of one detector copy before the
   detector run, so the errors sit at −30 and +10 ps at the detector's
   inputs at every corner. The model bench then met its six rows at typ,
   slow and fast (``signoff sim``, schematic), with high-band offsets of
   −2.55, −15.98 and −1.06 ps and low-band offsets of +6.65, +2.89 and
   +4.11 ps at typ, slow and fast.

First move of vctrl read from the tank's ripple
   The loop measure took vctrl's first move as its first excursion of more
   than 0.2 mV from the value half a reference period before the window.
   Read from the loop benches' waveforms at typ, slow and fast (``signoff
   sim``, schematic), vctrl carries a ripple of about ±1 mV at twice the
   tank frequency through the varactor pair, so that excursion came about
   2 ns before the first edge pair and its sign was the ripple's phase: +1 at
   typ and slow and −1 at fast in the same runs. The measure now reads vctrl
   and vzero through a mean over half an oscillator period, which takes out
   that ripple (under 0.13 mV left before the window) and keeps a pump dip
   of 100 ps, for the first move, the charge of the first two cycles and the
   state at the step. Unit tests put a 1 mV ripple at four phases on a
   clean run and on one whose vctrl dips first; the old measure failed six
   of those eight cases.

vctrl's first move against the error at every corner
   Read through that mean, the same three waveforms first move vctrl down
   by 1.5 to 2.9 mV, although the fb edge comes 19 to 20 ps later than
   where the loop was held before the step and the net charge of the first
   two cycles is +2.6 to +4.4 fC, so row lock_correction is missed at every
   corner (re-measured from the loop benches' tables of this session; the CI
   signoff run of commit 8a4b4bc gives the same figures). A three-cycle run of one detector and
   pump into the loop filter at typ, with the pump's switch currents probed,
   shows the cause: as up_b falls, the 20 µm output PMOS switch draws about
   120 µA from vctrl through its gate capacitance for some 40 ps, about
   7 fC, before any up current flows, and the dn switch's rising gate puts
   back a charge of about that size 47 to 66 ps later. The leading switch's
   gate charge comes first and has the wrong sign. The three attempts ran in
   that three-cycle run, whose pump has not settled from its operating
   point. With dn driven from the dn flop's inverted output by an inv_2
   beside an inv_1, so that dn reaches the pump before up_b, the first move
   is +1 for both a late and an early fb edge of 18 ps, and with the inv_1
   alone it is against the error for both (attempt 1). Compensating devices
   on vctrl, half the switch's width with source and drain on vctrl, driven
   from up_b and dn by kit inverters (attempt 2), or from up through a kit
   buffer and from dn_b directly (attempt 3), switch 55 to 80 ps after the
   gate that they should cancel, and the first move stays −1 with dips of
   2.1 to 4.4 mV. A switch this
   size can't have a gate charge under the 0.4 fC that the 0.2 mV move
   allows, so the gate charge has to be cancelled by a compensating device
   driven by a complement made in the phase detector beside each switch
   drive, edge for edge, or kept off vctrl by switching the current
   sources at their sources. Both change the PFD and pump ports, and belong
   with the drawn PFD and pump. The three attempts are design runs with the
   cells edited in a copy of the netlist; the cells are unchanged.
   Three further tries, also on copies, did no better. A complement for
   each output switch made inside the pump from up_b and dn through a pass
   gate beside a two-inverter drive, and the same with a cross-coupled
   inverter pair in place of the pass gate, left the first move with one
   sign for fb steps of +18 and −18 ps in the three-cycle run, whose pump has
   not settled. A phase detector whose four drives come from each flop's Q
   through one kit inverter and one kit buffer puts all four edges within
   17 ps of each other at zero error with inv_1 inverters; with 10 µm
   compensating devices on up and dn_b it moved vctrl first against the
   error for both steps in the three-cycle run. With inv_2 inverters (edges
   up to 55 ps apart in the three-cycle run), with or without 6 µm
   compensating devices, it first moved
   vctrl down for both signs in a 32-cycle run that holds the offset for 30
   cycles before the step (the trend of the last nanosecond before the step
   taken out), with dips of 2.5 to 4.7 mV.

Window decks refused by ngspice
   The first window runs stopped with ``find(AT) : out of interval``,
   because the flag was read at the run's last time point, which rounding
   put just past the end. The flag is now read 0.1 ns before the end.

Phase window of the model
   The model and model bench took the detector's reset pulse as the phase
   window. The model bench now measures the lock_window cell at the high
   band's pump code. Each copy of the detector, with its pump and window,
   meets one feedback edge from a cleared start, and the flag is read after
   the reset. Three runs narrow the bracket, the first from 0.2 to 0.95 of the
   reset pulse, each later one in quarters. The smaller of the up and dn
   windows is the model's ``phase_window_s``. At typ the three runs give
   212.9 ps with up leading and 228.1 ps with dn leading, each bracketed to
   6.7 ps, where the lock_window bench gives 200 to 230 ps. The model's lock
   time stays at 3.096 µs in both bands (model bench, design run at typ).
   The detector and window runs take the model bench from about 4 to 8.6
   minutes at typ (263 and 109 s of its 518 s).

Bench work
   The bank search now runs as one deck whose ``.control`` block measures
   only the codes that the search rule needs (four points in each band at
   typ, against six or seven in three decks), the model's lock detector
   takes the 100 ps end of the window in place of three detector runs, and
   the four closed-loop benches are scripts of their own over one library.
   The table gives each bench's time in ``signoff sim`` runs at typ on the
   shared machine beside other work, before (commit 36f374b) and after
   (commit ba6442e). The load changed during the runs, so a stage that does
   the same work took up to 20% more or less time, and the settle bench's
   cut lies within that spread.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corners and samples in CI
        - Before (s)
        - After (s)
        - Cut
      * - model
        - typ, slow, fast
        - 673
        - 437
        - search 4 points a band instead of 6 or 7; three window runs (198 s)
          gone
      * - loop
        - typ, slow, fast
        - 1816
        - 1660
        - search 4 points instead of 7 (blocks 162 to 137 s); the equilibrium
          took 29 cycles instead of 60 (134 to 80 s) from the slightly moved
          lock point, and the 40-cycle run 1309 to 1216 s on the same work
      * - settle
        - typ, slow, fast
        - 910
        - 919
        - search 4 points instead of 7 (blocks 165 to 134 s); the settling
          run did the same 284 cycles in 619 and 660 s
      * - spur
        - slow, 10 samples
        - 339, 355 (two samples)
        - 282, 268
        - search 4 points instead of 7 (blocks 204 to 137 s)

   Every printed figure was compared with the run before. The search's
   frequencies agree within 10 kHz, and the chosen codes and bank steps
   are the same. The chosen code's frequency moved by 1 to 10 kHz, which
   moves both lock-point runs by 2 to 20 µV, and their frequencies then
   moved by up to
   8 ppm: the Kvco by up to 0.5% (712.0 to 710.8 MHz/V in the high band
   at typ, 699.2 to 696.0 MHz/V in a spur sample) and the lock point by up
   to 40 µV. The equilibria start there, so their offsets
   moved by 0.2 to 0.35 ps, and every figure that follows them moved a
   little: the bandwidth by 0.2%, the margin by 0.004°, the detector gain
   by 0.0004, and the lock time not at all (3.096 µs). The settling time
   moved from 0.928 to 0.780 µs, though the per-cycle errors of both runs
   lie within 2 ps of each other throughout, because the error's tail
   crosses the 2 ps hold band near cycle 200 and a small shift moves the
   first held cycle by 37 cycles; the model's settling time stayed 0.912
   µs, and the lock row is met in both. In the loop bench the 40-cycle
   run's errors agree within 1.1 ps in every cycle and the rows keep their
   verdicts, with ``model_step_error_pct`` at 7.8% against 5.6% (row 20%).
   The feedback lead now comes from the detector fixture and is the same
   62.3 ps at typ; in a mismatch sample the fixture's devices take other
   draws, and the lead moved from 63.8 to 65.0 ps and from 57.6 to 59.4
   ps in the two spur samples, whose reference spur agrees within 0.07 dB.
   The time-outs are set from the CI run of commit b18c215 below.

   The CI script's ``signoff run`` on a clean clone of commit b18c215 took
   3187 s, and its benches summed 26,385 core-seconds on the same eight
   cores, against about 32,800 in the review's run before the equilibrium
   item, so the cut is 20% and not the half aimed at. By bench, in
   core-seconds over all corners and samples: spur 6279 (ten samples at
   slow, 257 to 989 s each), loop 5460 (1776 to 1879 s a corner), settle
   3012, offset 2889, start-up 2189 (fifteen samples), oscillator 1740,
   pump 1678, model 1452 (443 to 546 s a corner, against 949 to 1023 s in
   the CI run of commit 0b1cf4c), divider 1287, out_buffer 374 and logic
   24. The loop bench's 40-cycle transient and the spur samples' rest are
   the largest shares left. In that run three spur samples failed their
   settling check and the model missed the loop's gain at slow (both in
   ``signoff/pending``). In the next CI run, of commit 77465d9, the same
   benches ran about 20% slower (loop 2123 to 2254 s), so the time-outs are
   loop 57 minutes (1.5 times 2254 s), model 14 and spur 30.

Layouts
-------

Both layouts are drawn by Magic scripts (``layout/pfd.tcl`` and
``layout/charge_pump.tcl``) and judged by ``signoff run
signoff/pfd_pump.toml``: DRC in the kit's KLayout deck, LVS in netgen and
capacitance extraction. Each note gives a failure met while drawing them.

Fill cells as floating nets
   The first phase detector filled its empty row space with the kit's fill
   cells. Their poly connects to nothing, so the extraction had seven floating
   nets tied to the circuit only by coupling capacitors, and a small deck with
   such a node had no operating point. The layout now places no fill cells.
   The middle row's rails come from the rows above and below it.
Magic places nothing without a box
   Under ``-dnull``, ``getcell`` and ``box position`` print "Box tool must be
   present" and place nothing, with no Tcl error. Each script sets a box
   right after ``load``. Magic reports many errors only as text, so the
   script's exit code catches Tcl errors alone, and LVS proves the drawing.
A procedure that hid a Magic command
   A label procedure named ``port`` replaced Magic's own command, and the
   device generator then failed with only "wrong # args" while the script
   went on. Project procedures are named so that they clash with no Magic
   command.
Gate pads against drain strips
   With gate vias on, the kit's MOS generator puts the Metal2 gate pads
   0.15 µm from the Metal2 source and drain strips (M2.b). The pump's
   devices are generated with ``viagate 0``, and the via to Metal2 sits on a
   Metal1 stub 0.6 µm out from the contact bar. Stubs are 0.3 µm wide and at
   least 0.8 µm long for Via1 enclosure (V1.c) and Metal2 area (M2.d).
Tap ties beside gate stubs
   Via stacks every 3 µm along the tap strips landed beside gate stubs on
   the same supply track and broke M2.b, V2.b and the end rules. Each tap
   strip is tied up only at its two ends, and the supply track is outermost
   in its channel.
Latch-up reach
   The 10 µm PMOS row of the pump's bias stood more than 20 µm from the tap
   in its gate channel (LU.a). A second n-tap strip runs under the row.
The rppd without its marker
   Magic wrote the rppd without EXTBlock (111/0), so LVS saw no resistors
   although DRC passed. The script reads back a one-cell GDS holding a
   111/0 box over each resistor. Magic leaves each resistor body as a node
   with only capacitance on it, named by its position, which no bench uses.
A short that DRC cannot see
   At a 3.1 µm pitch, drain strips of the two up-source rows sharing one
   channel overlapped. Overlapping shapes on one layer merge, so DRC passed
   and only LVS found the short to vdd. The rows are now at a 3.8 µm pitch.
Dummies on a supply
   Switch dummies with drain and source on sn or sp were kept by LVS,
   because only a device with every terminal on one net is dropped. Every
   dummy is now tied wholly to vss or vdd.
The MIM generator's limit
   The ``cap_cmim`` generator clamps a side to 30 µm and silently shrank the
   36 µm hold capacitor. Its layers are painted directly, and it extracts as
   ``cap_cmim w=36 l=36``.
Generator origin
   With gate contacts on one side, the MOS generator centres a device on its
   poly, 0.095 µm off the diffusion centre. The placement procedure shifts
   each device by that amount.
Gate lines beside their complements
   The redrawn pump first ran its four switch gate lines from the left edge
   to the switch block in shared Metal3 channels, each pair side by side
   with a supply track beside each line: 28 to 30 fF a line, 14 fF of it
   between the two lines of a pair, which moved the offset by about +8 ps
   (see Offset of the drawn blocks). The lines now run alone on Metal5,
   4.5 µm apart in the order dn, up, dn_b, up_b, at 10.1 to 11.1 fF with
   about 2 fF within a pair, most of that left in the interleaved switch
   rows themselves.
One device a finger
   Magic extracts each finger as its own device, so the redrawn pump has
   246 transistors for the schematic's 216 fingers and 8 in its kit cells,
   plus 18 dummies, against 354 in the earlier pump.
Q against Q_N in the detector
   Q and Q_N of each flip-flop run over the same span to their two drivers,
   but Q also feeds the reset nand, which leaves it about 1.0 fF heavier
   than Q_N (5.1 against 4.1 fF with the x2 drivers). The same holds on
   both flip-flops.

Inner nets after extraction
   The extracted blocks are flat, so a flip-flop's inner net ``xup/net5``
   becomes ``xup_net5``. The benches ask ``sim::inner_net`` for the name.
   A flat block also no longer calls the kit cells, so the benches include
   the kit's library after the netlist, where ngspice keeps the first
   definition of each cell.

Loop on the drawn blocks
------------------------

These notes come from the CI script's signoff run of commit f678e8d, the
first with the PFD and pump extracted in every loop bench.

Step outside the hold window at typ
   The loop bench steps the reference from the offset of its detector run,
   which holds vctrl at the lock point. On the drawn blocks that offset is
   +12.2, −8.4 and +10.0 ps, 8 to 12 ps from where the loop settles (+0.04
   and +5.6 ps at typ and fast), where it had been 4 ps on the schematics.
   At typ the first error after the step is therefore 32.0 ps, outside the
   30 ps hold window, and the row counts no held cycle although the loop
   settles with no count error. The fix is a detector run into the filter,
   as the offset bench makes, and it is not yet built.
Drift at slow
   At slow the error rises from 11.7 to 21.0 ps over the 40 cycles, because
   the pump starts from the state of a 28-cycle detector run whose dummy
   node has not settled on the drawn pump (see Offset bench length).
Spur bench settling
   Every spur sample failed the bench's own check, a phase error that moves
   by under 2 ps over the measured window: it moved by 5.7 to 8.5 ps, because
   28 held cycles left the dummy node moving at slow. With 56 held cycles
   the held state settled to within 0.9 ps over its last four cycles, but
   two samples (``signoff sim``, slow) still moved by 4.9 and 5.3 ps after
   the release, because the held offset lies about 13 ps from the free
   loop's (−17.9 against −5.2 ps in the first sample). The hold stays at 56
   cycles, and the release must start from the free loop's offset. The row
   stays open.
Bench times
   The extracted blocks made the loop bench 1688 to 1860 s a corner, against
   1059 to 1189 s on the schematics, and the model bench about 1070 s, so the
   model bench timed out at typ after 18 minutes. The time-outs are now 47
   minutes for the loop bench and 30 for the model bench. The whole script
   took 2663 s.
Settling outside the hold window
   The first settle runs on the drawn blocks, before the charge-cancelling
   switch, settled at +35 and +32 ps at typ and fast, outside the 30 ps hold
   window, and ran on towards their 600-cycle limit and a time-out. The
   bench now stops once the error and vctrl have held for 20 cycles, and
   reports lock only within the window.
Loop on the redrawn pump
   In the CI script's signoff run of commit 0b1cf4c the redrawn pump has 246
   transistors in its extracted netlist against 354 before, and the
   40-cycle transient of the loop bench took 1312, 1163 and 1253 s at typ,
   slow and fast, against 1430 to 1619 s in the whole CI run before the
   redesign. Device load is still 87% of it (1146 of 1310 s at typ). The
   whole bench took 1929 to 2153 s a corner, of which the held detector
   run is about 370 s. The loop now holds 40 cycles at every corner, and
   at slow the error passes through zero and is at −4.9 ps and moving at
   cycle 40, away from the detector run's +2.7 ps.
Model detector gain (finding D6)
   The model took the pump's DC current as the detector gain, but the drawn
   detector and pump put less charge on vctrl per picosecond of error. The
   model now reads ``detector_gain`` for each band, the slope of the net
   charge against the error with vctrl free over the mean DC current, and
   scales the pump currents by it in the open-loop gain and in the event
   model. The crossover, the margin, the −3 dB point, the lock time and the
   step and settling comparisons all take it, and the fitted loop gain of
   the step comparison is now relative to it. A parameters file without a
   finite, positive ``detector_gain`` fails, so every bench that runs the
   model (loop, model and settle) must write it. The model bench as of
   commit b9acd42 writes none, so with this model it fails at its model
   step (``signoff sim`` of the model bench at typ, extracted PFD and pump).

   The table gives the model's figures with the pump bench's gains (least
   of both codes, CI run of commit 0b1cf4c, extracted), each taken for both
   bands. The typ column takes the rest of its parameters from the
   parameters file of that ``signoff sim`` run. The slow and fast columns take the same file with that CI
   run's pump currents, reset pulse, offset and phase window, C1 over the
   shunt capacitance moved as the datasheet gives, and Kvco and R fitted so
   that the model at a gain of 1 gives the CI run's crossover and margin
   (the margin of the slow high band to within 0.15°). The fitted Kvco and
   R stand in for the corner's whole loop gain and zero and are not
   measurements.

   .. list-table::
      :header-rows: 1

      * - Model, low / high band
        - typ
        - slow
        - fast
      * - Detector gain
        - 0.936
        - 0.938
        - 0.987
      * - Crossover at a gain of 1 (MHz)
        - 2.75 / 2.71
        - 2.29 / 2.24
        - 2.87 / 2.87
      * - Crossover with the measured gain (MHz)
        - 2.58 / 2.54
        - 2.16 / 2.11
        - 2.84 / 2.84
      * - Phase margin with the measured gain (°)
        - 65.2 / 65.0
        - 66.2 / 66.4
        - 63.8 / 63.7

   The slow high band keeps 0.11 MHz above the 2 MHz row. If its Kvco lay
   20% under the measured one, the edge of the tank's budget, the crossover
   would be 1.72 MHz, and R raised by 20% (5.9 to about 7.1 kΩ) would bring
   it back to 2.0 MHz with 66.5° of margin, while fast with Kvco 20% over
   would reach 3.9 MHz and 60.5°. The pump has no code above 1, since icp1 and
   icp2 drive nothing, so the same recovery from the current alone needs a
   new current group of about 18%.
Lock time at the worst preset (finding D9)
   The lock time row read 3.096 µs, the earliest that the lock rule gives,
   for the preset that one search happened to leave. The search leaves the
   preset within half a bank step of the target, and the tank's budget lets
   Kvco lie 20% under its centre at a lock point, so vctrl may have to
   travel half a step over a slope 20% flatter than the measured one. The
   model takes that travel on the measured slope, a preset error of half a
   bank step over 0.8, on each side of the target, with the measured
   detector gain. It prints ``lock_time_worst_preset_BAND_us`` beside the
   searched preset's ``lock_time_BAND_us``, and ``lock_time_us``, the figure
   of row lock_time, is the later of the two in both bands. A band counts in
   ``locked_bands`` only when both presets lock. ``bank_step_hz`` is the
   larger step from the chosen code to its neighbours at the preset.

   With the parameters of the table above, the worst preset is 0.28 / 0.50%
   at typ (bank steps of 18.1 and 60.4 MHz about codes 18 and 16 in that
   run's search) and 0.41 / 0.625% and 0.34 / 0.54% at slow and fast (the
   largest bank steps of the oscillator bench), and the lock time is
   3.096 µs in both bands at every corner, also with Kvco 20% under the
   measured one. Of preset errors of 1.0, 1.5, 2.0 and 2.5% on each side,
   the lock time first rises at 2.0% in the slow high band (4.12 µs) and at
   2.5% in the fast high band, where the pull-in rails vctrl, about three
   times the worst preset. Row lock_time therefore holds on the worst
   preset, and the lock rule stays as it is.

Equilibrium start (finding D7)
   The 40-cycle run now starts where the loop rests. The equilibrium stage
   runs the drawn PFD and pump, the lock window, the bias and the transistor
   filter against the settle bench's phase accumulator, its frequencies
   scaled by the whole PLL's held feedback period, from the corrected lock
   point with vctrl free. It stops once, over its last 12 cycles, the error
   moves under 0.05 ps a cycle and vzero under 2 µV a cycle, each fitted as
   a line with an even-odd term so that the halvers' pattern is not taken
   for a drift, and it fails after 400 cycles. Every node of those blocks,
   of both halvers and of the kit buffers before the detector (195 nodes on
   the extracted blocks) is then read at the same time before a reference
   edge as the whole PLL's start lies before its first one, where both
   switches are idle, and starts the whole PLL as ``.ic``. The window opens
   after at least 20 ns of the tank's warm-up, the lock point is always
   corrected from the held run's period, and the model carries the settled
   error of the last four cycles before the step, from pairs of cycles. The
   held-vctrl detector run is gone. The table gives the ``signoff sim`` runs
   of the loop bench at each corner at commit 3505701, extracted PFD and
   pump.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ
        - slow
        - fast
      * - Equilibrium: cycles, time (s)
        - 30, 72
        - 31, 67
        - 28, 71
      * - Equilibrium offset, error and vzero slope at its stop
        - −0.14 ps, −0.043 ps, −0.57 µV
        - +1.50 ps, +0.001 ps, −0.62 µV
        - −0.42 ps, −0.006 ps, +0.26 µV
      * - Held period error of the whole PLL, lock point corrected to
        - −4.5e-5, 0.59357 V
        - −7.0e-5, 0.63422 V
        - −8.4e-5, 0.63617 V
      * - Settled error before the step (ps), its drift (ps a cycle)
        - +0.24, +0.084
        - +1.46, −0.012
        - −0.03, +0.044
      * - Held cycles, first error (ps), mean of the last five (ps)
        - 40, 20.33, 0.33
        - 40, 21.49, 0.33
        - 40, 20.06, 2.23
      * - Net charge of the first two cycles (fC), first move of vctrl
        - +5.15, down
        - +4.04, down
        - +6.56, down
      * - Model against the transistors: waveform, gain (fitted gain)
        - 7.4%, 9.0% (0.910)
        - 8.8%, 16.4% (1.164)
        - 3.0%, 1.0% (0.990)
      * - Detector gain with vctrl free, bank step (MHz)
        - 0.974, 60.4
        - 0.932, 67.3
        - 0.978, 58.7
      * - Time: blocks, held run, equilibrium, gain, 40 cycles (s)
        - 159, 152, 72, 49, 1065
        - 126, 149, 68, 53, 943
        - 139, 154, 71, 45, 1059
      * - Whole bench (s)
        - 1499
        - 1339
        - 1469

   The loop rests within 1.5 ps of zero at every corner. Rows
   lock_transistors_typ, lock_transistors and model_agreement are met at
   every corner. Row lock_correction is missed at every corner on the first
   move alone: at each pulse's start vctrl dips 0.31 mV (typ and slow) and
   0.49 mV (fast) below its level at the cycle's start, read through the
   half-oscillator-period mean, 180 to 400 ps after the reference edge and
   before the step's charge shows. That dip is the pump's feedthrough (see
   Phase detector and charge pump); the net charge and the last five cycles
   take the error's sign and size. The even-odd difference of the last ten
   cycles is 0.14, 0.21 and 0.11 ps.

   In the model bench each band runs its own equilibrium from the
   oscillator's lock point and its detector gain. The table gives the
   ``signoff sim`` runs of the model bench at commit 3505701, low band at
   pump code 0 / high band at code 1.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ
        - slow
        - fast
      * - Equilibrium cycles, low / high
        - 30 / 30
        - 32 / 31
        - 28 / 28
      * - Equilibrium offset (ps), low / high
        - +0.16 / +0.21
        - +2.22 / +1.14
        - +0.53 / −0.42
      * - Reset pulse (ps)
        - 452
        - 648
        - 322
      * - Detector gain with vctrl free, low / high
        - 0.958 / 0.974
        - 0.930 / 0.932
        - 0.971 / 0.978
      * - Bank step at the preset (MHz), low / high
        - 18.1 / 60.4
        - 21.4 / 67.3
        - 16.4 / 58.7
      * - Time: blocks, both equilibria and gains, window (s)
        - 235, 247, 195
        - 198, 228, 188
        - 229, 225, 191
      * - Whole bench (s)
        - 677
        - 614
        - 646

   The gain's copies carry the fixture's own vctrl load (1.4 pF and its
   wire), not each band's measured load. The model bench took 949 to
   1023 s with the held detector run in the CI run of commit 0b1cf4c.
Varactor charge at the tank's start
   The first ``signoff sim`` run at typ with the equilibrium start, before
   the fix below, failed its own drift check at −0.219 ps a cycle (model
   gain error 24.3%). vctrl, read through the half-period mean, rose about
   1.6 mV above vzero within 2.5 ns while the tank's swing grew from its
   2 mV kick to 1.26 V, and then fell back over R C2 (a schematic design
   run at typ showed the same). As the swing grows the varactors push
   charge onto vctrl, which a held vctrl never shows. The held run now opens
   the pump (``loop_open`` high), so its vctrl source takes only a steady
   current and that charge: 5.3, 4.1 and 5.9 fC at typ, slow and fast.
   vctrl starts low by that charge over C2 and the vctrl load, divided by
   one less its lag (1.0, 1.3 and 0.8 ns) over R C2, because the resistor
   returns part of it from vzero while vctrl is low. The drift fell to the
   figures above (in a 10-cycle schematic run at typ, from −0.186 to
   −0.074 ps a cycle). About 0.07 to 0.2 mV of vctrl over vzero is still
   left at the step, and at fast vzero climbs about 3 µV a cycle through
   the cycles before the step, above the equilibrium's own stop rule,
   although the error there moves only 0.04 ps a cycle. There vctrl stays
   0.15 mV above vzero from 12 ns on, after the swing has settled within
   0.1% (0.07 mV at typ), so in the whole PLL a steady current of about
   30 nA enters vctrl that the equilibrium's linear vctrl load does not
   carry. The varactors' gate current is the likely source; it was not
   measured, and the equilibrium stage does not yet carry it.
Loop gain over the model at slow (bisection, open)
   The loop bench at slow (``signoff sim`` at commit 0bdc617, extracted PFD
   and pump) gave a fitted gain of 1.178 (row model_agreement 17.8%, met),
   with the transistor error falling from 20.24 ps to -1.43 ps at cycle 40
   against a settled +0.23 ps. The first two cycles net 3.92 fC, where the
   model's pump with the measured detector gain (0.947) puts 3.98 fC, and
   the model starts within 4 uV of its own rest (vzero 0.634276 V against
   the lock point 0.634272 V), so neither the charge nor the start is the
   cause. Held runs of the whole PLL (pump open, vctrl held 25 mV either
   side of the lock point for 45 ns, design runs on that run's netlists)
   give 621 MHz/V from the fb edges after 12 ns and after 24 ns, within
   1.3% of the oscillator's 628.6 MHz/V, so the static tuning slope is
   not the cause either.

   The same detector, pump, window, bias and filter against the fitted
   phase accumulator (the equilibrium stage with the reference 20 ps early
   for 40 cycles from the settled state, design run on the same netlists)
   fits a gain of 1.10, or 1.05 when the model starts at its own rest. Run
   with the equilibrium's 50 ps time step, that loop carries about 2 ps of
   cycle-to-cycle error and an offset 2 ps from the 5 ps run, so its steps
   are too coarse for this comparison. In the model, a vctrl load of zero
   brings the fitted gain only to 1.13, the pump's own capacitance on vctrl
   (0.085 pF, AC run of the extracted pump) is about 4% of the shunt, and
   the fit reaches 1.0 with Kvco, R or the pump current about 17% higher.
   About half of the excess therefore lies in the detector, pump and filter
   path and half in the whole PLL beyond it, where the oscillator's
   response to a moving vctrl is the remaining suspect. A held run with a
   10 mV, 4 ns pulse on vctrl against a flat one (a dynamic tuning slope)
   was started and not finished. No bench or model was changed.
Free loop from the preset
   The settle stage was run once past lock, to 249 cycles at typ and 275 at
   slow from the preset with a 150 ps first error (design runs with
   ``signoff sim`` of a copy of the settle bench that stops only after 240
   cycles, extracted PFD and pump). The error falls through the loop's slow
   tail, the filter zero's time constant of about 70 reference cycles. At
   typ the mean over 20 cycles is −6.6 ps at cycle 150, −2.9 ps at cycle
   190 and −1.2 ps at cycle 250, still moving about 0.03 ps a cycle, with
   vzero at 0.5942 V. At slow it is +34.9, +14.2 and +6.8 ps at cycles 150,
   210 and 270, still moving about 0.1 ps a cycle. The held detector run put
   the offset at +0.12 and +2.72 ps at typ and slow, so the free loop's rest
   lies within a few picoseconds of it, but a free run from the preset needs
   several hundred cycles to show it. An equilibrium run that starts at the
   lock point, a few picoseconds from rest, settles far sooner.
Settle stage without the detector gain
   Once the model required ``detector_gain`` for each band, the settle
   bench failed at its model step, because its parameters came from the
   settling run alone. The settle stage now runs the loop band's
   equilibrium from the lock point and the detector fixture's four copies
   from its state, as the loop stage does, and passes the measured gain to
   the model. The settling run keeps only the few vectors that its measure
   reads, so its own settled state can't start the copies. In a ``signoff
   sim`` run of the settle bench at typ (commit 1d8dc2a, extracted PFD and
   pump) the gain is 0.990, the equilibrium took 66 s over 29 cycles and
   the copies 44 s. The loop settles in 0.928 µs (232 cycles) from a
   150 ps first error and the model in 0.912 µs from the same start, and
   the whole bench took 858 s. The time-out is 39 minutes, 1.5 times the
   review's slowest settle run of 1437 s with these 110 s added.
Spur from each sample's equilibrium (finding D8)
   The spur stage held the filter's integral node for 56 cycles and then
   released it, so every sample started from the held offset, about 13 ps
   from the free loop's. It now runs the equilibrium deck from the lock
   point with nothing held, so each sample settles with its own mismatch,
   and stops when the equilibrium's own rule is met (error under 0.05 ps
   and vzero under 2 µV a cycle over 12 cycles). The same run then goes on
   through two cycles and a window of 12, which starts half a period
   before a reference edge, and the spur is read over that window. A
   sample fails if its error moves more than 0.1 ps a cycle over the
   window. The integrated phase of the cross-check comes from an observer
   beside the accumulator, a leaky integrator of vctrl's lead over the lock
   point with a 10 ns time constant, whose gain the measure divides out. A
   100 ns leak left its start-up tail in the window. The simulated
   observer matches an exact integration of the run's own vctrl samples.
   In a ``signoff sim`` run of the spur bench at slow with ten samples
   (commit 12e2ef6, extracted PFD and pump) every sample passed, the spur
   at 250 MHz read −87.3 to −67.2 dBc and at 125 MHz −102.7 to −76.8 dBc,
   the samples rested after 31 to 298 cycles at offsets of −16.4 to
   +32.4 ps, the window's slope was −0.030 to +0.096 ps a cycle, and a
   sample took 245 to 714 s. Samples 3 and 8 rest at +32.4 and +29.4 ps,
   at or past the 30 ps hold window, which the spur row does not judge.
   The time-out is 18 minutes, 1.5 times the slowest sample.
Judged cycles at a 50 ps step (finding R2)
   The equilibrium stage, the spur samples and the settle run stepped at up
   to 50 ps, so their tables held points about 25 ps apart across the 30
   to 40 ps edges. A settled error scattered 0.44 to 0.46 ps rms about its
   trend (equilibrium and spur design runs at slow, schematic, commit
   d091fb9), which spreads a 12-cycle slope by about 0.05 ps a cycle. Every
   slope is now fitted over 30 cycles, and only cycles run at a 5 ps step
   are judged. ngspice can't change the maximum step on ``resume``, and a
   pulse source re-timed with ``alter`` in a paused session set no
   breakpoints, so the fine cycles run as a deck of their own
   (``pll::rest``). The coarse deck's state is read 2.5 ns before a
   reference edge, where both switches are idle, and starts the fine deck
   as ``.ic`` lines. The accumulator's phase comes from the bridge's next
   fall in the coarse deck. The bias is left to the operating point, since
   KLU takes no ``.ic`` on two of its nodes. The fine deck rests about 2 ps
   from where the coarse deck rested, so it runs 12 to 20 cycles before
   its 30 judged ones. In the same design runs the fine scatter was
   0.061 ps rms. The scatter is printed as ``NAME_error_scatter_ps`` and
   fails the bench above 0.1 ps. In the spur bench at slow with ten
   samples (``signoff sim``, commit a2f10e7, extracted) eight samples
   scattered 0.060 to 0.094 ps, while samples 3 and 9 failed at 0.102 and
   0.127 ps: their residuals about the line are a smooth curve of the slow
   tail (lag-one correlation 0.95), and successive differences give 0.021
   and 0.028 ps, so the gate counts settling as scatter. The passing
   samples' rest decks took 448 to 583 s of ngspice CPU against 158 to
   643 s at commit a63e2de, so the fine cycles (48 a sample) cost more
   than the restart saves.
Start at each sample's own rest (finding R2)
   A sample whose static offset lies 30 ps from the lock point took up to
   265 cycles to rest, most of them in the filter zero's slow tail. A
   coarse deck that has not settled after 24 cycles now restarts once from
   its state with the accumulator at the error of no net charge and the
   filter at the lock point. That error is where a line of each cycle's
   charge (C1 times vzero's step plus the vctrl capacitance times vctrl's
   step) against its error crosses zero, over the cycles after the 12th.
   A first version restarted only when that error lay more than 2 ps from
   the last one, which missed samples that had reached their offset with
   the filter still away from the lock point (sample 3 at slow reached
   +28.7 ps by cycle 30 and still moved 0.16 ps a cycle at cycle 65).
Floating pump code in the accumulator decks
   The first fine deck pumped 4 to 9 fC a cycle up with balanced pulses.
   The accumulator decks wrote the pump's code bits as ``{vdd}`` on the
   pump's instance line, which ngspice reads as a node of that name, so
   bit 0 of code 1 was a floating gate (0.78 V at one operating point) and
   the pump ran between codes 0 and 1 as that node drifted. The bits now
   come from sources on icp2 to icp0, as in the loop bench. Every
   equilibrium, spur and settling figure before commit d091fb9 ran on the
   floating bit.
ngspice work in CPU seconds
   This build's ``rusage totalcputime`` prints the elapsed time: one deck
   beside a busy loop on its core read 2.88 s against 1.31 s alone. The
   rest decks' work is therefore read from the kernel's account of each
   ngspice process before it quits, and printed as
   ``NAME_ngspice_cpu_s``.
Cross-check floor of the spur
   Sample 4 of ten at slow failed the 1 dB agreement of the two spur
   estimates with a spur near −118 dBc, where neither estimate is above
   its numerical floor. A loop at rest repeats every two reference cycles,
   so in a window of N cycles the bins at one and two N-ths of the
   reference either side of it hold only what the time steps, the
   interpolation and the residue of the drift removal leave. The largest
   of those four bins is each estimate's floor. Such an error can add in
   any phase, so both estimates agree within 1 dB (each within 0.5 dB) only
   where the spur lies at least 25 dB over the larger floor, and the check
   is made there alone. The phase estimate's floor is the higher one,
   because integration raises the loop's slow motion against the ripple:
   in sample 1 of the run below it was −88.4 dBc against −99.8 dBc from
   vctrl, so that sample's −73.8 dBc spur was not compared (the estimates
   read −73.8 and −74.0 dBc). The check was made in samples 2, 6 and 9,
   where the estimates read −67.2 and −67.2, −67.4 and −67.4, and −71.9
   and −71.8 dBc.

Benches
-------

Each closed-loop bench is its own script, ``benches/model.tcl``,
``loop.tcl``, ``settle.tcl`` and ``spur.tcl``, and ``benches/equilibrium.tcl``
runs the high band's equilibrium alone, for design runs. What several of
them use lies in ``benches/lib/closed_loop.tcl``: the search, the lock
point, the block values, the feedback lead, the equilibrium and the
detector gain, and the parsing of what the decks print. Each deck is plain
ngspice text with its own ``.control`` block and is kept as ``NAME.sp`` in
the run folder, so you can run it again with ``ngspice -b NAME.sp`` there.
The model bench measures the blocks of both bands at the corner, runs each
band's equilibrium and detector gain, and runs the phase-domain model on
them. The loop bench measures the high band's blocks only, because the step
comparison uses no other, then runs 40 reference cycles on transistors from
the loop's own equilibrium with a 20 ps step and compares the model with
them. No result passes from one bench to another.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it gives
   * - ``BAND_search``
     - frequency at the preset of code 15, of a code guessed from the
       band's code step, then of codes chosen by false position until two
       neighbours bracket the target, each from its own operating point;
       with the bank step (model and loop) the chosen code's other
       neighbour too. The ``.control`` block chooses each code, and the
       bench applies the rule again to the printed frequencies.
   * - ``BAND_ramp``, ``BAND_lock``
     - frequency 25 mV either side of the lock estimate (gain and lock
       point), and the vctrl load from a 50 mV ramp
   * - ``blocks``
     - pump currents at each band's lock point (up, then dn asserted, bias
       from the bias cell), the filter fitted at 3 MHz, and the filter's C2
       with the detector fixture's vctrl loads
   * - ``lead``
     - the detector fixture (``spice/pump_fixture.spice``) for three cycles
       with no lead at the sources: the feedback path's delay over the
       reference path's
   * - ``phase`` (loop only)
     - whole PLL with vctrl held at the lock point and the pump open for
       25 ns: fb edges, the delay from the reference source to the detector
       input, the fb period, and the varactors' start-up charge on vctrl
   * - ``equilibrium``, ``BAND_equilibrium``
     - the detector, pump, window, bias and filter against the fitted phase
       accumulator, vctrl free, until settled: offset, reset pulse and every
       node of those blocks and both halvers at a fixed point of the cycle
   * - ``BAND_gain_g10`` and the like
     - one detector fixture started in the equilibrium's state, one cycle
       at the offset and two at 10 or 20 ps either side: the detector gain
       with vctrl free
   * - ``loop`` (loop only)
     - the 40-cycle run from the equilibrium, measured by
       ``python3 -m model.measure loop``

Each bench prints the time of each band's search and lock point as
``time_BAND_search_s`` and ``time_BAND_lock_point_s``, its stages as
``time_NAME_s`` (blocks, held run, equilibrium, detector gain, loop run,
model, comparison, as the bench has them) and the whole as
``bench_seconds``.

The model's lock detector takes a phase window of 100 ps. The lock_window
cell's window lies between 119 and 361 ps over the corners and both
directions (lock_window bench, design runs), within 100 to 400 ps, and the
model gives a lock time of 3.096 µs in both bands with 100, 169 and 400 ps
(the model on the parameters of a ``signoff sim`` run of the model bench at
typ, commit 36f374b). The 100 ps end flags the most cycles and gives the
later lock, so the three detector runs that measured the window for the
model are gone.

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


Work of the oscillator, divider and start-up benches
   These three benches were about 29% of the CI run's work, and every run
   they make was read for the row or datasheet line that uses it. The cuts
   below leave every figure that the benches still print exactly as it was
   (all 304 of the oscillator bench, the divider bench's 31 and the 16 of
   each start-up sample at typ, and the divider bench's at slow). The times
   are single ``signoff sim ... --corner C -j 1`` runs on the schematics on
   the shared design machine at a load of 4 to 6, of commit b9acd42
   before and of commit 597f6e6 after.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corners and samples
        - Before at typ (s)
        - After at typ (s)
        - Cut
      * - oscillator
        - typ, slow, fast
        - 431
        - 397
        - one S-parameter sweep a code in place of three AC sweeps
      * - divider
        - typ, slow, fast
        - 409 (slow 385)
        - 296 (slow 284)
        - the halver's range and isolation runs move to a design bench
      * - startup
        - typ, slow, fast, five samples each
        - 398 (five samples)
        - 386 (five samples)
        - the spectrum's window is computed once a scan, and one operating
          point goes

   The oscillator bench's AC part took three sweeps a code (the other port
   over the other mode's window, then the enabled port near the running
   frequency and near the other mode), each with its own operating point at
   about 0.16 s. One ``sp`` sweep with a port on each section now covers
   the other mode's window and the running frequency's span on the same
   5 MHz grid, and solves both ports on one operating point. The open-circuit
   Z11 and Z22 are what the zero-current sources gave before, so the
   other-mode peak, each code's resonance, gm and both start-up ratios come
   out to the last printed digit, and the AC part fell from 58 to 32 s at
   typ. At slow the old and new AC parts, run alone as design runs on the
   same running frequencies, gave the same 266 figures in 48 and 29 s. The
   tail at code 16 is read from the operating point of the vctrl AC run
   instead of a separate ``op``.

   The rest of the oscillator bench is its transients (363 s at typ), and
   none of them can go. Each of the three vctrl sweeps gives a band edge or
   the overlap of a row, and with the Kvco run every datasheet line on reach,
   steps, Kvco, amplitude and LV stress. Ten chains are the fewest that
   reach all 32 codes with bits only turning on. In the high band gear's
   truncation error sets the step (1.8 ps on average against the 2.5 ps
   limit). One chain run with the trapezoidal rule took 23% fewer points,
   but every frequency came out 0.16% higher (12 MHz at 7.9 GHz), which is
   the method's error and not noise, so gear stays. The frequency in a
   chain's 4 ns start still falls by about 1.5 MHz over its last 1.2 ns, so
   a shorter start would move the figures too.

   The divider bench's halver range (3 s) and fb halver isolation run
   (101 s at typ, 1 ps steps over 30 ns) gave figures that no row or
   datasheet line uses, so they now run only as a design run of
   ``benches/halver.tcl``, and the divider bench no longer lists the phase
   detector. Its ten count cases (274 s at typ) stay as they were. Each
   case's 8 ns warm-up and four fb periods are what the count is judged on,
   the high-band cases set ``chain_fmax_mhz``, and the wrong-mode counts
   feed the datasheet's mode check and the open list.

   A start-up sample spends 93% of its time in its two transients. A batch
   run of the same high-band deck to the same end took 33.6 s against the
   33.5 s of the paused run, so the pauses cost nothing, and device load is
   87% of it with nearly every step on the 2.5 ps limit. At typ the tank
   reaches 50 mV only 35 to 40 ns after the supply ramp starts, and the
   record of 160 cycles and the settling test set the rest of the run, so the
   only cuts lie outside ngspice. The low band's line scan spent 2.8 s of Tcl
   recomputing the window for every line (sample 1 at typ, its analysis run
   again), and now takes 1.1 s with the same sums. The AC run had an ``op``
   before its ``ac``, which computes the same operating point again, so the
   ``op`` goes.
