# Leeward-Tank

Leeward-Tank is the transmit clock of a serial-link PHY on IHP SG13G2. It is one integer-N charge-pump PLL that multiplies a 250 MHz reference by 16 or 30, to give 4.0 GHz or 7.5 GHz from a single LC oscillator, at 1.2 V ±5% and −40 to 125 °C. The oscillator has a switchless fourth-order resonator: two coil sections coupled through cap_cmim capacitors, whose two resonant modes are the two bands. You choose the band by enabling one of two cross-coupled NMOS negative-Gm stages, so no switch sits in the tank.

This release is the first closed loop on first-cut transistors. It locks at 7.5 GHz at the typical corner. No block is polished or drawn yet, and the control logic, the phase-domain model and the layouts are not built (see [Open items](#open-items)).

## Block diagram

```
 ref 250 MHz ──► pfd ──up/dn──► charge_pump ──► loop_filter ──vctrl──┐
   │              ▲                  ▲                               ▼
   │              │ fb 250 MHz       │ icp code          ┌──────────────────────────┐
   │        div23 x3 (8..15)         │                   │ tank_low ═coil═ coupling │
   │              ▲                  │                   │ tank_high ═coil═         │
   │        prescaler ÷2 (CML)       │                   │ gm_low     gm_high       │
   │              ▲                  │                   └──────────┬───────────────┘
   │        div_buffer ◄─────────────┼──────── both tank sections ──┤
   │                                 │                        out_buffer ──► clk_out, clk_out_b
   ├► clock_halver ─► clk_half 125 MHz ─► control logic ◄─ fb_half ◄─ clock_halver ◄─ fb
   │                                 band, bank, icp, enables, loop_open
 bias (beta multiplier) ─► Gm tails, pump reference, buffer tails
```

## Results

Every figure below comes from a schematic simulation in ngspice (no layout is drawn yet), from the bench named beside it, at the corners of the locked limits: typ (tt, 1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, −40 °C). Rows that are not met yet stand in `signoff/pending`.

| Row | Limit | Result | Run |
|---|---|---|---|
| Lock at 7.5 GHz, typ: reference cycles held | 40 | 40 (40 at fast too) | loop bench, typ, in `signoff run` |
| Power at 7.5 GHz, typ, output buffer included | 30 mW or less | 9.3 mW | loop bench, typ, in `signoff run` |
| Correction with the right sign | 1 | 0 at typ (open: the loop settles 15 ps early), 1 at fast | loop bench, in `signoff run` |
| Low band reaches 3.900 to 4.100 GHz | covered | 3.657 to 4.446 GHz typ, 3.602 to 4.413 slow, 3.704 to 4.428 fast | oscillator bench |
| High band reaches 7.3125 to 7.6875 GHz | covered | 6.939 to 8.192 GHz typ, 6.824 to 8.126 slow, 7.040 to 8.190 fast | oscillator bench |
| Overlap of neighbouring codes, low / high | 0.4% or more | 4.82 / 4.10% typ, 3.99 / 3.39% slow, 5.17 / 4.48% fast | oscillator bench |
| Miscounted divider periods at the band edges | 0 | 0 typ, 0 fast, 8 slow (open) | divider bench |
| Lock at slow | 40 cycles | not met: the divider fails the high band at slow | loop bench |
| Mode start-up, bandwidth, phase margin, lock time, jitter, spur | see the specification | not built | start-up, model and spur benches |

The loop bench chooses the bank code that the search would end on (code 15 at typ), finds the vctrl that gives exactly 7.5 GHz, starts the whole PLL there with the phase detector idle, and steps the reference 20 ps early at the first counted cycle. The pump's first cycle moves vctrl 3.5 mV before the window opens, so the first counted error is 14.5 ps. The error then falls through zero in about 10 cycles and settles 15 ps early, which is open. The whole bench took 527 s and 567 s at typ in two runs of the CI script, beside the other benches.

![Phase error and vctrl after the step](doc/plots/lock_typ.png)

![Tuning range of every bank code](doc/plots/tuning_typ.png)

Both plots are made by `make plots` (`doc/plot.py`, which needs Matplotlib) from runs at typ; the lock plot above is from the loop bench's run in `signoff run`.

## Using it

You need the tools installed on the design machine (xschem, ngspice 45 with the kit's OSDI models, tclsh, Python 3 with NumPy) and the kit under `$PDK_ROOT/ihp-sg13g2`.

| Command | What it does |
|---|---|
| `make loop` | Runs the main job: the closed loop on transistors at the typical corner, 40 reference cycles at 7.5 GHz from lock with a 20 ps phase step. |
| `make test` | Installs SciPy, Matplotlib and pytest from PyPI into `build/python` (every target that runs Python uses them), netlists every cell, runs the unit tests, and runs `signoff run` on every configuration in `signoff/`. |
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
| `spice/` | SPICE levels above the leaves (`vco`, `divider`, `pll`) and the coil model |
| `benches/` | Tcl bench drivers and their shared library, and the behavioural stand-ins used while the loop was closed |
| `model/` | Python measurement of the closed-loop run |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests |
| `doc/` | datasheet, design review and design notes |
