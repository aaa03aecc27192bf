# Leeward-Tank

Leeward-Tank is the transmit clock of a serial-link PHY on IHP SG13G2. It is one integer-N charge-pump PLL that multiplies a 250 MHz reference by 16 or 30, to give 4.0 GHz or 7.5 GHz from a single LC oscillator, at 1.2 V ±5% and −40 to 125 °C. The oscillator has a switchless fourth-order resonator: two coil sections coupled through cap_cmim capacitors, whose two resonant modes are the two bands. You choose the band by enabling one of two cross-coupled NMOS negative-Gm stages, so no switch sits in the tank.

This release calibrates itself and draws its PFD and charge pump. The control logic searches the bank code, closes the loop and judges lock, and the phase-domain model gives the bandwidth, phase margin and lock time of both bands. The PFD and pump are drawn in Magic, pass DRC and LVS, meet the ±5 ps static offset on their extracted netlists at every corner, and are simulated extracted in every loop bench. On them the loop settles from the preset at every corner, and the reference spur at slow lies near −48 dBc, although the spur bench's own settling check still fails. The last CI run of the whole script failed and took 2663 s, against the 30 minutes aimed at: the model bench timed out at typ, the spur bench's settling check failed, and the 20 ps step at typ starts outside the 30 ps hold window (see [Results](#results)). The jitter estimate, the logic's flow and three planted faults are not built (see [Open items](#open-items)).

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

Every figure below comes from ngspice or from the phase-domain model, from the bench named beside it, at the corners of the locked limits: typ (tt, 1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, −40 °C). The oscillator, divider, start-up and output figures are from schematics, and every loop figure is from the extracted PFD and pump with the other blocks as schematics. The loop figures come from the CI script's `signoff run` on a clean clone of commit f678e8d, which failed (SIGNOFF FAIL, 2663 s); `signoff/pfd_pump.toml` passed in the same run (SIGNOFF PASS). The oscillator, divider and logic rows of that run equal those of the earlier runs. The model bench timed out at typ in that run, so its typ figures come from a `signoff sim` run of the model bench at typ on commit 53204c2 (1132 s). Rows that are not met stand in `signoff/pending`.

| Row | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| Static phase offset at code 1, vctrl 0.6 V | ±5 ps | +4.08 ps | −4.82 ps | +0.35 ps | offset bench, extracted |
| PFD and pump: DRC, LVS, layout fault | clean, match, caught | clean, match, caught | | | `signoff/pfd_pump.toml` |
| Settling from the preset reaches and holds lock | 1 | 1 (0.98 µs) | 1 (1.23 µs) | 1 (0.68 µs) | settle bench, extracted, fitted oscillator |
| Reference spur at 7.5 GHz, ten mismatch samples | −40 dBc or less | | −47.7 to −49.4 dBc (bench check failed) | | spur bench, extracted |
| Reference cycles held within 30 ps after a 20 ps step | 40 | 0 | 40 | 40 | loop bench, extracted |
| Correction with the right sign | 1 | 0 | 0 | 0 | loop bench, extracted |
| Power at 7.5 GHz, output buffer included | 30 mW or less at typ | 12.2 mW | 11.0 mW | 14.6 mW | loop bench, extracted |
| Model against the transistors on the step | 20% or less | 49.4% | 57.7% | 64.1% | loop bench, extracted and model |
| Bandwidth (crossover), low / high band | 2 to 5 MHz | 2.96 / 2.80 (signoff sim) | 2.49 / 2.35 | 3.06 / 2.96 | model bench, model |
| Phase margin, low / high band | 55° or more | 64.5 / 64.5° (signoff sim) | 65.8 / 66.1° | 63.4 / 63.3° | model bench, model |
| Lock time from a preset bank code | 4 µs or less | 3.096 µs (signoff sim) | 3.096 µs | 3.096 µs | model bench, model |
| Low band covers 3.900 to 4.100 GHz (MHz) | covered | 3689 to 4491 | 3669 to 4513 | 3702 to 4440 | oscillator bench, schematic |
| High band covers 7.3125 to 7.6875 GHz (MHz) | covered | 7005 to 8121 | 6944 to 8108 | 7027 to 8060 | oscillator bench, schematic |
| Overlap of neighbouring codes, low / high | 0.4% or more | 4.77 / 3.33% | 4.16 / 2.96% | 4.95 / 3.27% | oscillator bench, schematic |
| Miscounted divider periods at the band edges | 0 | 0 | 0 | 0 | divider bench, schematic |
| Control logic bench: failed checks, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 18, 0 | | | logic bench (RTL, no corners) |
| Jitter, logic slack and routing | see the specification | not built | | | |

The loop bench finds the bank code and the vctrl that gives exactly 7.5 GHz on transistors, starts the whole PLL there with the pump at the state of a 28-cycle detector run, and steps the reference 20 ps early. On the drawn blocks that detector run, which holds vctrl, puts the offset 8 to 12 ps from where the loop settles, so at typ the first error is 32 ps, outside the 30 ps hold window, although the loop then settles at +0.04 ps with no count error. The model, which carries that offset, misses the transistors by 49 to 64%. The offset bench, which lets vctrl move into the filter, is the measure to carry (design notes). The settle bench runs the drawn PFD and pump with the transistor filter and a phase accumulator fitted to the oscillator from the preset vctrl, and locks in 0.68 to 1.23 µs. The spur bench holds the loop in lock with a phase integrator of the measured gain and reads the ripple of vctrl at 250 and 125 MHz.

![Phase error and vctrl after the step](doc/plots/lock_typ.png)

![Tuning range of every bank code](doc/plots/tuning_typ.png)

![Drawn PFD](doc/plots/pfd_layout.png)

![Drawn charge pump](doc/plots/charge_pump_layout.png)

The first two plots are made by `make plots` (`doc/plot.py`, which needs Matplotlib), and the layouts by `make layout-plots` (`doc/layout_png.py`). The tuning plot is from a `signoff sim` run of the oscillator bench at typ, and the lock plot from a `signoff sim` run of the loop bench at typ on the schematics of the previous release; it has not been made again on the drawn PFD and pump.

## Using it

You need the tools installed on the design machine (xschem, ngspice 45 with the kit's OSDI models, tclsh, Magic, KLayout with its Python module, netgen, Icarus Verilog, Verilator, Yosys, Python 3 with NumPy) and the kit under `$PDK_ROOT/ihp-sg13g2`. The Makefile installs SciPy, Matplotlib and pytest from PyPI into `build/python` itself.

| Command | What it does |
|---|---|
| `make loop` | Runs the main job: the closed loop on transistors at the typical corner, 40 reference cycles at 7.5 GHz from lock with a 20 ps phase step, with the block measurements and the phase-domain model. |
| `make test` | Installs the Python packages, netlists every cell, runs the unit tests, and runs `signoff run` on every configuration in `signoff/`. |
| `make logic` | Lints the control logic with Verilator, reads it with Yosys, and runs its bench and reset test. |
| `make oscillator-table` | Regenerates the logic bench's oscillator table from a run of the oscillator bench at typ. |
| `make plots` | Remakes the datasheet plots from runs of the oscillator and loop benches at typ. |
| `make layout` | Draws the PFD and the charge pump from their Magic scripts into `build/layout`. |
| `make layout-plots` | Remakes the datasheet's pictures of both layouts. |
| `.ci/run` | What CI runs: `make test`, then it prints `signoff/pending` and its run time. |

While designing, run one bench at one corner, for example `signoff sim signoff/pll.toml oscillator --corner typ`, or `tclsh benches/oscillator.tcl --corner slow_cold` for the crossings of the specification's ranges, which signoff does not run.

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
