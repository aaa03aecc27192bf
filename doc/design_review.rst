Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the specification, and the plan was changed to the fixes
below. A second reading of the plan added cases S1 to S3. No limit was eased.
The last column says whether the test or run that covers a case has run in
this repository yet, and where.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - C1/C2 = 29/2.2 caps the phase margin at 60.3°. The half-period sampling
       delay and 0.5 to 1 pF of varactor and pump load on vctrl take the slow
       corner with Kvco +25% to 49 to 54°, under the 55° row.
     - blocking
     - C1 49 pF, C2 1.6 pF plus the measured vctrl load, R 5.9 kΩ, crossover
       2.7 MHz. The model carries the delay and the measured vctrl load.
     - Rows phase_margin_low and phase_margin_high, from the model in the
       loop and model benches: 63.9 to 66.7° over both bands at typ, slow and
       fast, with C2 of 1.0 pF and the measured vctrl load (0.89 to 1.11 pF).
       The model's unit test gives 60.26° for C1/C2 = 29/2.2.
   * - R2
     - Bandwidth was undefined. A 3.1 MHz crossover puts the closed-loop
       −3 dB point at 4.8 MHz at typ and past 5 MHz at slow.
     - serious
     - Bandwidth is the open-loop unity-gain crossover, where the margin is
       read, centred at 2.7 MHz. The model prints both figures.
     - Rows bandwidth_low and bandwidth_high: 2.36 to 3.07 MHz over both
       bands and the three corners (model). The model prints the −3 dB point
       too, and a unit test checks both on a loop with known answers.
   * - R3
     - A lock flag after four 256-cycle windows takes 8.19 µs against the
       4 µs row.
     - blocking
     - Σ(count − window) over count windows from loop close, lock after
       1 µs and two windows with \|Σ\| ≤ 1, loss at \|Σ\| ≥ 3. The
       windows are 64 logic cycles since finding D9.
     - Row lock_time: 2.072 µs at typ, slow and fast (model, through the
       logic's rule, signoff sim runs of the model bench at commit
       e56d451). The logic bench's cases on the lock rule pass.
   * - R4
     - A binary search over 3.1% steps can end a full step from lock, and the
       re-search returns the same code, so the sequencer hangs.
     - blocking
     - Neighbour comparison, bank step at most 1.8%, each code reaches 1.5%
       on each side of the preset, lock-wait time-out, two re-searches.
     - The oscillator bench prints the largest step (at most 0.80%) and each
       code's reach, run at typ, slow and fast. The reach above the preset
       misses 1.5% at slow-cold (1.23% in the high band with the re-sized
       oscillator). The logic bench's cases with a target 0.9 of a step from
       a code and with an unreachable target pass.
   * - R5
     - A TSPC ÷2 at slow reaches about 6.9 to 8 GHz against 7.69 GHz.
     - blocking
     - Prescaler bench first, at slow and slow-cold, 3.5 to 9 GHz. A CML ÷2
       after three recorded attempts.
     - Prescaler bench run at slow and slow-cold. Three TSPC attempts were
       recorded, and the prescaler became a CML ÷2. With its common-source
       half-rate converter the divider reaches 8.1 GHz at slow and 8.6 GHz at
       typ and fast, and row divider_range is met at the three corners. At
       slow-cold it reaches 8100 MHz, once the prescaler's output taper holds
       the first 2/3 cell's clock duty near one half.
   * - R6
     - A shared 1.25 mA tail puts 1.51 V (typ) and 1.60 V (fast) on the
       gm_high gates, and gm_low needs gm/Id of 25 V⁻¹ at 125 °C.
     - serious
     - An own tail for each stage, gm_high at most 0.85 mA at fast, gm_low
       start-up 2 to 2.8 times threshold.
     - The oscillator bench prints the largest LV terminal voltage: 1.53 and
       1.64 V at fast in the low and high band, over the 1.5 V goal (open).
       The start-up gm ratio is at least 2.02 at slow on every code. Rows
       low_mode_start and high_mode_start are met by the start-up bench at
       typ, slow and fast with five mismatch samples.
   * - R7
     - The low band's wrong mode gives fb at 469 to 530 MHz, past a 300 MHz
       halver, whose dropped edges give counts inside the valid window.
     - serious
     - The clock halver works from 100 to 600 MHz at every corner.
     - The divider bench runs N = 16 at 7.5 and 8.5 GHz and N = 30 at 3.5 and
       4.4 GHz, counting fb_half. The low band's wrong mode is counted right at
       every corner, and the halver works from 100 to 800 MHz. The high
       band's wrong mode gives counts of 202 to 251, inside the valid window,
       because the prescaler runs free on its small swing (open). The logic
       bench counts fb_half right from 117 to 266 MHz.
   * - R8
     - The kit flip-flop's reset-to-output delay (242, 379, 162 ps) makes a
       120 to 250 ps reset pulse unreachable.
     - minor
     - Reset pulse at least twice the pump switch turn-on at fast and at most
       600 ps at slow.
     - Offset bench on the redrawn blocks, extracted (signoff run of
       commit 4c551f5): 303 ps at fast and 611 ps at slow (Q2). Row reference_spur uses the measured pulse and is
       open (spur bench, one sample's own check).
   * - R9
     - A settling run at the carrier rate takes 10 to 47 minutes a corner.
     - blocking
     - The settling run is its own bench, with the oscillator and divider as
       one fitted phase accumulator. Every bench sets its minutes.
     - Row lock_settling: the settle bench locks from the preset at typ,
       slow and fast in 0.87, 1.25 and 0.80 µs (CI run of commit 0b1cf4c,
       extracted PFD and pump). The CI time is printed by the CI script.
   * - R10
     - A 40-cycle run is too short for the count-based lock detector, and no
       other measure was named.
     - serious
     - A cycle is held when fb lies within 30 ps of ref and exactly 30
       oscillator periods lie between fb edges. The sign is right when the
       first pump charge and vctrl move reduce the error and the last five
       cycles average under 10 ps.
     - Rows lock_transistors_typ, lock_transistors and lock_correction, run
       by the loop bench at every corner: 40 cycles held at typ, slow and
       fast (CI run of commit 0b1cf4c), lock_correction open (L2). Unit
       tests on synthetic edge lists, run in CI.
   * - S1
     - High band, slow corner: the binary search steps from the middle code
       at 7.49 GHz to a code about 8.6 GHz high, past the divider's range.
       Dropped edges read as a slow oscillator, so the search runs to the top
       code and the PLL fails although a good code exists.
     - blocking
     - The search starts at the slowest code and steps up one code at a
       time, stops at the first count of 256 or more, and keeps that code or
       the one below, whichever is nearer 256.
     - The logic steps up from the slowest code. Its bench checks on every
       case that no code faster than the channel's top is tried. The divider
       bench prints the highest input at which the chain still divides
       (chain_fmax_mhz, a project row of 8100 MHz).
   * - S2
     - The spur row is judged on schematics, while the specification binds it
       to an extracted PFD and pump. Layout coupling that raises the spur
       from −45 to −37 dBc would pass.
     - serious
     - The spur bench uses the PFD and pump netlists extracted in the same CI
       run, with 10 mismatch samples, and fails if they are missing.
     - The spur bench runs the PFD and pump as extracted in the same run,
       with ten mismatch samples at slow, and fails when either is still a
       schematic (a unit test covers the check). In the CI run of commit
       f678e8d the samples gave −47.7 to −49.4 dBc, but every sample failed
       the bench's settling check, so the row was not met there. With the
       hold lengthened to 56 cycles two samples still failed it (4.9 and
       5.3 ps), and the row is open.
   * - S3
     - The agreement test passes a model whose loop gain is 50% high. With
       the filter zero at 3.46 Mrad/s and loop gains of 13.8 and 9.2 Mrad/s
       (crossovers 2.26 and 1.56 MHz), the 20 ps step errors differ by at
       most 3.19 ps, at 88 ns, inside the 4 ps allowed.
     - serious
     - The loop gain is also fitted to the transistor step response, and
       model_step_error_pct is the larger of the gain error and the waveform
       error.
     - The loop bench fits the gain and reports the larger error. A model
       unit test recovers a gain of 1.3 from errors that the model made.
       Row model_agreement is open at typ and fast (see L2 and P2).

Review of the first closed loop
-------------------------------

The first closed loop on transistors was reviewed after it landed, by reading
every cell's netlist, the loop deck, the bench scripts and the waveforms and
figures of one whole CI run. The plan as revised after it was read once more
by hand calculation (P1 to P5). The last column gives the test or run that
covers each case and its state in this repository. A figure names its run and
is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - L1
     - The divider had no margin: it miscounted at 8.1 GHz at typ, stopped
       above 4.4 GHz at slow and failed everywhere at slow-cold, and the low
       band's wrong mode at 8.5 GHz gave no fb_half.
     - blocking
     - A two-stage div_buffer on the tank, larger clock coupling in the CML
       prescaler, a common-source half-rate converter, a stronger first 2/3
       cell. The divider bench drives the buffer with the swing that the
       oscillator gives at the corner.
     - Divider bench: count_errors 0 at typ, slow and fast (row
       divider_range), highest clean input 8600, 8100 and 8600 MHz, held by a
       goal of 8100 MHz, and 8100 MHz at slow-cold. Open: the high band's
       wrong mode counted inside 192 to 336 at every corner, prescaler power
       3.34 mW against 2.5 mW (signoff/pending).
   * - L2
     - Static phase offset of −15 ps at the loop's pump code, with a 19 fC
       charge doublet each cycle.
     - blocking
     - Redesigned pump and detector (D1 to D5): each current group with its
       own switch pair, matched complements from one driver a side, narrow
       switches with half-width partners, and both detector inputs behind
       matched kit buffers in the PLL level.
     - Offset bench on the redrawn PFD and pump (extracted, CI run of
       commit 0b1cf4c): +0.38, +1.89 and +2.30 ps at code 1 and +1.37,
       +3.58 and +3.09 ps at code 0, vctrl 0.6 V, at typ, slow and fast,
       rows static_offset and static_offset_low met. Row lock_correction:
       the first two cycles' charge takes the error's sign at every
       corner, but vctrl first dips at the start of the pulse (D3), so it
       stays open.
   * - L3
     - The fb clock halver's changing input load put a 1.2 to 1.3 ps
       even-odd pattern on the detector's fb edge.
     - minor
     - A kit buffer inside clock_halver drives its TSPC stage.
     - Isolation run of the divider bench, since moved to the halver
       bench as a design run: 0.000 ps between the halver's states.
       Loop bench, even-odd difference of the last ten cycles: −0.13,
       −0.46 and −0.12 ps at typ, slow and fast (CI run of commit f678e8d,
       extracted PFD and pump). The spur bench prints the 125 MHz spur:
       −93.7 to −96.1 dBc over ten samples at slow in that run.
   * - L4
     - The 40-cycle run started disturbed, 113 ps from lock at the first
       edge pair and 2.6 mV of vctrl − vzero at the step.
     - serious
     - The reference edges before the window sit on the held fb edges at the
       offset measured in place, and the model starts from the state
       measured at the window's start.
     - Loop bench prints the pre-window errors and vctrl − vzero at the
       step. The pump starts from the detector run's settled state, and the
       reference edges before the window sit at its offset: the pre-window
       errors stay within 0.37, 0.42 and 0.38 ps of it, and vctrl − vzero is
       0.20, 0.04 and 0.33 mV at typ, slow and fast (signoff sim runs of
       this release, vctrl read through a mean over half an oscillator
       period). The model starts from the measured state.
   * - L5
     - The loop bench took 1052 to 1081 s a corner in CI.
     - serious
     - KLU for the transients, a shorter held run, fewer oscillator points, a
       trimmed run end, each oscillator point from its own operating point.
     - Profile of one 40-cycle run in the design notes (88% device load).
       The bench took 1059 to 1189 s a corner in the CI script's signoff
       run of commit 8a4b4bc, so 15 minutes is not met (open).
   * - L6
     - The high section was starved: start-up ratio 1.28 at slow, 0.27 V of
       swing, LV devices at 1.56 V at fast.
     - serious
     - Coils of 1.2 nH (high) and 1.1 nH (low), sections and coupling
       re-solved, tails with legs on bank4 and bank3.
     - Oscillator bench: start-up ratio 2.02 to 2.13 at slow (high band),
       swing 0.70 V at slow. Start-up bench: rows low_mode_start and
       high_mode_start met at typ, slow and fast with five mismatch samples.
       Open: LV peak 1.53 and 1.64 V at fast against the 1.5 V goal.
   * - L7
     - The vctrl load made C1 over the whole C2 16, not 25.
     - minor
     - C2 is 1.0 pF, which with the re-sized oscillator's load (0.89 to
       1.11 pF) makes about 2 pF.
     - Rows phase_margin_low and phase_margin_high, from the model bench.
   * - L8
     - The output buffer gave 0.26 V at 7.5 GHz into 100 fF.
     - serious
     - Four recorded attempts with inverter chains lost the 7.5 GHz clock.
       The self-biased driver is kept.
     - out_buffer bench at every corner, duty held by project rows. Open: the
       levels miss 10% of the rails (61.0% and 38.3% of VDD at 7.5 GHz at
       slow).
   * - P1
     - The count-based lock rule accepts a loop stuck 0.2% off for 8 µs.
     - blocking
     - The lock_window cell sets a sticky phase flag, and the logic needs it
       clear in two good windows.
     - lock_window bench: window 200 to 230 ps at typ, 290 to 365 ps at slow,
       138 to 167 ps at fast, never set by 30 ps. Logic bench cases railed at
       0.2% and 0.6% never lock, true lock holds 1000 windows.
   * - P2
     - The comparison fails a sound loop that carries a legal static offset.
     - serious
     - The loop bench measures the offset in place and the model carries it
       as a constant charge, with the gain fitted and the offset held.
     - Row model_agreement, loop bench: the model carries the settled
       offset of a 28-cycle detector run at the lock point and starts from
       the measured state. 47.0% at typ, 11.2% at slow and 27.9% at fast
       (signoff sim runs of this release), because the transistors settle
       4.1 and 1.2 ps above that offset at typ and fast. Open, with four
       recorded attempts.
   * - P3
     - A 3% pump mismatch budget allows three times the ±5 ps offset.
     - serious
     - Mismatch times the reset pulse at most 2.5 ps.
     - Pump bench: 0.20, 0.20 and 0.28 ps at typ, slow and fast.
   * - P4
     - The start-up window of 2 to 2.8 can't hold at slow and fast at once.
     - serious
     - Each bound is held where it binds.
     - Oscillator bench: wanted ratio at least 2.02 at slow on every code,
       other mode under 0.27 at fast. The LV goal at fast is open (L6).
   * - P5
     - The loop bench can't reach 12 minutes by the means named.
     - serious
     - The run is profiled, the bench held under 15 minutes where it can be,
       and its time-out set from the slowest run.
     - Profile in the design notes. signoff starts runs in the order of the
       locked rows, so the loop benches can't be started first from the
       project.

Review of the loop on the drawn PFD and pump
--------------------------------------------

The loop was reviewed again after the control logic, the model, the three
corners and the drawn PFD and pump had landed, from one whole CI run on a
clean clone (4020 s), the netlists, the layout scripts and pictures, the
benches and the model, and short schematic runs of the pump and detector.
The plan as revised after it was read once more (Q1 to Q5). The last column
gives the test or run that covers each case and its state here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - D1
     - A 19 µm NMOS on vctrl, gated by dn_b with drain and source on vctrl,
       was sized to centre the extracted offset at code 1 and dipped vctrl
       by 7.8 mV every cycle.
     - blocking
     - Removed, with the unlike drivers and the code 2 to 7 groups. Each
       output switch has a half-width partner on its own complement instead.
     - The netlist has no such device. Offset bench, extracted: +0.38,
       +1.89 and +2.30 ps at code 1 and vctrl 0.6 V at typ, slow and fast,
       row static_offset met (CI run of commit 0b1cf4c). Closed.
   * - D2
     - The break-before-make drivers left each side's source without a path
       for 82 to 294 ps at the end of every pulse.
     - blocking
     - One driver a side of the same cells, giving each steering pair true
       complements whose crossing a latch holds together. Each node is
       driven one stage after one flop output and two after the other, to
       cancel the lead of Q_N over Q (design notes).
     - Pump bench, extracted (CI run of commit 0b1cf4c): sp, sn and vdum
       move by 34 to 36 mV, 69 to 78 mV and 1.1 to 1.3 mV a cycle, because
       both switches of a pair still pass mid-rail together; their recovery
       is the vctrl excursion of D3. Reset pulse of 427, 611 and 303 ps at
       typ, slow and fast (offset bench, signoff run of commit 4c551f5).
       Fix made; the switch-node
       recovery is open with D3.
   * - D3
     - The 20 µm output switches carried five times the charge of a 20 ps
       error at each edge, so vctrl first moved the wrong way.
     - blocking
     - Narrow switches sized for codes 0 and 1, the PMOS switches in wells
       tied to their sources, half-width partners on their complements.
     - Pump bench, extracted: row pump_step_sign met at every corner, row
       detector_gain met at every corner (0.936 to 0.987). Row
       pump_feedthrough 0.527, 0.562 and 0.298 mV at typ, slow and fast,
       open at typ and slow.
   * - D4
     - The replica and dummy-node buffer ran on about 1.2 µA tails and took
       20 reference cycles to settle.
     - serious
     - A class-AB dummy buffer with 10 µA tails and a four-times output
       stage, and a replica loop of 7.5 to 14.8 MHz with 53 to 61° of
       margin (AC run, design notes).
     - Pump bench, extracted (CI run of commit 0b1cf4c): vdum comes within
       0.1 mV in 54 to 82 ns and sits 1.4 to 4.3 mV below vctrl at 0.6 V,
       so one reference cycle is not met (design notes, Dummy-node buffer
       and replica; dummy_buffer in ``signoff/pending``). Open.
   * - D5
     - The drawn pump was 32,141 µm² with 233 fF on sp and 152 fF on sn, and
       code 0 had never run extracted.
     - serious
     - Redrawn: a compact common-centroid array, the switch block at its
       centroid in a substrate ring, the amplifiers apart.
     - 10,995 µm², sp 72.7 fF and sn 43.5 fF, 246 transistors against 354
       (datasheet, Layout). Offset bench at codes 0 and 1 and vctrl 0.3, 0.6
       and 0.9 V, extracted: +1.37, +3.58 and +3.09 ps at code 0 and
       0.6 V, row static_offset_low met, and up to +38 ps at 0.9 V and slow
       (CI run of commit 0b1cf4c, datasheet). The dummy node at 0.9 V is
       open with D4.
   * - D6
     - The model took the pump's DC current as the detector gain, while the
       drawn blocks delivered 0.67 to 0.84 of it, which puts the slow high
       band's crossover at 1.63 MHz.
     - blocking
     - The model takes the measured charge per picosecond at each band's
       code (key ``detector_gain``, required) in every figure.
     - The model bench measures the gain in each band's equilibrium (four
       copies of the detector fixture at ±10 and ±20 ps) and the model
       takes it in every figure. Model bench, ``signoff sim`` runs at
       commit a0c7e37, extracted PFD and pump: gains 0.946 to 0.993,
       crossover 2.13 to 2.86 MHz and margin 63.7 to 66.5° over both bands
       and the three corners, so rows bandwidth_low and bandwidth_high are
       met at slow with the measured gain. Unit tests check the crossover
       and margin against the loop equation at gains of 1, 0.936 and 0.5,
       and a missing gain fails. Closed.
   * - D7
     - The 40-cycle run started from a held-vctrl detector run 8 to 12 ps
       from the free loop, so the first error at typ was 32 ps.
     - blocking
     - An equilibrium stage with vctrl free starts the whole PLL.
     - Loop bench, ``signoff sim`` runs at commit 3505701, extracted PFD
       and pump, from the equilibrium stage (195 nodes as initial
       conditions, 20 ns of tank warm-up): 40 cycles held at typ, slow and
       fast, drift before the step +0.084, −0.012 and +0.044 ps a cycle
       against the bench's 0.1, first errors 20.3, 21.5 and 20.1 ps. Row
       model_agreement 7.0% and 2.8% at typ and fast there, and 17.8% at
       slow on the shorter reset (commit 0bdc617). Row lock_correction is
       still missed on vctrl's first move, the pump's start-of-pulse dip
       (D3). Fix made; lock_correction open with D3.
   * - D8
     - The spur bench's hold and release can't pass its own settling check.
     - serious
     - Each sample starts from its own equilibrium, with no hold.
     - Spur bench, ``signoff sim`` run at slow with ten samples at commit
       12e2ef6, extracted PFD and pump: every sample rested from its own
       equilibrium and passed its slope check (−0.030 to +0.096 ps a
       cycle), spur at 250 MHz −87.3 to −67.2 dBc and at 125 MHz −102.7 to
       −76.8 dBc, so row reference_spur is met (design notes, Spur from
       each sample's equilibrium). Closed.
   * - D9
     - The lock time of 3.096 µs is the earliest the lock rule can give, and
       a 2.5% preset error makes it 4.12 µs.
     - serious
     - The lock time is printed for the largest preset error the search can
       leave, half a bank step over 0.8 for the Kvco spread, with the
       measured gain, and row lock_time is judged on it.
     - The model bench writes ``bank_step_hz`` from its search, and the
       model prints the lock time at the worst preset of each band and
       judges row lock_time on the later one: 3.096 µs at typ, slow and
       fast (model bench, ``signoff sim`` runs at commit a0c7e37). The lock
       time first rises at a 2.0% preset error (design notes, Lock time at
       the worst preset), and a unit test checks that it rises with the
       preset error. The settle bench prints its settling time beside the
       model's from the same start (datasheet, Loop). The lock windows are
       now 64 logic cycles, so lock comes at 1.560 µs at the earliest: the
       model gives 2.072 µs from the searched and the worst preset in both
       bands at typ, slow and fast with the measured detector gain (model
       bench, ``signoff sim`` runs at commit e56d451), against 3.5 µs with
       margin. The logic bench's railed cases at 0.2% and 0.6% run at a
       400 ps window and never lock, and true lock runs at 100 ps and holds
       1000 windows; a unit test keeps the window at 32 cycles or more.
       Closed.
   * - D10
     - The loop benches are one 1578-line Tcl file, the fixture is written
       four times, and the bank search runs in every bench.
     - serious
     - One file a bench, fixtures as SPICE subcircuits, one search deck, no
       run that no row uses.
     - The four closed-loop benches are scripts of their own over one
       library, the bank search is one deck of the codes the rule needs,
       and the model's three window runs are gone (design notes, Bench
       work, with each bench's time before and after at typ). The pump,
       offset and detector-gain runs include the fixture subcircuit
       (``spice/pump_fixture.spice``). The equilibrium, settle and spur
       decks still write their own detector, pump and filter lines, since
       their states name the pll level's nodes, and the fixture's vctrl load
       is a fixed 1.4 pF rather than each band's measured load. Partly
       closed.
   * - D11
     - The high band's wrong mode counts inside the valid window, so the
       logic never flags it.
     - blocking
     - Every lock-wait time-out restarts the oscillator, and a search that
       ends at the fastest code without a rising count is the wrong mode.
     - ``pll_ctrl`` restarts the oscillator on every lock-wait time-out, and
       judges as wrong mode a search that ends at code 0 below 256 with a
       count that rose by fewer than 8 from code 31 (STATUS bit 11). The
       logic bench models each band's wrong mode with the divider bench's
       counts at typ, slow and fast (202 to 251 in the high band, 389 to 544
       in the low band) in the cases wrong_mode_high_at_start,
       wrong_mode_low_at_start, wrong_mode_high_stays and
       wrong_mode_low_stays, and the review's free-running count of 225 in
       free_running_count_225: one restart cures it and locks, a second
       failure gives the fail state. Closed.
   * - D12
     - The clock crossing is not verified: a binary counter passes every
       check.
     - serious
     - A crossing case with per-bit delays and randomised samples, and a
       maximum delay on the crossing in the flow.
     - The logic bench delays each Gray bit on its own (0 to 1 ns) and takes
       at random any bit that changes within 150 ps before to 50 ps after
       the sampling edge, in every case, and checks every synchronised
       sample against the fb_half edges two clock edges earlier. Case
       crossing runs fb_half at 96 to 286 MHz with random, alternating and
       equal delays. Unit tests apply a binary counter and a missing
       synchroniser stage to a copy, and the case fails on both
       (``tests/test_logic_faults.py``). The flow bounds the crossing, Q4
       below. Closed.
   * - D13
     - The logic bench passes or fails on its start phase and leaves
       features unchecked.
     - serious
     - A continuous-phase close model, several start phases, the corners'
       tables, and a watchdog on every wait.
     - The bench's oscillator keeps its phase through the close and a
       tri-state detector pairs the edges. Every case runs at the typ, slow
       and fast tables (each generated by ``tb/oscillator_table.tcl`` from
       the oscillator and divider benches at that corner) with two start
       phases each, six in all. The search cases widen the step near code
       16 to at least three counts, and every code within two counts of the
       nearest is accepted elsewhere. New cases: researches_cleared_on_lock,
       restarted_cleared_on_lock, loss_counted_as_research, reset_release
       (nothing moves through the second edge, writes taken from the third)
       and count_window_edges (191, 192, 336, 337). Every wait has a limit
       and every case a time limit, which end it as a listed miss. Logic
       bench, ``make logic`` at commit db47706: 156 cases, 2076 checks, 0
       failed, 0 unknown outputs after reset. Closed.
   * - Q1
     - CI under 30 minutes can't be reached by the cuts named, since the
       oscillator, divider and start-up benches alone take about 9,400
       core-seconds.
     - serious
     - A measured budget of every bench against 14,400 core-seconds, with
       the cut each takes.
     - The CI script prints each run's time and the total. The CI run of
       commit b18c215 summed 26,385 core-seconds of benches and took 3187 s,
       against about 32,800 before (design notes, Bench work, with each
       bench's share). Open (ci_time in ``signoff/pending``).
   * - Q2
     - A reset pulse of 150 to 300 ps can't be had with the kit flip-flop,
       whose own reset path takes 379 ps at slow.
     - serious
     - The pulse is bounded where each side binds: at least twice the
       switches' turn-on at fast and at most 600 ps at slow.
     - Offset bench, extracted (signoff run of commit 4c551f5): with a
       nand2_2 into both RESET_B pins and no delay the switches' overlap is
       427, 611 and 303 ps at typ, slow and fast, against a turn-on of 18 to
       38 ps (pfd bench, schematic), so the lower bound holds, and 600 ps at
       slow is missed by 11 ps (reset_pulse in ``signoff/pending``). Open.
   * - Q3
     - A 0.5 mV feedthrough bound read at zero error fails a sound pump.
     - serious
     - The feedthrough is the within-cycle peak about the cycle's mean in the
       pump's own equilibrium, drift removed: a row at 0.6 V, printed at 0.3
       and 0.9 V, and the ±20 ps sign check a row at all three.
     - Pump bench, extracted (CI run of commit 0b1cf4c): row pump_step_sign
       met at every corner, row pump_feedthrough 0.527, 0.562 and 0.298 mV
       at typ, slow and fast, open at typ and slow.
   * - Q4
     - A false path on the synchroniser's first stage lets a Gray bit arrive
       a nanosecond late with every check clean.
     - serious
     - A maximum delay from each Gray flop to its first synchroniser flop,
       with the synchroniser kept through synthesis.
     - The flow's SDC gives the paths from the fb_half flops to the clk
       flops a maximum delay of 1 ns (clock latency left out, so that hold
       repair does not pad them), and the synchroniser flops carry
       ``keep``. The flow bench prints the crossing's worst slack and fails
       unless all 10 Gray bits are under the bound: 0.450 ns at slow and
       0.782 ns at fast (``signoff sim`` of the flow bench, sources of
       commit 0ed731d), row logic_crossing_slack. Only the phase flag's
       port keeps a false path. Closed.
   * - Q5
     - No item built the output buffer's CMOS levels.
     - serious
     - CMOS levels at 4.0 GHz at every corner, and at 7.5 GHz an analysis of
       FO4 at slow against the half period with three recorded attempts.
     - Open, the jitter and output buffer item (out_buffer_levels in
       ``signoff/pending``).

Review of the redesigned pump and the equilibrium start
-------------------------------------------------------

The redesigned PFD and pump and the loop's equilibrium start were reviewed
after they had landed, from one whole CI run on a clean clone (commit
f0de9d9), the pump and detector netlists, the loop, equilibrium and spur
tables of that run at every corner, the loop measure, and a hand model of
the loop held apart from the project. The last column gives the test or run
that covers each case and its state here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The first move of vctrl was its first excursion of more than 0.2 mV
       from its value at the step, so for any pump within the 0.5 mV
       feedthrough bound it read the pump's start-of-pulse dip, which comes
       some 300 ps after every reference edge whatever the step's sign. Rows
       lock_correction and pump_step_sign were missed on the dip alone.
     - blocking
     - The first move is read against the loop's own cycle: the first
       excursion of more than 0.2 mV of vctrl's half-period mean from its
       value one reference edge earlier, aligned on the actual edge spacing
       (3,980 ps at the step). The pump bench reads each stepped copy against
       the unstepped copy at the same code and level. The raw reading is
       printed beside it.
     - Unit tests of the loop measure and the pump measure: a periodic
       0.5 mV dip that moves with the stepped edge, for steps of both signs
       and twice as steep, reads the right sign, and a swapped pump, an early
       wrong-signed move of the stepped cycle alone and a table with no cycle
       before the step do not. Pump bench, extracted (signoff sim runs of
       commit 9c0b78f): pump_step_sign 1 at typ, slow and fast, every first
       move right at 313 to 356, 475 to 515 and 204 to 247 ps after the
       reference edge, where at slow the raw reading gives −1 at code 1 and
       vctrl 0.3 and 0.6 V.
   * - R2
     - The accumulator decks step at up to 50 ps, so a settled error
       scatters 0.59 to 1.07 ps rms about its trend, and 12-cycle slopes
       pass or fail the 0.05 and 0.1 ps-a-cycle bounds by chance.
     - blocking
     - Every slope over 30 cycles, judged only on a deck at a 5 ps step
       started from the coarse deck's state, the scatter printed and gated
       at 0.1 ps, and each run restarted at its error of no net charge.
     - Unit tests of the scatter, the 30-cycle fits and the rest estimate
       (``tests/test_rest.py``). Settle bench at typ (signoff sim, commit
       d091fb9): equilibrium scatter 0.060 ps against 0.50 ps on its coarse
       deck, settle row met. Spur bench at slow, ten samples (commit
       a2f10e7): eight pass with 0.060 to 0.094 ps, samples 3 and 9 fail
       at 0.102 and 0.127 ps on a still-settling curve. With the fine deck
       run on until its scatter passes too, all ten samples settle after 48
       to 60 fine cycles with 0.046 to 0.094 ps, and row reference_spur is
       met with −67.1 to −85.0 dBc (signoff sim, commit a961529 with that
       change, extracted). Closed.
   * - R6
     - The loop bench wrote its reference edges with six significant digits,
       so past 100 ns they were rounded to the picosecond: at typ an extra
       0.4 ps step at cycle 21 moved the fitted gain from 0.922 to 0.941. The
       state read at the window's start had the same limit.
     - lesser
     - Every time a bench writes into a deck passes through one formatter at
       the full precision of a double (``sim::time``).
     - Unit tests of deck times: an edge at 100,000.4 ps keeps its tenth of
       a picosecond in the loop's reference source and in both clock-point
       writers, and no bench formats a time to six digits. Closed.
   * - R3
     - At slow the tank was still settling when the 40-cycle window opened:
       its amplitude fell about 5 mV across the window with a tail of about
       48 ns, the frequency followed it at about −70 kHz per mV, and the
       model fitted the transistors with 1.24 times its loop gain (row
       model_agreement 23.6%).
     - serious
     - The tail is the Gm stage's tail gate, which the tank's start-up lifts
       by about 3.2 mV. The loop bench measures the lift on the oscillator
       alone and starts the gate below its operating point by it, warms up
       32 ns, prints the amplitude (the swing's rms over each reference
       cycle) and its drift before and across the window, and fails when it
       moves more than 0.02 mV a cycle before the step.
     - The split on the run's own waveforms and the attempts are in the
       design notes (Loop gain over the model at slow). Loop bench at slow
       with the gate started settled: model_agreement 4.96%, fitted gain
       1.028 (signoff sim, commit 979c839). Row model_agreement at every
       corner in CI.
   * - R4
     - CI's time table summed wall seconds while both configurations ran at
       once, so up to 16 ngspice runs shared 8 cores and the same work read
       26,385 or 35,743 seconds.
     - serious
     - Every ngspice run writes its own CPU time (the shell's ``times``)
       beside its log, and CI sums it by bench. The offset bench's 0.3 and
       0.9 V levels are a design run (``make offset-levels``).
     - Unit tests of the time table (a known sum, a garbled or missing
       entry fails). The bench-work table with every bench's CPU time is in
       the design notes (Bench work); ci_time stays open.
   * - R5
     - The design notes had grown to 2,200 lines retelling attempts run by
       run.
     - lesser
     - One short note a failure: what failed, the cause, the fix or each
       attempt in a line, and the run.
     - The notes are about 900 lines, with every attempt that the open list
       counts kept on its own line. Closed.
   * - R7
     - The slow high band crosses over at 2.13 MHz against the 2 MHz row, a
       6% margin.
     - lesser
     - No detector figure is taken one-sided: the model's gain is the slope
       through errors of −20, −10, +10 and +20 ps about the offset. The
       margin is written in the datasheet.
     - Row bandwidth_high at slow, model bench. Open to the pump's sources
       being revisited with the jitter estimate.
   * - R8
     - At slow transistors with fast passives the crossover falls below
       2 MHz in both bands.
     - serious
     - Not mended.
     - No bench run there; the open list's crossings item states it.
