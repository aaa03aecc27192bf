Design notes
============

Each note gives a failure met while the PLL was built, with the run that
showed it, its cause, and the fix or each recorded attempt. A note that
names no other run gives a design run (``tclsh benches/NAME.tcl --corner
C``) of its section's block bench on the schematic at typ, with no
mismatch.

Oscillator
----------

Tank values
~~~~~~~~~~~

- One multi-finger varactor had a Q near 20, because the kit's rfmode model
  puts 40 Ω on each gate. Single-finger instances in parallel give 30 to 45.
- The first AC run put the low mode at 4.8 GHz, from an overestimated
  gm_low. The section capacitances are solved from both measured modes.
- The transient frequency lay 2% above the AC one. The fixed capacitors are
  centred on the transient frequency.
- One varactor group reached only 1.3% below the preset, because the MOS
  varactor's C-V curve centres near 0.65 V. A second group, AC-coupled and
  biased 0.35 V below the tank, fills the bottom of the window.
- The reach above the preset was 0.87% at slow. The upper group grew from
  19 to 35 units a side in the high section, so Kvco is about twice the
  plan's (931, 973 and 804 MHz/V in the high band at typ, slow and fast)
  and the pump runs at its lowest codes.
- The gm_high tail was 0.868 mA at fast. A mirror ratio of 16 in place of
  16.5 gives 0.842 mA.

Reach and Kvco at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow-cold (ss, 1.14 V, −40 °C) the least reach above the preset is 1.29%
(low) and 1.23% (high), against the 1.5% that the bank search needs,
because the cold threshold moves the upper group's transition below the
preset. At fast-hot (ff, 1.14 V, 125 °C) the low band's Kvco is 409 MHz/V,
27% under typ, and the high band's LV peak is 1.60 V. Both are open.

Start-up window of gm_high and the LV peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 0.8 nH a half the high port was only 330 to 400 Ω, so gm_high started
with a ratio of 1.28 to 1.63 and swung 0.27 V at slow, and the LV devices
peaked at 1.56 V at fast. The tank is centred on vdd, so the LV peak is vdd
plus half the differential amplitude, which must stay under about 0.48 V at
fast. While the tail limits the swing, the amplitude over the start-up
ratio is 8/π over the pair's gm/Id whatever the coil, and the bias gives
59 µA at slow against 47.6 µA at fast. The attempts:

1. Coils of 1.2 nH (high) and 1.1 nH (low), each section scaled by the
   inverse of its coil, 75 fF of coupling. Ratio 2.05 to 2.64 (low) and
   1.55 to 1.93 (high) at slow, LV peak 1.57 V at fast.
2. An amplitude loop in each Gm cell taking up to 60% of the tail. It held
   0.45 V at fast but settled in 10 to 15 ns against the 2 ns code windows
   and fell to 0.26 and 0.31 V at slow, so it was withdrawn.
3. Tail legs switched by bank4 and bank3 (kept). Ratio 2.06 to 2.23 (low)
   and 2.02 to 2.13 (high) at slow, LV peak 1.53 and 1.64 V at fast.

The 1.5 V goal is still missed at fast. Holding 0.48 V would need about 12%
more gm per unit of tail current from the low pair and 60% more from the
high pair, which the high section's tuning range can't make room for. The
fix needs an amplitude loop that settles within a bank window, or a tank
common mode below vdd.

Bank switch transients
~~~~~~~~~~~~~~~~~~~~~~

A switch node turning off recharged through its weak pull-up for tens of
nanoseconds, which read as a code 0.1 to 0.2% slow and as a false 1.8 V of
oxide stress. The pull-downs are stronger, and the bench visits the codes
in chains that only turn bits on. A switch gate turning on lifted x and y
0.1 V above the tank crest. An rppd sized for 0.25 ns on each switch gate
cut the peak while bits switch at fast from 1.64 to 1.54 V (low band).

Oscillator bench readings
~~~~~~~~~~~~~~~~~~~~~~~~~

- The unwanted mode's ratio read 0, taken at a port resonance that does not
  show. It is the gm over the least port admittance near the other mode.
- An ideal 50 µA tail reference missed the bias cell's 59 µA at slow and
  47.6 µA at fast. The bench runs the bias cell.
- The trimmed AC sweep read zero impedance, because each code's reset
  cleared the AC currents. They are set after each reset.

Start-up bench
~~~~~~~~~~~~~~

- The low band read unsettled at slow after 514 cycles, because the lower
  varactor group's bias settles through about 40 kΩ. Settled means the
  last 40 cycle peaks spread by under 2% with halves agreeing to 1%.
- A sample took 4.0 to 4.8 minutes in CI, at 84% device load on the 2.5 ps
  step limit. The bench pauses ngspice every 20 cycles and stops when the
  test passes, in 79 to 92 s at typ and 147 to 200 s at slow. The
  amplitude then reads 5 to 8% low at slow and 10 to 16% high at fast.
- Pauses set by time moved the tank by 5.5 µV. Pauses by point count give
  the one-run waveform to the last digit.

Bias
----

Pump reference
~~~~~~~~~~~~~~

- The cell drew 2.9 µA when off, from the OTA pair's well on its source.
  The well goes to vdd (0.01 µA).
- The reference was 4% high from a 12 mV OTA offset. Loads of 1/4 µm and a
  2 µm pair cut it to 3.5 mV.
- The reference was 21.2 µA, from unlike PMOS drain voltages. Both are
  4 µm long and the resistor 59 µm (19.96 µA).

Output buffer
-------------

The cell couples both tank sections through cap_cmim into two CML stages
and drives each output with an inverter held at its trip point by a
resistor. The out_buffer bench runs the oscillator, bias cell and divider
buffer as the PLL connects them, at the 0.6 V preset.

First cuts stopped toggling at 7.5 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A CML stage into a DC-coupled chain with a latch stopped toggling, a chain
without the latch had a gain near one a stage, a PMOS-mirror converter
reached 0.5 V, and DC-coupled input pairs fell into triode. The first bench
also drove the cell with an ideal 0.8 to 1.2 V sine, while the oscillator
gives 0.33 to 0.81 V, so the bench now runs the oscillator cells.

Output levels miss 10% of the rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kept driver holds the duty (48.6 to 52.4% at the three corners and both
crossings) but not the levels. The worst cycle reaches 63.8 / 35.6% of VDD
at 7.5 GHz at typ, 61.0 / 38.3% at slow and 68.7 / 32.0% at fast, and
77.3 / 21.4, 72.9 / 26.0 and 84.3 / 15.7% at 4.0 GHz. Only the low band
at fast-hot reaches 10% of both rails (90.9 / 9.3%), and the high band at
slow-cold reaches 53.6 / 46.0%. The cell takes 4.41, 4.04 and 5.52 mW at
7.5 GHz at typ, slow and fast.

The cause is the kit inverter at 7.5 GHz. A ring of 2 µm inverters gives a
fanout-1 delay of 24.0 ps at typ and 33.5 ps at slow, so half a period
(66.7 ps) is two delays at slow, and a self-biased inverter's gain there is
0.93 at fanout 1 and 0.56 at fanout 2 at typ (0.70 and 0.46 at slow, AC
run). The attempts with inverter chains after the CML stages:

1. One AC-coupled self-biased inverter, then DC-coupled ones of 3.5, 6 and
   11 µm (cell deck, ideal sine): every output stayed at a rail at typ,
   slow and slow-cold.
2. The first two AC-coupled (same deck): 1% to 44% of VDD at typ, and a
   1 µm latch between the chains stopped them.
3. Eight AC-coupled inverters tapered 1.3 a stage from 3 to 18 µm (bench,
   0.8 nH oscillator): 103.6% and −2.4% in the low band at typ, but a duty
   of 46.4 to 67.0% at slow, and the high band dropped pulses from the
   third stage on.
4. The same chain with the present oscillator: 93.7% and 12.4% at 7.5 GHz
   at typ with a duty of 43.6 to 62.8%, and no whole cycle at slow.

CML loads of about 720 Ω lifted the low band to 91.2% and 4.8% at typ but
left slow at 74.7% and 19.8%, so they were not kept. An ideal rail-to-rail
square wave into five tapered inverters stops at slow. The levels at
7.5 GHz need more than a tapered chain on this process.

Loop filter
-----------

C1 over the whole C2 of 16
~~~~~~~~~~~~~~~~~~~~~~~~~~

The varactors load vctrl with 1.23 to 1.55 pF, not the 0.5 pF first
assumed, so with C2 at 1.6 pF C1 over the whole C2 was 16, not 25. The
re-sized oscillator loads vctrl with 1.003, 0.888 and 1.111 pF at typ, slow
and fast, and C2 is a 25.8 µm square of cap_cmim (1.00, 1.10 and 0.90 pF),
which moves against the varactors. C1 over C2 and the load is 24.4, 27.0
and 21.9 (28.7 at slow-cold).

Phase detector and charge pump
------------------------------

The pump was redesigned after the review of the drawn blocks (findings D1
to D5 of the design review). The notes come from the pfd, charge_pump and
offset benches on the schematic, unless they name a run of the drawn
blocks. The offset bench reads the offset as the loop sees it, the error at
which a cycle's net charge into the filter is zero.

Offset of the earlier pump set by a trim device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pump's extracted offset at code 1 was centred by a 19 µm NMOS on
vctrl (+4.08, −4.82 and +0.35 ps at typ, slow and fast), which dipped vctrl
every cycle. The redesign removed it with the unlike drivers and the code 2
to 7 groups. About 14 ps of the 25 to 30 ps between its drawn and schematic
offsets came from 233 fF and 152 fF of wiring on sp and sn.

Up/down mismatch of 0.6% with one switch pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both current groups shared one switch pair. Each group has its own pair at
one switch finger for four source fingers, as the replica has, and the
mismatch is 0.07% at 0.6 V (0.22% over 0.3 to 0.9 V at typ).

Complements 10 to 47 ps apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With one inv_2 a flop output and a cross-coupled inv_1 pair, the two edges
of a steering pair crossed 10 to 47 ps apart. A weaker latch barely aligns
them and one four times stronger did not flip, so the latch is as strong as
both drivers of a node together.

Lead of Q_N over Q
~~~~~~~~~~~~~~~~~~

With inv_4 drivers and an inv_4 latch the offset at code 1 and 0.6 V was
−37.2, −52.7 and −28.3 ps at typ, slow and fast. The kit flip-flop makes
Q_N one inverter before Q, and the PMOS and NMOS output switches come from
opposite outputs, so dn turned off 22 ps before up at typ, 2.8 fC of the
5.2 fC a cycle. Each node is now driven by an inv_2 from one flop output and
a buf_2 from the other, so both nodes of a pair sit one stage after Q on
average. The offset is −2.1, +0.2 and −0.1 ps and the switch turn-on 26, 38
and 18 ps. An inv_2 latch gave −15.6 ps and inv_4 and buf_4 drivers
−18.3 ps, so the latch must match the two drivers of a node.

vctrl excursion within a cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the pump's own equilibrium at code 1 and 0.6 V vctrl dipped 1.0 mV
(pump bench) against the 0.5 mV row, and on the drawn blocks it dips 0.607,
0.629 and 0.378 mV at typ, slow and fast (pump bench, ``signoff sim`` runs
of commit 0396d67 with the nand2_2 reset, extracted). Both switches of a
pair pass mid-rail together at each pulse's start, so sn falls about 100 mV
and sp rises about 40 mV, and their recovery, about 2.4 fC, is drawn from
vctrl. The saturated NMOS switch lets sn follow the lower gate. The charge
scales with the capacitance of sp and sn, mostly the source arrays' drains.
The attempts (pump bench at code 1):

1. The first redesign: 2.76 mV at typ.
2. inv_4 and buf_4 drivers with an inv_8 latch: 1.00 mV.
3. Cross-coupled nor2 (up) and nand2 (dn) gates to move the crossings:
   1.53 mV with −20 ps of offset.
4. An NMOS cascode (10 µm on the base group, 4 µm on icp0 and the replica):
   0.60, 0.45 and 0.55 mV at typ, slow and fast, but both devices in triode,
   the code 1 current down from 127.1, 105.3 and 154.6 µA to 90.3, 85.6 and
   99.2 µA, mismatch times the reset pulse 3.45 to 4.24 ps against 2.5 ps,
   and −6.55 ps of offset at slow. It does not fit the window at slow, where
   the PMOS source has 0.167 V at vctrl 0.9 V against its 0.173 V
   saturation voltage and the NMOS source 0.195 V at 0.3 V against 0.190 V
   (DC runs), and no gate voltage from 0.50 to 0.75 V held both devices in
   saturation.

Excursion at vctrl 0.3 / 0.6 / 0.9 V at typ, slow and fast of each further
change (runs at commit 36f374b):

- Before: 0.63 / 1.06 / 1.47, 0.51 / 0.91 / 1.38, 0.65 / 0.97 / 1.35 mV.
- NMOS cascode: 0.70 / 0.60 / 0.58, 0.62 / 0.45 / 0.58, 0.87 / 0.55 /
  0.43 mV.
- Sources half as long and wide: 0.59 / 0.81 / 1.21, 0.50 / 0.68 / 1.10 mV.
- Sources a quarter as long and wide: 0.70 / 0.29 / 0.99, 0.52 / 0.30 /
  0.91, 0.93 / 0.19 / 0.88 mV.
- NMOS switches three times as wide: 0.78 / 1.60 / 1.83, 0.69 / 1.51 /
  1.76 mV.
- 30 fF more on sn and 12 fF on sn0: 0.41 / 0.73 / 1.49 mV at slow.

The quarter-size sources keep W/L and cut the capacitance on sp and sn to
about a quarter. On the schematic the ±20 ps steps take the error's sign at
every corner and vdum settles in 28, 50 and 15 ns instead of 54, 76 and
39 ns, but their area is a sixteenth, so random mismatch is about four times
and flicker noise 12 dB higher, which the pump bench does not simulate.
Drawn, they gave 0.388, 0.394 and 0.209 mV (``signoff sim``), but the
+20 ps step at 0.9 V first moved vctrl down at slow, and no signoff run of
the drawn PFD and pump was made with them, so the drawing was not kept.
They are the next step.

Offset of the drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing of the redesigned pump gave +8.35, +12.29 and +7.24 ps
at code 1 and 0.6 V at typ, slow and fast (signoff run, extracted). Runs
with one part of the extraction each put +9.0 ps of it on the pump, and
without the wiring of the four switch gate lines it was −0.7 ps. Each line
carried 28 to 30 fF, 14 fF of it to its complement, which slowed the
drivers' edges. inv_4 and buf_4 drivers with an inv_8 latch, and gate
lines redrawn apart on Metal5 at 10.1 to 11.1 fF, brought it to +0.33,
+1.22 and +0.94 ps at code 1 and +1.14, +2.68 and +1.45 ps at code 0 with
the nand2_2 reset (signoff run of commit 4c551f5). At 0.9 V it reaches
+36 ps at code 0 and slow, where the dummy node sits 16 mV below vctrl.

Reset pulse at slow
~~~~~~~~~~~~~~~~~~~

With the x4 drivers the overlap of both output switches in lock was 452, 646
and 320 ps at typ, slow and fast (offset bench, CI signoff run of commit
0b1cf4c, extracted), against at most 600 ps at slow, with a nand2_1 and an
inv_1 and inv_2 delay into both RESET_B pins. Most of the pulse is the kit
flip-flop's own reset path. At slow Q fell 421 ps after RESET_B (schematic,
nand2_1 alone), because RESET_B turns on a 0.42 µm PMOS that pulls the
master latch up against the NMOS path it is turning off. The attempts give
the later input's pulse in the aligned case of the pfd bench at slow, or of
its deck with the named change, unless the drawn blocks are named:

- nand2_1 with inv_1 and inv_2 (before): 573 ps.
- nand2_1 alone: 546 ps.
- or2_1 or or2_2 from both Q_N: 548 and 564 ps.
- nand2_2 alone (kept): 501 ps, and 560 ps with 9 fF on rst_b.
- Two nand2_2, 11 fF on rst_b and 1 fF more on each Q: 553 ps.
- nor2_1 from both Q_N and an inv_4, 9 fF on rst_b: 613 ps.
- dfrbp_1 or dfrbp_2 flops with the nand2_2 and drawn loads: 605 and 561 ps.
- An inv_2 and inv_4 delay, drawn blocks: 654 ps.
- dfrbp_2 flops, drawn blocks (commit 36d358b): 401.7, 569.1 and 287.6 ps,
  but the offset at code 1 and 0.6 V moved to −4.97, −0.70 and −3.88 ps,
  because their stronger outputs upset the balance of Q and Q_N.

The kept nand2_2 gives 427.1, 610.5 and 302.7 ps on the drawn blocks
(offset bench, signoff run of commit 4c551f5), so slow misses by 10.5 ps,
while twice the 17.7 ps switch turn-on at fast holds.

Dummy-node buffer and replica
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The class-AB dummy buffer has 10 µA tails and a four-times output stage. Its
loop gain is about 26 dB at 0.6 V and 7 to 24 dB at the ends of the range,
because the sources' current moves about 35% a volt with drain voltage, so
vdum sits +6.3, −2.8 and −11.8 mV from vctrl at 0.3, 0.6 and 0.9 V and
takes 34 to 55 ns to come within 0.1 mV after a kick, against one
reference cycle. The error is nearly the same at codes 0 and 1, so most of
it is the buffer's own offset from its fold mirrors. On the drawn blocks
vdum takes 54 to 82 ns and sits 1.4 to 4.3 mV below vctrl at 0.6 V (pump
bench, CI signoff run of commit 0b1cf4c, extracted). The replica loop has
72 to 74 dB of gain, a unity-gain frequency of 7.5 to 14.8 MHz and 53 to
61° of margin at slow, typ and fast (AC run at 0.6 V).

Two-stage dummy buffer
~~~~~~~~~~~~~~~~~~~~~~

Three two-stage buffers, the input pairs and diode loads kept ahead of a
class-AB output, were tried in decks built like the pump bench's DC and
step decks (code 1, steps 100 ns apart). None was kept:

1. Mirrors into two high-impedance nodes, a floating pair biasing the
   output, Miller capacitors from vdum: −2.62, −1.21 and +1.24 mV at 0.3,
   0.6 and 0.9 V at typ, from cross mirrors whose drains sat 0.2 to 0.3 V off
   their diodes.
2. A cascode on each cross mirror: −0.19, −0.16 and −0.15 mV, but 22, 31
   and 17 ns to settle, with 39° of margin at 61 MHz (AC run), the 0.15 pF
   Miller capacitors being small beside the output gates.
3. 16 kΩ in series with each Miller capacitor and a 14 × 14 µm dummy
   capacitor: 70°, 82° and 43° of margin, and in the pump bench −0.13 mV
   and 31.6 ns at typ and −0.25 mV and 42.6 ns at slow. With vbp held the
   step settled in 11.6 ns, so the tail is the replica loop moving vbp.
   vdum's excursion rose from 2.3 to 6.6 mV.

The next step is a replica loop whose vbp barely moves after a vctrl step,
or a buffer that stays under about 300 Ω up to the replica's bandwidth.

Pump bench runs
~~~~~~~~~~~~~~~

- Code 0 gives 90.8 µA, not the earlier 98 µA, because the narrow NMOS
  switch holds sn near 0.35 V. The loop uses the measured currents.
- Slow transients stopped on a 1e-24 s step, from a zero-volt ammeter and
  from clock edges beside other breakpoints. The current is read across a
  1 Ω route, and breakpoints closer than 0.1 ps merge.
- Copies in one deck cut each other's steps (18 copies of five cycles took
  941 s, one copy of seven 9 s), so each copy runs in its own deck.

Divider
-------

The prescaler and divider benches drive both tank sections with the swing,
share and phase that the oscillator gives at the corner. One-off decks run
the div_buffer, prescaler and two 2/3 cells with the same stand-in.

TSPC prescaler at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The TSPC ÷2 was sized with an ideal clock of 20 ps edges at slow, against
the 8.07 GHz that 7.69 GHz + 5% needs. The attempts:

1. Baseline sizes (0.5 to 1.5 µm, one finger): 5.56 GHz.
2. A width search with one finger: 7.55 GHz.
3. Multi-finger devices and a second search: 8.13 GHz.

With the real div_buffer the chain miscounted every input above 4.4 GHz
even at typ (count_errors 26). The high section swings about ±0.23 V a
node and a kit inverter has a gain near one at 7.7 GHz, so no full-rate
converter gave more than 0.97 V (six variants up to 2.75 mA), while the
TSPC needs a low level under 0.2 V and edges near 20 ps. The prescaler is a
CML ÷2, whose latches divide up to 8.3 GHz at slow.

Buffer swing from the tank
~~~~~~~~~~~~~~~~~~~~~~~~~~

- The benches first drove one section with 0.16 to 0.23 V a side and an
  ideal bias, while the oscillator gives 0.149 V at slow and 0.102 V at
  slow-cold in the high band at code 31. The divider bench now runs the
  oscillator first and drives both sections behind 180 Ω.
- The AC-coupled div_buffer lost about 30% at its input, and one stage had
  a gain near one at 8 GHz. The pairs sit on the tank directly, and a
  second stage lifts the clock at 8.1 GHz from 0.224 to 0.278 V at slow.

Half-rate converter at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the oscillator's swing the prescaler was right only up to 5.0 GHz at
slow (chain_fmax_mhz 4400) and at no input at slow-cold, although its
latches divided to 8.3 GHz, because at slow an inverter has a gain near one
at 4 GHz and the slave latch swings 0.3 to 0.4 V. The attempts (one-off
decks at slow and 8.1 GHz):

1. AC-coupled self-biased inverters with a weak cross-coupled pair: the
   pair held its state.
2. PMOS inputs DC-coupled into an NMOS mirror: 0.03 to 0.07 V at slow-cold.
3. A CML stage with 2 kΩ loads into an AC-coupled inverter: 0.50 V.
4. An NMOS pair into cross-coupled PMOS loads: stuck low or held.

The converter is four AC-coupled common-source NMOS stages biased from the
latch's replica (0.30 to 0.91 V at slow), then a tapered inverter chain.

Prescaler power over its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The common-source stages draw current at all times, so the prescaler took
3.36 mW at 7.5 GHz at typ (divider bench), against 2.5 mW. The cuts, at
slow and 8.1 GHz:

1. 4 µm stages on 2.6 kΩ in place of 6 µm on 1.8 kΩ (kept): 0.26 mA less,
   still dividing (prescaler bench).
2. 3 µm stages on 3.5 kΩ: another 0.21 mA, but it miscounted (one-off deck).

It draws 3.34 mW at typ now. Open.

Latches slipping at 8.1 GHz at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The chain at N = 30 miscounted at 8.1 GHz at slow and slow-cold
(over_8100_errors 7), because the latches slipped on 0.22 V of clock behind
54 fF. Capacitors of 120 fF give 0.25 V, and the chain is right to 8.1 GHz
at slow. At slow-cold it still stopped at 7688 MHz, and more buffer current
(32 to 65 µA) did not move it.

Clock duty of the first 2/3 cell at slow-cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each inverter of the taper bends the duty by 3 to 6%, and at slow-cold the
prescaler output fell to a duty of 0.31, too short for div23_fast, while a
duty near 0.7 at slow also miscounts. Of the MFN / MDN widths tried (one-off
decks), 2 / 10, 2 / 8 and 2 / 7 µm miscounted at slow-cold (0.31 to 0.38),
1.4 / 10 and 1.4 / 6 µm at slow (0.68 and 0.72), and 1.8 / 8, 1.7 / 8 and
1.6 / 8 µm divided at both (0.41 to 0.49 at slow-cold, 0.52 to 0.62 at
slow). 1.7 / 8 µm is kept (0.45 and 0.56), and the
divider bench divides cleanly to 8100 MHz at slow-cold and slow and
8600 MHz at typ and fast.

Wrong mode of the high band counted inside the valid window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's first wrong-mode windows held fewer than two fb_half edges and
read 0, so the cases run 16 ns and count fb. In the high band's wrong mode
the buffer reads section B, which carries only 6% of the swing (0.013 V a
side at typ), so the prescaler runs free.
At 3.5 and 4.4 GHz the count is 229 to 230 at typ, 202 at slow, 250 to 252
at fast and 211 to 212 at slow-cold, inside 192 to 336 (divider bench,
wrong_counts_in_window 2 at every corner). The attempts to hold the latches
without a clock (one-off decks at typ and slow):

1. Hold clock devices of 8 µm against 6 µm sense devices: still free near
   5.25 GHz of input, which counts 336 at N = 16.
2. 12 µm: the small input divided right, but the chain ran at 1.9 GHz
   instead of 4.05 GHz at slow.

Open. A buffer that reads both sections in every band, or an amplitude
check that holds the prescaler on a small clock, would remove it.

Divider cells and convergence
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- N = 30 gave 32, because the second cell's modulus pulse ended after the
  first cell's next sampling edge. Every 2/3 cell retimes mod_out with a
  latch, and the first is the faster div23_fast.
- The first CML prescaler had no inversion around its loop. The master's
  sense drains were swapped.
- Each CML latch followed the clock with a hold gain near one. Loads of
  1.6 kΩ and a wider cross-coupled pair give above two at slow.
- The 4 µm buffer pair left its tail at 0.09 V. A 10 µm pair on 2/0.25 µm
  tail units fixed it.
- Floating TSPC nodes gave no operating point. Weak pull-ups and a
  pull-down give every clock a low DC level, and three chained cells
  converge by source stepping.
- With p = 0 the chain had no operating point at slow, so each case starts
  from a 0.3 ns supply ramp and counts from 8 ns.

Control logic
-------------

Logic bench cases
~~~~~~~~~~~~~~~~~

- Writes in the first two clk cycles after rst_n rose were lost, because
  the reset is released through two flip-flops. Writes are taken from the
  third rising edge.
- rst_n held low from time zero gives no reset edge in simulation, so the
  feedback count stayed unknown. The bench drives a real reset edge.
- The re-sized oscillator's high band steps only 0.19% from code 16 to 17,
  so the between-codes case failed twice. It takes the first code at or
  below 16 whose slower neighbour lies more than two counts away (18 cases
  pass, RTL in Icarus).

High band's wrong mode inside the valid window (finding D11)
   The prescaler runs free in the high band's wrong mode and counts 202 to
   251 over the corners (divider bench), so the search ran to code 0 and the
   lock-wait time-out searched again on the same oscillator until the fail
   state. Every lock-wait time-out now restarts the oscillator, and a search
   that ends at code 0 below 256 with a count that rose by fewer than 8 from
   code 31 is judged wrong mode. The bank spans more than 9% (at least 23
   counts) at every corner, against at most 2 counts of drift in the
   divider's free-running counts. The cases of both bands' wrong modes, with
   the divider's counts at each corner, lock after one restart (logic bench).

Lock sum taken against 128 after the windows were shortened
   The first bench run of the 64-cycle windows never locked: every window
   read S = −64, because the sum still subtracted 128. The sum now subtracts
   the window length itself (logic bench, case lock_low_from_reset).

Gray count too slow for fb_half at slow
   With the count kept in Gray code, its increment (Gray to binary, add,
   binary to Gray) left 65 ps of setup slack at 3.5 ns at the slow Liberty
   corner (flow bench, design run). The count is now binary, with a Gray copy
   registered from the next value, and the worst setup slack of the block is
   0.450 ns at slow, on the crossing.

Hold repair padded the Gray bits
   With the crossing's maximum and minimum delays timed from the clock
   trees, the minimum delay of 0 asked each bit to arrive after the capture
   clock's latency, and hold repair put a 0.64 ns delay cell on one bit,
   which then missed the 1 ns bound by 0.19 ns. Both bounds now leave the
   clock latency out (flow bench, design runs).

Search cases that passed on the count's rounding
   The bench took the code nearest 256 at the preset, with either neighbour
   within one count of a tie. A count carries one either way, so a search
   can stop one code early where that code's count lies within a count
   below 256: a run stopped at code 25 (255.3 counts) against 24 or 23 at
   fast. The bench now accepts every code within two counts of the nearest
   code's distance, and the search cases widen the step near code 16 to at
   least three counts, so that they still have one answer.

Lock time with little margin (finding D9)
   Three 1.024 µs windows gave 3.096 µs only when the loop settled within
   window 1, and the settle bench needed 1.23 µs at slow, so a flag in
   window 2 gave 4.12 µs. The windows are now 64 logic cycles. A loop railed
   0.2% off walks 16 ps a logic cycle, 2048 ps over two windows, more than
   the 800 ps between the edges of a 400 ps phase window, so it still never
   locks, and 32 cycles would be the shortest such window. The model gives
   2.072 µs at typ, slow and fast, from the searched and the worst preset of
   both bands (model bench, signoff sim runs at commit e56d451).

Lock rule cases with fb_half on clk's edge
   Where fb_half rises with clk, the synchroniser takes the edge in flight at
   random and the sum reads one high or low, so a sum held at −2 could read
   −3 or −1. The cases of the lock rule's edges drop one halver toggle first
   where needed, so that fb_half rises with clk's falling edge. Case
   true_lock_1000_windows runs in both alignments.

Closed loop
-----------

The loop bench runs 40 reference cycles at 7.5 GHz with a 20 ps phase step.
These notes come from the first loops, with every block on the schematic.

Loop deck failures
~~~~~~~~~~~~~~~~~~

- ngspice crashed on an ``.ic`` while a stand-in left a node with only a
  current source. Every such node has a resistive path.
- The first fb edge came before any reference edge, so dn held vctrl down
  to 0.29 V. The reference has an edge on every fb edge from the start.
- The operating point came out with dn high, since the kit flip-flops are
  bistable. The detector starts with both flops cleared.
- The first window cycle counted from an fb edge while the tank still grew.
  The window starts at the second fb edge after 4 ns.
- The kit buffers at the detector inputs were wired output first (X, A,
  VDD, VSS), so fb read a 2 ns period. They follow the kit's port order.
- The whole PLL had no operating point at slow and fast. Every node has
  10 GΩ to ground (``rshunt=1e10``), 0.1 nA a volt, where 1e12 Ω, gmin
  stepping and 50 source steps did not converge.

Lock point of the whole PLL
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The oscillator alone and the whole PLL run 2.6e-4 to 6e-4 apart at one
  vctrl, from the divider's fast edges. The search corrects vctrl once from
  the whole PLL's held feedback period.
- Codes read 1.2 ns after a code change were off (code 15 of the high band
  read 7498.4 and 7519.1 MHz against 7518.8 MHz). Each point starts from
  its own operating point and is read from 2.5 to 5 ns.
- The held period fitted from 5 ns was 6e-4 short while the tank settled,
  which set the lock point 2 mV low. Fitted from 9 ns it is good to 1e-4.

Static phase offset of 15 ps on the first loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every block on transistors (loop bench, signoff run at typ) the loop
settled 15 ps
early, with the last five cycles at 15.1 ps, and the charge_pump bench at
code 0 gave −15.6 ps with only 0.8% of mismatch. The cause was the lead of
Q_N over Q. The short detector run also gave +13.4 ps against −16.3 ps in
place, because the fb edge takes 69 ps and the reference 24 ps, so both
detector inputs pass matched kit buffers.

High band bandwidth of 1.79 MHz at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The high band has 628 MHz/V at its slow lock point, so at pump code 0 the
model bench gave 1.79 MHz against the 2 MHz row. The high band runs at code
1 from reset, which gives 2.36 MHz at slow with 63.9 to 66.7° (model).

Detector run off the loop's rest
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step was placed from the offset of a short detector run, which missed
where the loop rests:

- At the short run's offset (−0.4 ps at slow) instead of the one in place
  (−41 ps) the first errors were 54 and 34 ps at slow and fast and no cycle
  was held (``signoff sim``).
- The run read its second cycle, while the pump settles for about 25 cycles
  (+0.9 to −15.8 ps at slow). It lasts 28 cycles and averages the last two.
- The settled offset at slow moved from −15.5 to −26.2 ps as the step limit
  rose from 3.3 to 50 ps. The run is limited to 10 ps.
- The held runs read ref and fb ahead of the detector buffers. Read at the
  detector inputs, with all 48 pump nodes started settled, the offset in
  place is −17.5 ps at slow, against −41.4 ps.

Window start from the settled detector offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pump settled, the pre-window edges sit at the detector run's
offset and the held run in place is dropped. All 40 cycles are held at slow
and typ within 0.44 ps of lock before the window, and the bench is about
140 s shorter (1039 against 1178 s at slow, 1036 against 1309 s at typ,
design runs, code 16). At typ the loop settled 3.9 ps from the detector
offset and the model missed by 43.9%, and at fast by 31.1%. The detector
run's held vctrl and feedback driver were the differences left, and the
equilibrium start replaced the run.

Loop bench measures
~~~~~~~~~~~~~~~~~~~

- The even-odd difference read −0.50 ps at slow against 0.3 ps while the
  last ten errors fell about 0.8 ps a cycle. With a quadratic trend removed
  it is 0.005 ps (CI run at slow), so the figure showed the drift.
- The detector run set its fb edges against a fixed 70 ps lead for the
  feedback inverter, whose delay is 86.7, 62.3 and 42.6 ps at slow, typ and
  fast, so at fast the model bench stopped on its guard (CI run). A
  three-cycle run measures the lead at the corner first.
- vctrl carries about ±1 mV at twice the tank frequency, so its first
  0.2 mV move came 2 ns before the first edge pair with the ripple's sign
  (``signoff sim``). vctrl and vzero are read through a mean over half an
  oscillator period.

vctrl's first move against the error at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Read through the half-period mean, vctrl first moved down by 1.5 to 2.9 mV,
although fb came
19 to 20 ps late and the first two cycles netted +2.6 to +4.4 fC (CI signoff
run of commit 8a4b4bc). As up_b fell, the 20 µm PMOS switch drew about 7 fC
from vctrl through its gate before any up current flowed. The attempts
(three-cycle runs at typ, cells edited in a copy of the netlist):

1. dn through an inv_2 beside an inv_1: +1 for both step signs.
2. Half-width compensating devices driven from up_b and dn: 55 to 80 ps
   late, first move −1, dips of 2.1 to 4.4 mV.
3. The same driven from up through a kit buffer and from dn_b: as 2.
4. Complements made inside the pump through a pass gate: one sign for both.
5. The same with a cross-coupled inverter pair: one sign for both.
6. Four drives from each Q through a kit inverter and a buffer, with
   compensating devices: down for both signs, dips of 2.5 to 4.7 mV.

The redesigned pump's narrow switches and half-width partners fixed it
(Phase detector and charge pump).

Loop on the drawn blocks
------------------------

These notes come from the loop, model, settle and spur benches with the PFD
and pump extracted.

Step outside the hold window at typ
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI signoff run of commit f678e8d the detector run's offset, taken
with vctrl held, lay 8 to 12 ps from where the loop settled, so at typ the
first error after the step was 32.0 ps and no cycle was held, and at slow
the error rose from 11.7 to 21.0 ps as the dummy node settled. A free loop
from the preset needs several hundred cycles to rest. The fix is the
equilibrium start, in which the drawn PFD and pump, window, bias and filter
run against the fitted phase accumulator with vctrl free until the error
moves under 0.05 ps and vzero under 2 µV a cycle over 12 cycles, and their
195 nodes start the whole PLL. In ``signoff sim`` runs of commit 3505701 all
40 cycles are held at typ, slow and fast, the drift before the step is
+0.084, −0.012 and +0.044 ps a cycle, the first errors 20.33, 21.49 and
20.06 ps, the last five 0.33, 0.33 and 2.23 ps, and the first two cycles net
+5.15, +4.04 and +6.56 fC. vctrl still first moves down, by 0.31, 0.31 and
0.49 mV 180 to 400 ps after the reference edge, which is the pump's dip
(vctrl excursion within a cycle), so row lock_correction stays open.

Varactor charge at the tank's start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first equilibrium start at typ failed its drift check at −0.219 ps a
cycle (``signoff sim``), because the growing swing pushes varactor charge
onto vctrl. The held run opens the pump and measures that charge (5.3, 4.1
and 5.9 fC at typ, slow and fast), and vctrl starts low by it. At fast
about 30 nA still enters vctrl from 12 ns on, likely the varactors' gate
current, which was not measured and which the equilibrium does not carry.

Model detector gain
~~~~~~~~~~~~~~~~~~~

The model took the pump's DC current as the detector gain, but the drawn
blocks put 0.936, 0.938 and 0.987 of it on vctrl at typ, slow and fast
(pump bench, CI run of commit 0b1cf4c, extracted). The model reads
``detector_gain`` for each band in every figure, and a parameters file
without it fails. The slow high band then crosses at 2.11 MHz. With Kvco
20% under it would be 1.72 MHz, and R raised from 5.9 to about 7.1 kΩ would
bring it back to 2.0 MHz with 66.5° of margin.

Lock time at the worst preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock time read 3.096 µs, the earliest the lock rule gives, for the
preset that one search left. The search leaves the preset within half a
bank step and Kvco may lie 20% under, so the model also takes half a bank
step over 0.8 either side (``lock_time_worst_preset_BAND_us``), and
``lock_time_us`` is the later. The worst preset is 0.28 / 0.50% at typ,
0.41 / 0.625% at slow and 0.34 / 0.54% at fast, and the lock time stays
3.096 µs, also with Kvco 20% under (model on the parameters of a
``signoff sim`` run of the model bench). Of preset errors of 1.0 to 2.5%,
the lock time first rises at 2.0% in the slow high band (4.12 µs) and at
2.5% in the fast high band, about three times the worst preset.

Loop gain over the model at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop gain fitted to the transistors at slow is 1.236 times the model's
(row model_agreement 23.6%, CI run of commit b18c215, extracted), and 1.178
(17.8%) in a ``signoff sim`` run of commit 0bdc617. Design runs on that
run's netlists ruled out:

- The charge. The first two cycles net 3.92 fC and the model's pump 3.98 fC.
- The model's start, within 4 µV of its own rest.
- The static Kvco. Held runs of the whole PLL 25 mV either side of the lock
  point give 621 MHz/V, within 1.3% of the oscillator's 628.6 MHz/V.
- The vctrl load. A load of zero brings the fit only to 1.13.

The fit reaches 1.0 with Kvco, R or the pump current about 17% higher. The
detector, pump and filter against the phase accumulator fit 1.10 (at a
50 ps step, coarse for this), so about half the excess lies in that path
and half in the whole PLL, where the oscillator's response to a moving
vctrl is the remaining suspect. A held run with a 10 mV, 4 ns pulse on
vctrl was started and not finished.

The cause is the tank's amplitude, which was still settling when the window
opened. In a ``signoff sim`` run at slow (commit 9c0b78f, extracted PFD and
pump, fitted gain 1.242) the amplitude fell from 622.8 to 617.9 mV peak
across the window with a tail of about 48 ns. A fit of each fb period's
frequency on that run's own waveforms gives 657 MHz/V against vctrl and
−70.5 kHz per mV against the amplitude, with 13 kHz rms left, where vctrl
alone gives 611 MHz/V and 109 kHz rms. The tail is gm_high's tail gate, on
its 0.2 pF capacitor fed from the bias diode through the enable switch: the
tank's start-up lifts it 3.2 mV through the tail device, and it relaxes
with 42 ns (oscillator alone at slow, code 16, vctrl 0.634 V, 160 ns,
design run). The loop bench now runs the oscillator alone for 25 ns at the
loop's code and vctrl, fits the gate's lift, and starts the gate below its
operating point by that lift, corrected once by a second run from that
start. Attempts:

1. Gate started 3.20 mV low, warm-up 20 ns: the window's amplitude moved
   +0.05 mV in 40 cycles and the model fitted 1.028 (model_agreement
   4.96%), but the amplitude (rms) still rose 0.071 mV a cycle over the
   last four cycles before the step (``signoff sim`` at slow, commit
   979c839, read again over whole oscillator periods).
2. Start corrected by the second run (3.15 mV low), warm-up 20 ns: the
   gate held within 0.01 mV, but the output buffer's bias (ib_outbuf)
   settled from 406.1 to 404.9 mV with about 7 ns and the amplitude rose
   0.064 mV a cycle over the last four cycles before the step (whole-PLL
   design run of the first 40 ns at slow, commit bf4fcbe).
3. Warm-up of 32 ns: the amplitude moved +0.008 and +0.000 mV a cycle
   before the step at slow and fast and the model agreed within 7.2% and
   3.4% (``signoff sim``, commit cd10e3f), and in the CI run of commit
   ff9ec06 +0.005, +0.009 and +0.002 mV a cycle and 3.3%, 11.3% and 5.2%
   at typ, slow and fast (fitted gain 1.016, 1.113 and 1.052).

Drift before the step near its bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of commit ff9ec06 the cycles before the step moved +0.072,
+0.016 and +0.099 ps a cycle at typ, slow and fast, against the bench's
0.1, where the equilibrium at a 50 ps step had left +0.039 to +0.071
(``signoff sim`` runs of commits bf4fcbe and cd10e3f). The fine equilibrium
deck stops once its 30-cycle slope falls under 0.05 ps a cycle, and every
fine deck so far stopped while still moving +0.02 to +0.05 ps a cycle
toward a rest 2 to 4 ps from the coarse deck's (slow: coarse −2.09 ps, fine
+1.80 ps), so the whole PLL starts on that slope. Not mended: a fine deck
that starts at the coarse deck's estimate of its own rest, or runs until
its slope has stopped falling, is the next step.

Spur from each sample's equilibrium
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every spur sample failed the bench's settling check in the CI run of commit
f678e8d, moving 5.7 to 8.5 ps, because 28 held cycles left the dummy node
moving, and with 56 two samples still moved 4.9 and 5.3 ps from a held
offset 13 ps off the free loop's. Each sample now runs the equilibrium deck
with nothing held, reads the spur over the next 12 cycles, and fails if its
error moves over 0.1 ps a cycle. In a ``signoff sim`` run at slow with ten
samples (commit 12e2ef6, extracted) every sample passed (−0.030 to
+0.096 ps a cycle), with the spur at 250 MHz at −87.3 to −67.2 dBc and at
125 MHz at −102.7 to −76.8 dBc. In the CI run of commit b18c215 samples 2,
3 and 9 failed at +0.217, −0.132 and −0.200 ps a cycle. Cause not found.

Cross-check floor of the spur
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sample 4 failed the 1 dB agreement of the two spur estimates near −118 dBc,
under both estimates' numerical floor. The check is made only where the
spur lies at least 25 dB over the larger floor.

Judged cycles at a 50 ps step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
and 0.028 ps, so the gate counted settling as scatter. A run still curving
has not settled, so the fine deck now runs on until its scatter passes as
well as its slopes: in the next ``signoff sim`` run at slow (commit a961529
with that change) every sample passed after 48 to 60 fine cycles, with
0.046 to 0.094 ps, error slopes of +0.018 to +0.048 ps a cycle and spurs of
−67.1 to −85.0 dBc. Each sample took 523 to 651 s of ngspice CPU in all,
against 158 to 643 s in the rest decks at commit a63e2de, so the fine
cycles cost more than the restart saves.

Start at each sample's own rest
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fine deck pumped 4 to 9 fC a cycle up with balanced pulses.
The accumulator decks wrote the pump's code bits as ``{vdd}`` on the
pump's instance line, which ngspice reads as a node of that name, so
bit 0 of code 1 was a floating gate (0.78 V at one operating point) and
the pump ran between codes 0 and 1 as that node drifted. The bits now
come from sources on icp2 to icp0, as in the loop bench. Every
equilibrium, spur and settling figure before commit d091fb9 ran on the
floating bit.

ngspice work in CPU seconds
~~~~~~~~~~~~~~~~~~~~~~~~~~~

This build's ``rusage totalcputime`` prints the elapsed time: one deck
beside a busy loop on its core read 2.88 s against 1.31 s alone. The
rest decks' work is therefore read from the kernel's account of each
ngspice process before it quits, and printed as
``NAME_ngspice_cpu_s``.

Settle bench
~~~~~~~~~~~~

- The first runs on the drawn blocks settled at +35 and +32 ps at typ and
  fast, outside the 30 ps window, and ran on to their limit. The bench
  stops once the error and vctrl have held for 20 cycles.
- With ``detector_gain`` required the bench failed at its model step. It
  runs the band's equilibrium and the detector fixture first (gain 0.990,
  858 s at typ, ``signoff sim`` of commit 1d8dc2a).

Layouts
-------

Both layouts are drawn by Magic scripts (``layout/pfd.tcl`` and
``layout/charge_pump.tcl``) and judged by ``signoff run
signoff/pfd_pump.toml``: DRC in the kit's KLayout deck, LVS in netgen and
extraction.

Magic scripts and extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Under ``-dnull`` nothing is placed without a box, and no Tcl error shows.
  Each script sets a box after ``load``, and LVS proves the drawing.
- A procedure named ``port`` hid Magic's own command. Project procedures
  clash with no Magic command.
- The ``cap_cmim`` generator clamps a side to 30 µm. Its layers are painted.
- The MOS generator centres a device 0.095 µm off its diffusion. Placement
  shifts it back.
- The rppd was written without EXTBlock (111/0), so LVS saw no resistors. A
  GDS cell with a 111/0 box is read back over each resistor.
- Fill cells left seven floating poly nets, and a small deck had no
  operating point. No fill cells are placed.
- Flat extraction renames ``xup/net5`` to ``xup_net5``. The benches ask
  ``sim::inner_net`` and include the kit library after the netlist.

Rule failures
~~~~~~~~~~~~~

- Gate pads sat 0.15 µm from Metal2 strips (M2.b). Devices use ``viagate
  0`` with the via on a Metal1 stub (V1.c, M2.d).
- Tap via stacks landed beside gate stubs (M2.b, V2.b). Taps are tied at
  their two ends.
- A PMOS row stood over 20 µm from its tap (LU.a). An n-tap runs under it.
- Drain strips at a 3.1 µm pitch merged into a short that only LVS saw. The
  pitch is 3.8 µm.
- Dummies with a terminal on sn or sp were kept by LVS. Every dummy is tied
  wholly to vss or vdd.

Benches
-------

Each closed-loop bench is its own script (``benches/model.tcl``,
``loop.tcl``, ``settle.tcl`` and ``spur.tcl``) over
``benches/lib/closed_loop.tcl``. Each deck is kept as ``NAME.sp`` in the
run folder, so you can run it again there with ``ngspice -b NAME.sp``.

Loop bench time
~~~~~~~~~~~~~~~

The loop bench misses its 15 minutes. ngspice's rusage report of the
40-cycle run at typ (``signoff sim``, schematic) gives 527.8 s, of which
device load is 463.2 s (88%), factoring 20.8 s and solving 7.0 s, over
51,332 time points at 3.6 Newton iterations each on the 3.3 ps step limit,
so the cost follows the device count and the iterations. The attempts:

1. The trapezoidal rule at 3.3 ps in place of gear at reltol 1e-4 (0.6 ps
   steps): 879 to 819 s for the oscillator-only bench (design run). The
   lock-point search removes the 0.1% that it takes off the period.
2. KLU and a run end 7.5 ns sooner: 81.5 s against 94.4 s on the first
   30 ns with the same fb edges, and 751 s for the whole bench at typ.
3. The held run in place dropped (Window start from the settled detector
   offset): about 140 s shorter.
4. The one-deck search and a 29-cycle equilibrium (Bench work): 1816 s at
   commit 36f374b to 1660 s at commit ba6442e at typ, of which the 40-cycle
   run is 1216 s, the search and lock point 116 s and the equilibrium 80 s.

The extracted blocks made it 1688 to 1860 s a corner (CI run of commit
f678e8d), and with the held detector run (about 370 s) 1929 to 2153 s (CI
signoff run of commit 0b1cf4c). It took 1776 to 1879 s in the CI run of
commit b18c215 and 2123 to 2254 s in that of commit 77465d9, which sets the
57-minute time-out. Open.

Bench work
~~~~~~~~~~

The CI run on a clean clone took over the 30 minutes aimed at. The bank
search is now one deck of the codes the rule needs (four points a band at
typ, against six or seven in three decks), the model's lock detector takes
the 100 ps end of the phase window in place of three detector runs
(3.096 µs with 100, 169 and 400 ps, commit 36f374b), and the closed-loop
benches are scripts over one library. Each bench's time at typ in
``signoff sim`` runs beside other work, before (commit 36f374b) and after
(commit ba6442e), with up to 20% spread from the load:

- model: 673 to 437 s, the window runs (198 s) gone.
- loop: 1816 to 1660 s, the equilibrium 134 to 80 s.
- settle: 910 to 919 s, the blocks 165 to 134 s.
- spur: 339 and 355 to 282 and 268 s for two samples.

The chosen codes are the same, the lock point moved by up to 40 µV and Kvco
by up to 0.5%, and every row keeps its verdict. The settling time moved from
0.928 to 0.780 µs, because the tail runs along the 2 ps band. The CI run of
commit b18c215 took 3187 s, and its benches summed 26,385 core-seconds
against about 32,800 in the review's run, a cut of 20% and not the half
aimed at. The core-seconds by bench are spur 6279 (257 to 989 s a sample),
loop 5460 (1776 to 1879 s a corner), settle 3012, offset 2889, start-up
2189, oscillator 1740, pump 1678, model 1452 (443 to 546 s a corner),
divider 1287, out_buffer 374 and logic 24.

Work is now counted as ngspice's own CPU time: every run writes the shell's
``times`` beside its log, and ``benches/lib/bench_times.py`` sums it by bench
in CI, where wall seconds under two configurations at once overstated it.
In the CI run of commit ff9ec06 (3686 s on eight cores) the benches took:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice CPU (s)
   * - loop
     - 3 corners
     - 6528 (1999 to 2282 a corner)
   * - spur
     - 10 samples at slow
     - 6096 (539 to 688 a sample)
   * - settle
     - 3 corners
     - 3699
   * - model
     - 3 corners
     - 2499 at typ and slow; about 1250 more at fast, which stopped early
   * - start-up
     - 15 samples
     - 1594
   * - oscillator
     - 3 corners
     - 1240
   * - pump
     - 3 corners
     - 1231
   * - divider
     - 3 corners
     - 894
   * - offset (drawn blocks)
     - 3 corners, 0.6 V only
     - 770, against 2889 wall seconds with three levels
   * - out_buffer
     - 3 corners
     - 298
   * - logic, flow and the logic fault
     - no ngspice
     - 685 wall seconds

That is about 26,300 CPU seconds with the model bench whole and 27,000 with
the logic's runs, against the 14,000 that a two-core CI machine holds in its
120 minutes. The items still to build add about 1,500 s of noise runs at
slow (20 to 50 kicks at 200 steps a cycle on the oscillator, and ``.noise``
at its bias points), about 3,800 s for a fault on a model row (the model
bench again at three corners) and about 300 s for a block-bench fault on the
output buffer bench, so about 31,600 s in all. Cuts that would bring it to
14,000 s, none of them made, each with its saving:

- The model bench's two fine equilibria per corner (about 900 s each
  corner): read the detector gain and offset from the coarse deck, whose
  figures no rule judges there, saving about 2,700 s.
- The fine decks stop on the 0.05 ps a cycle rule while still drifting
  +0.02 to +0.05 ps a cycle toward a rest 2 to 4 ps from the coarse deck's,
  so they run 48 to 60 cycles; starting them from the coarse deck's rest
  estimate at the fine step would save about 20 cycles a deck, about 2,500 s
  over the spur samples, the loop, settle and model benches.
- The settle bench runs its own equilibrium only for the model comparison
  of its settling time (about 450 s a corner), saving 1,350 s if the
  comparison took the model bench's equilibrium figures.
- The start-up bench's 15 samples (1,594 s) and the oscillator bench
  (1,240 s) repeat the tank's settling; a shared settled state per corner
  would save about 1,000 s.
- The loop bench's 40-cycle run is 1,000 to 1,200 s a corner and 88% device
  load; a second extraction of the drawn pump without its dummy devices
  would cut about 15% of it, about 500 s.

Together these reach about 23,500 s, still over 14,000, so ``ci_time`` stays
open in ``signoff/pending``.

Work of the oscillator, divider and start-up benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These benches were about 29% of the CI run's work. The cuts leave every
printed figure as it was (``signoff sim -j 1`` at typ, commit b9acd42
before and 597f6e6 after):

- oscillator: 431 to 397 s. One ``sp`` sweep a code solves both ports in
  place of three AC sweeps. The trapezoidal rule moved every frequency by
  0.16%, so the transients keep gear.
- divider: 409 to 296 s. The halver runs, which no row uses, moved to
  ``benches/halver.tcl``. KLU and saving only the read vectors had cut the
  bench from 7.6 to 8.4 minutes in CI to about 6.
- start-up: 398 to 386 s for five samples, from a window computed once a
  scan and one ``op`` less.

Bench library failures
~~~~~~~~~~~~~~~~~~~~~~

- A solver note on stderr could split a printed line. stderr has its own
  file, and both are checked.
- Under signoff the netlist carries its kit cells, so including the kit
  library redefined them. It is included only when the netlist has none.
- The behavioural divider's edges carried up to 2.6 ps of error. Signoff
  runs never use the stand-ins.
- ngspice takes no ``alter`` with a vector value. The AC sweep uses
  ``alterparam`` and resets the circuit.
- Window decks stopped with ``find(AT) : out of interval`` on a flag read
  at the last point. The flag is read 0.1 ns before the end.
