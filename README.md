# Leeward-Tank

Leeward-Tank is the transmit clock of a serial-link PHY on IHP SG13G2. It is one integer-N charge-pump PLL that multiplies a 250 MHz reference by 16 or 30, to give 4.0 GHz or 7.5 GHz from a single LC oscillator, at 1.2 V ±5% and −40 to 125 °C. The oscillator has a switchless fourth-order resonator: two coil sections coupled through cap_cmim capacitors, whose two resonant modes are the two bands. You choose the band by enabling one of two cross-coupled NMOS negative-Gm stages, so no switch sits in the tank.

This release calibrates itself and locks at every corner on transistors. The control logic searches the bank code, closes the loop and judges lock, the phase-domain model gives the bandwidth, phase margin and lock time of both bands, and the closed loop on transistors holds lock after a 20 ps phase step at typ, slow and fast. The correction's first move of vctrl still has the wrong sign at every corner, the loop settles 16 ps early at slow, and the model misses the transistors by more than 20% at typ and fast; these stay open. The PFD and pump are not drawn yet, and the jitter estimate, the reference spur, the settling run, the logic's flow and the planted faults are not built (see [Open items](#open-items)).

## Block diagram

```
 ref 250 MHz ─► buf ─► pfd ──up/dn──► charge_pump ──► loop_filter ──vctrl──┐
   │                    ▲      │            ▲                             ▼
   │       fb ─► buf ───┘  lock_window      │ icp code       ┌──────────────────────────┐
   │       ▲                   │ phase_flag │                │ tank_low ═coil═ coupling │
   │  div23 x3 (8..15)         │            │                │ tank_high ═coil═         │
   │       ▲                   │            │                │ gm_low     gm_high       │
   │  prescaler ÷2 (CML)       │            │                └──────────┬───────────────┘
   │       ▲                   │            │                           │
   │  div_buffer ◄─────────────┼────────────┼──── both tank sections ───┤
   │                           ▼            │                     out_buffer ──► clk_out, clk_out_b
   ├► clock_halver ─► clk_half 125 MHz ─► pll_ctrl ◄─ fb_half ◄─ clock_halver ◄─ fb
   │                                 band, bank, icp, enables, loop_open, lock_clear
 bias (beta multiplier) ─► Gm tails, pump reference, buffer tails
```

## Results

Every figure below comes from ngspice on schematics (no layout is drawn yet) or from the phase-domain model, from the bench named beside it, at the corners of the locked limits: typ (tt, 1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, −40 °C). They are from the CI script's `signoff run` on a clean clone of commit 8a4b4bc (SIGNOFF OPEN, 26 of 34 items; the script took 1676 s). Rows that are not met stand in `signoff/pending`.

| Row | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| Reference cycles held at 7.5 GHz after a 20 ps step, every block on transistors | 40 | 40 | 40 | 40 | loop bench, schematic |
| Correction with the right sign: net charge and first move of vctrl, last five cycles under 10 ps | 1 | 0 (first move down; 1.59 ps) | 0 (first move down; 15.9 ps) | 0 (first move down; 0.16 ps) | loop bench, schematic |
| Power at 7.5 GHz, output buffer included | 30 mW or less at typ | 12.2 mW | 11.0 mW | 14.6 mW | loop bench, schematic |
| Model against the transistors on the step | 20% or less | 47.0% | 11.2% | 27.9% | loop bench, schematic and model |
| Bandwidth (crossover), low / high band | 2 to 5 MHz | 2.97 / 2.81 | 2.50 / 2.36 | 3.07 / 2.97 | loop bench, model |
| Phase margin, low / high band | 55° or more | 65.1 / 65.1° | 66.4 / 66.7° | 64.0 / 63.9° | loop bench, model |
| Lock time from a preset bank code | 4 µs or less | 3.096 µs | 3.096 µs | 3.096 µs | loop bench, model |
| Bands in which the model locks | 2 | 2 | 2 | 2 | loop bench, model |
| Even-odd difference of the last ten cycles | under 0.3 ps | −0.03 ps | −0.15 ps | −0.10 ps | loop bench, schematic |
| Low band covers 3.900 to 4.100 GHz (MHz) | covered | 3689 to 4491 | 3669 to 4513 | 3702 to 4440 | oscillator bench, schematic |
| High band covers 7.3125 to 7.6875 GHz (MHz) | covered | 7005 to 8121 | 6944 to 8108 | 7027 to 8060 | oscillator bench, schematic |
| Overlap of neighbouring codes, low / high | 0.4% or more | 4.77 / 3.33% | 4.16 / 2.96% | 4.95 / 3.27% | oscillator bench, schematic |
| Other mode after start-up, low / high band, worst of five mismatch samples | 20 dB or more under | 131.3 / 89.7 dB | 127.9 / 121.3 dB | 122.9 / 80.8 dB | startup bench, schematic |
| Miscounted divider periods at the band edges | 0 | 0 | 0 | 0 | divider bench, schematic |
| Highest clean divider input (project row) | 8100 MHz or more | 8600 | 8100 | 8600 | divider bench, schematic |
| Output duty cycle, 4.0 / 7.5 GHz (project rows) | 45 to 55% | 50.5 to 50.6 / 50.5 to 50.6 | 50.0 to 50.3 / 49.8 to 50.3 | 50.9 to 51.0 / 51.4 to 51.5 | out_buffer bench, schematic |
| Control logic bench: failed checks, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 18, 0 | | | logic bench (RTL, no corners) |
| Jitter, spur, settling run, logic slack and routing | see the specification | not built | | | |

The loop bench finds the bank code that the search ends on and the vctrl that gives exactly 7.5 GHz on transistors, starts the whole PLL there with the pump at the settled state of a 28-cycle run of the same phase detector and pump, and the reference edges before the window at that run's static offset (−2.55, −15.98 and −1.06 ps at typ, slow and fast), then steps the reference 20 ps early at the first counted cycle. The pre-window errors stay within 0.42 ps of that offset. The error then falls smoothly with no even-odd pattern left and settles at +1.59 ps at typ (flat over the last five cycles), +0.16 ps at fast and −15.9 ps at slow, where the pump's static offset at code 1 is that large; at fast and slow it still moves by about 0.07 ps a cycle at cycle 40. The pump's net charge over the first two cycles has the right sign at every corner, but vctrl first moves down by 1.5 to 2.9 mV, because the leading output switch draws about 7 fC through its gate before its current flows, so the sign row fails at every corner (design notes). vctrl is read through a mean over half an oscillator period, which takes out the tank's ripple of about ±1 mV. The comparison with the model carries the detector run's offset, so it misses by the 4.1 and 1.2 ps between that offset and where the transistors settle at typ and fast. The loop bench took 1059 to 1189 s a corner in that run, against the 15 minutes aimed at. The logic's outputs stay tied to the rails in the loop decks, at the values that the logic sets in lock (band, bank code, pump code 1 in the high band, enables, `loop_open` low, `lock_clear` low), because no output of the logic changes within a 40-cycle run.

![Phase error and vctrl after the step](doc/plots/lock_typ.png)

![Tuning range of every bank code](doc/plots/tuning_typ.png)

Both plots are made by `make plots` (`doc/plot.py`, which needs Matplotlib). The tuning plot is from a `signoff sim` run of the oscillator bench at typ, and the lock plot from a `signoff sim` run of the loop bench at typ on this release, whose errors match the CI run's to the printed digits; its vctrl trace is the raw node, with the tank's ripple and the pump's dip and rise in every cycle.

## Using it

You need the tools installed on the design machine (xschem, ngspice 45 with the kit's OSDI models, tclsh, Icarus Verilog, Verilator, Yosys, Python 3 with NumPy) and the kit under `$PDK_ROOT/ihp-sg13g2`. The Makefile installs SciPy, Matplotlib and pytest from PyPI into `build/python` itself.

| Command | What it does |
|---|---|
| `make loop` | Runs the main job: the closed loop on transistors at the typical corner, 40 reference cycles at 7.5 GHz from lock with a 20 ps phase step, with the block measurements and the phase-domain model. |
| `make test` | Installs the Python packages, netlists every cell, runs the unit tests, and runs `signoff run` on every configuration in `signoff/`. |
| `make logic` | Lints the control logic with Verilator, reads it with Yosys, and runs its bench and reset test. |
| `make oscillator-table` | Regenerates the logic bench's oscillator table from a run of the oscillator bench at typ. |
| `make plots` | Remakes the datasheet plots from runs of the oscillator and loop benches at typ. |
| `.ci/run` | What CI runs: `make test`, then it prints `signoff/pending` and its run time. |

While designing, run one bench at one corner, for example `signoff sim signoff/pll.toml oscillator --corner typ`, or `tclsh benches/oscillator.tcl --corner slow_cold` for the crossings of the specification's ranges, which signoff does not run.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the project's benches. Its last line is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The limits in `signoff/pll.limits.toml` are a locked copy of the specification's rows and are never edited here.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built, each with its reason. CI prints it on every run.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `rtl/`, `tb/` | control logic in SystemVerilog, its self-checking bench, reset test and oscillator table |
| `spice/` | SPICE levels above the leaves (`vco`, `divider`, `pll`) and the coil model |
| `benches/` | Tcl bench drivers and their shared library, and the behavioural stand-ins used while the loop was closed |
| `model/` | phase-domain model of the loop and the measurement of the closed-loop run, in Python |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests and their cases |
| `doc/` | datasheet, design review and design notes |
