# Leeward-Tank build

KIT := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(basename $(notdir $(wildcard layout/*.tcl)))))

.PHONY: all cells layout layout-plots python loop logic offset-levels oscillator-table unit signoff test plots clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Python packages of the model and tests, installed into the build folder
PYTHON_DEPS := build/python
PYTHON_PACKAGES := scipy matplotlib pytest
export PYTHONPATH := $(CURDIR)/$(PYTHON_DEPS)$(if $(PYTHONPATH),:$(PYTHONPATH))
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

all: cells

# Main job: the locked loop at the typical corner
loop: cells python
	signoff sim signoff/pll.toml loop --corner typ

# Control logic: lint, synthesis read, bench and reset test
logic:
	verilator --lint-only -Wall rtl/pll_ctrl.sv
	yosys -q -p "read_slang rtl/pll_ctrl.sv; synth -top pll_ctrl"
	signoff sim signoff/pll.toml logic

# Static offset at the ends of the vctrl window, a design run at every corner
offset-levels: cells layout python
	for corner in typ slow fast; do tclsh benches/offset.tcl --corner $$corner --levels 0.3,0.6,0.9 || exit 1; done

# Oscillator tables of the logic bench, from runs of the oscillator and
# divider benches at typ, slow and fast (about 45 minutes)
oscillator-table: cells
	tclsh tb/oscillator_table.tcl

# Datasheet plots, from design runs of the oscillator and loop benches at typ
plots: cells layout python
	signoff sim signoff/pll.toml oscillator --corner typ
	python3 doc/plot.py tuning --log build/signoff/pll.sim.oscillator/spec/oscillator/typ/command.log \
	  --run "oscillator bench, typ, schematic" --output doc/plots/tuning_typ.png
	signoff sim signoff/pll.toml loop --corner typ
	python3 doc/plot.py lock --table build/signoff/pll.sim.loop/spec/loop/typ/loop.dat \
	  --log build/signoff/pll.sim.loop/spec/loop/typ/command.log --vdd 1.2 \
	  --run "typ, extracted PFD and pump" --output doc/plots/lock_typ.png

# Datasheet layout plots, from the drawn cells; klayout's Python module reads the GDS
layout-plots: layout python
	$(PYTHON_EXE) doc/layout_png.py build/layout/pfd.gds --output doc/plots/pfd_layout.png
	$(PYTHON_EXE) doc/layout_png.py build/layout/charge_pump.gds --output doc/plots/charge_pump_layout.png

unit: python
	python3 -m pytest -v tests

# Run every configuration at once, since the drawn blocks' run is short
# beside the loop's, then print each log in turn
signoff: cells layout python
	@mkdir -p build/signoff
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/signoff/$$name.status; echo "signoff run $$config"; \
	  ( signoff run $$config >build/signoff/$$name.run.log 2>&1; echo $$? >build/signoff/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/signoff/$$name.run.log; \
	  test "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 || { echo "signoff run $$config failed"; status=1; }; \
	done; exit $$status

test: cells unit signoff

cells: $(NETLISTS)

layout: $(LAYOUTS)

python: $(PYTHON_DEPS)/.installed

$(PYTHON_DEPS)/.installed:
	@echo "installing $(PYTHON_PACKAGES) into $(PYTHON_DEPS)"
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check --target $(PYTHON_DEPS) $(PYTHON_PACKAGES)
	touch $@

# Netlist each leaf cell as a subcircuit. xschem needs its user folder,
# and an in-memory undo buffer when several run at once.
build/cells/%.spice: cells/%.sch | build/cells
	@mkdir -p $${HOME:-/tmp}/.xschem
	PDK=$(KIT) PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; cat build/cells/$*.log; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* lacks a symbol"; rm -f $@; exit 1; }

build/cells:
	mkdir -p $@

# Draw each block from its Magic script, which writes CELL.gds where it runs
build/layout/%.gds: layout/%.tcl | build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< >$*.log 2>&1 </dev/null
	@test -s $@ || { echo "layout of $* was not written"; tail -20 build/layout/$*.log; exit 1; }

build/layout:
	mkdir -p $@

clean:
	rm -rf build
