# Leeward-Tank

Leeward-Tank is the transmit clock of a serial-link PHY on IHP SG13G2. It is one integer-N charge-pump PLL that multiplies a 250 MHz reference by 16 or 30, to give 4.0 GHz or 7.5 GHz from a single LC oscillator, at 1.2 V ±5% and −40 to 125 °C. The oscillator has a switchless fourth-order resonator: two coil sections coupled through cap_cmim capacitors, whose two resonant modes are the two bands. You choose the band by enabling one of two cross-coupled NMOS negative-Gm stages, so no switch sits in the tank.

This release calibrates itself and draws its PFD and charge pump. The control logic searches the bank code, closes the loop and judges lock, and the phase-domain model gives the bandwidth, phase margin and lock time of both bands. The PFD and pump are redesigned and redrawn: each steering pair of the pump is driven by true complements from one driver a side, the switches are sized for the two codes that the loop uses and have half-width partners that take back their charge, and the pump is a third of its earlier area. Drawn and extracted, they meet the ±5 ps static offset at both bands' codes at every corner, and every loop bench simulates them extracted. On them the loop holds every cycle within 30 ps after the 20 ps step, corrects with the right sign and agrees with the phase-domain model within 8% at every corner, and it settles from the preset. The control logic flags either band's wrong mode, passes its fb_half count through a Gray crossing that the flow bounds, declares lock 2.07 µs after closing the loop, and is routed through the kit's stock OpenROAD flow with positive slack at slow and fast. The pump's within-cycle vctrl excursion still misses its 0.5 mV row at typ and slow (see [Results](#results)). The jitter estimate, the output buffer's CMOS levels and two circuit faults are not built, and the crossings of the ranges are partly run; at slow transistors with fast passives the loop's crossover falls below the 2 MHz bandwidth row in both bands, so that crossing misses the row (see [Open items](#open-items)).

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

Every figure below comes from ngspice or from the phase-domain model, from the bench named beside it, at the corners of the locked limits: typ (tt, 1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, −40 °C). The oscillator, divider, start-up and output figures are from schematics, and every loop, pump and offset figure is from the extracted PFD and pump with the other blocks as schematics. Each row names its run. The CI script's `signoff run` on a clean clone of commit ff9ec06 took 3686 s: `signoff/pfd_pump.toml` gave SIGNOFF PASS, and `signoff/pll.toml` every row but the model bench's at fast, whose equilibrium stopped on a restart estimate that a later commit mends (the model bench's figures at fast are from a `signoff sim` run after that mend, named in their rows). Rows that are not met stand in `signoff/pending`.

| Row | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| Static phase offset at code 1 (high band), vctrl 0.6 V | ±5 ps | +0.33 ps | +1.22 ps | +0.94 ps | offset bench, extracted (signoff run of `signoff/pfd_pump.toml`, commit 4c551f5) |
| Static phase offset at code 0 (low band), vctrl 0.6 V | ±5 ps | +1.14 ps | +2.68 ps | +1.45 ps | offset bench, extracted (signoff run of `signoff/pfd_pump.toml`, commit 4c551f5) |
| PFD and pump: DRC, LVS, layout fault | clean, match, caught | clean, match, caught | | | `signoff/pfd_pump.toml` |
| Pump charge per ps of error over its DC current, least of both codes | 0.9 or more | 0.946 | 0.954 | 0.994 | pump bench, extracted (CI run of commit ff9ec06) |
| vctrl excursion within a cycle in the pump's equilibrium, code 1, 0.6 V | 0.5 mV or less | 0.608 mV | 0.629 mV | 0.378 mV | pump bench, extracted (CI run of commit ff9ec06) |
| ±20 ps steps move vctrl (against the unstepped copy) and net charge the error's way, 0.3 to 0.9 V | 1 | 1 | 1 | 1 | pump bench, extracted (CI run of commit ff9ec06) |
| Settling from the preset reaches and holds lock | 1 | 1 (0.836 µs) | 1 (1.292 µs) | 1 (0.752 µs) | settle bench, extracted, fitted oscillator (CI run of commit ff9ec06) |
| Reference spur at 7.5 GHz, ten mismatch samples | −40 dBc or less | | −67.1 to −85.0 dBc | | spur bench, extracted, judged cycles at a 5 ps step (CI run of commit ff9ec06) |
| Reference cycles held within 30 ps after a 20 ps step | 40 | 40 | 40 | 40 | loop bench from the equilibrium, extracted (CI run of commit ff9ec06) |
| Correction with the right sign (first move against the cycle before) | 1 | 1 (346 ps) | 1 (495 ps) | 1 (238 ps) | loop bench from the equilibrium, extracted (CI run of commit ff9ec06) |
| Drift of the cycles before the step | 0.1 ps a cycle or less | +0.072 | +0.016 | +0.099 | loop bench from the equilibrium, extracted (CI run of commit ff9ec06) |
| Tank amplitude's drift before the step (project bound) | 0.02 mV a cycle or less | +0.005 | +0.009 | +0.002 | loop bench, extracted (CI run of commit ff9ec06) |
| Power at 7.5 GHz, output buffer included | 30 mW or less at typ | 12.5 mW | 11.3 mW | 15.0 mW | loop bench, extracted (CI run of commit ff9ec06) |
| Model against the transistors on the step, with the measured detector gain | 20% or less | 3.3% | 11.3% | 5.2% | loop bench from the equilibrium, extracted, and model (CI run of commit ff9ec06) |
| Bandwidth (crossover) with the measured detector gain, low / high band | 2 to 5 MHz | 2.69 / 2.68 | 2.18 / 2.13 | 2.85 / 2.86 | model bench (CI run of commit ff9ec06; fast from a signoff sim run of commit 61ecae1), model |
| Phase margin, low / high band | 55° or more | 65.1 / 65.0° | 66.4 / 66.5° | 63.8 / 63.7° | model bench (CI run of commit ff9ec06; fast from a signoff sim run of commit 61ecae1), model |
| Lock time, searched and worst preset (half a bank step over 0.8), 64-cycle windows | 4 µs or less | 2.072 µs | 2.072 µs | 2.072 µs | model bench (CI run of commit ff9ec06 at typ and slow, signoff sim of commit 61ecae1 at fast), model |
| Low band covers 3.900 to 4.100 GHz (MHz) | covered | 3689 to 4491 | 3669 to 4513 | 3702 to 4440 | oscillator bench, schematic |
| High band covers 7.3125 to 7.6875 GHz (MHz) | covered | 7005 to 8121 | 6944 to 8108 | 7027 to 8060 | oscillator bench, schematic |
| Overlap of neighbouring codes, low / high | 0.4% or more | 4.77 / 3.33% | 4.16 / 2.96% | 4.95 / 3.27% | oscillator bench, schematic |
| Miscounted divider periods at the band edges | 0 | 0 | 0 | 0 | divider bench, schematic |
| Control logic bench: failed checks, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 156, 0 | | | logic bench (RTL, no corners, three oscillator tables and two start phases a case, CI run of commit ff9ec06) |
| Routed logic: setup and hold slack at slow and fast, 5% derate, routing violations, Gray crossing's slack against 1 ns | 0 ns or more, 0 | 0.450 ns, 0.109 ns, 0, 0.450 ns | | | flow bench, stock ORFS flow (CI run of commit ff9ec06) |
| Jitter | 1.5 ps rms or less at slow | not built | | | |

The pump steers each side between vctrl and a dummy node. Its phase detector drives every steering pair with true complements from one driver a side, each node driven one stage after one flip-flop output and two after the other, so the kit flip-flop's lead of Q_N over Q no longer widens one pulse. The switches are sized for codes 0 and 1, each current group has its own switch pair, and each switch has a half-width partner gated by its complement. At each pulse's start both switches of a pair still pass mid-rail together, and the switch nodes' recovery, drawn from vctrl, dips vctrl by 0.6 mV some 300 ps after every reference edge. The benches read vctrl's first move after a step against the loop's own cycle before it (the pump bench against an unstepped copy), so that periodic dip cancels and the move is the correction's own; the raw move from the value at the step is printed beside it. The 40-cycle run starts in the loop's own equilibrium, with the Gm stage's tail gate started below its operating point by the lift that the tank's start-up gives it, so the amplitude no longer drifts across the window and the model fits the transistors' loop gain within 3% at slow (design notes, Loop gain over the model at slow). The equilibrium, spur and settling decks judge only cycles run at a 5 ps step, with every slope fitted over 30 cycles and the error's scatter printed. A cascode and shorter source arrays were tried against the pump's start-of-pulse dip (design notes); neither was kept.

![Phase error and vctrl after the step](doc/plots/lock_typ.png)

![Tuning range of every bank code](doc/plots/tuning_typ.png)

![Drawn PFD](doc/plots/pfd_layout.png)

![Drawn charge pump](doc/plots/charge_pump_layout.png)

The first two plots are made by `make plots` (`doc/plot.py`, which needs Matplotlib), and the layouts by `make layout-plots` (`doc/layout_png.py`). The tuning plot is from a `signoff sim` run of the oscillator bench at typ, and the lock plot from the loop bench's table at typ in the CI run of commit b18c215, on the extracted PFD and pump.

## Using it

You need the tools installed on the design machine (xschem, ngspice 45 with the kit's OSDI models, tclsh, Magic, KLayout with its Python module, netgen, Icarus Verilog, Verilator, Yosys, Python 3 with NumPy) and the kit under `$PDK_ROOT/ihp-sg13g2`. The Makefile installs SciPy, Matplotlib and pytest from PyPI into `build/python` itself.

| Command | What it does |
|---|---|
| `make loop` | Runs the main job: the closed loop on transistors at the typical corner, 40 reference cycles at 7.5 GHz from lock with a 20 ps phase step, with the block measurements and the phase-domain model. |
| `make test` | Installs the Python packages, netlists every cell, runs the unit tests, and runs `signoff run` on every configuration in `signoff/`. |
| `make logic` | Lints the control logic with Verilator, reads it with Yosys, and runs its bench and reset test. |
| `make oscillator-table` | Regenerates the logic bench's oscillator tables from runs of the oscillator and divider benches at typ, slow and fast. |
| `make offset-levels` | Runs the static offset at vctrl 0.3, 0.6 and 0.9 V at every corner, a design run. |
| `make plots` | Remakes the datasheet plots from runs of the oscillator and loop benches at typ. |
| `make layout` | Draws the PFD and the charge pump from their Magic scripts into `build/layout`. |
| `make layout-plots` | Remakes the datasheet's pictures of both layouts. |
| `.ci/run` | What CI runs: `make test`, then it prints `signoff/pending` and its run time. |

While designing, run one bench at one corner, for example `signoff sim signoff/pll.toml oscillator --corner typ`, or `tclsh benches/oscillator.tcl --corner slow_cold` for the crossings of the specification's ranges, which signoff does not run. The clock halver's range and the fb halver's isolation run only as such a design run, `tclsh benches/halver.tcl --corner typ`, because no row uses them.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the project's benches. Its last line is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. `signoff/pll.toml` holds every row of the specification; `signoff/pfd_pump.toml` holds the drawn PFD and charge pump, with their DRC, LVS, extraction, layout fault and static offset. The two run side by side in `make test`. The limits in `signoff/*.limits.toml` are locked copies of the specification's rows and are never edited here.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built, each with its reason. CI prints it on every run.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `layout/` | Magic scripts that draw the PFD and the charge pump |
| `rtl/`, `tb/` | control logic in SystemVerilog, its self-checking bench, reset test and oscillator table |
| `spice/` | SPICE levels above the leaves (`vco`, `divider`, `pll`) and the coil model |
| `benches/` | Tcl bench drivers and their shared library, and the behavioural stand-ins used while the loop was closed |
| `model/` | phase-domain model of the loop and the measurement of the closed-loop run, in Python |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | datasheet, design review and design notes |
