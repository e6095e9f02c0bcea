# azul-column build, simulation and checks

CELLS := bias_mirror input_pair second_stage charge_comparator discharge_comparator
CELLS_HIGH := $(CELLS:%=%_high)
NETLISTS := $(CELLS:%=build/%.spice)
NETLISTS_HIGH := $(CELLS_HIGH:%=build/%.spice)
CONFIG := signoff/column_buffer_low.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all netlist sim check test pending signoff clean

all: netlist

netlist: $(NETLISTS) build/buffer_core.spice $(NETLISTS_HIGH) build/buffer_core_high.spice

# xschem wants its user folder, and concurrent runs need the memory undo
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# buffer_core with its five leaves, the schematic that the layout is matched against
build/buffer_core.spice: spice/buffer_core.spice $(NETLISTS)
	cat $^ > $@

# buffer_core_high with its five leaves, the upper channel's schematic
build/buffer_core_high.spice: spice/buffer_core_high.spice $(NETLISTS_HIGH)
	cat $^ > $@

# settle bench at the typical corner, lower channel on its drawn core, upper on the schematic
CHANNEL ?= low

.PHONY: sim-low sim-high

sim: sim-$(CHANNEL)

sim-low: build/buffer_core.spice layout
	signoff sim signoff/column_buffer_low.toml settle --corner tt

sim-high: build/buffer_core_high.spice
	signoff sim signoff/column_buffer_high.toml settle --corner tt

test:
	$(PYTHON) -m pytest -q tests

# the lower channel on its extracted core, the drawn core's own checks, then the upper channel's schematic
signoff: netlist layout
	signoff run $(CONFIG)
	signoff run signoff/buffer_core.toml
	signoff run signoff/column_buffer_high.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test pending rules signoff

clean:
	rm -rf build

# Sweeps outside CI, with configurations written from each channel's sign-off configuration
SWEEPS := build/signoff_sweeps
SWEEP_JOBS ?= 2

.PHONY: crossings trips rules

# One run for each channel, the lower on its drawn core. FAIL (exit 1) is an outcome
# the table shows, so only an error stops the target.
crossings trips: netlist layout
	$(PYTHON) sweeps/configure.py $@
	signoff run sweeps/$@_low.toml -j $(SWEEP_JOBS) --out $(SWEEPS)/$@_low || [ $$? -eq 1 ]
	signoff run sweeps/$@_high.toml -j $(SWEEP_JOBS) --out $(SWEEPS)/$@_high || [ $$? -eq 1 ]
	$(PYTHON) sweeps/tables.py $@ --output doc/$@.md \
	  --channel low $(SWEEPS)/$@_low sweeps/$@_low.toml \
	  --channel high $(SWEEPS)/$@_high sweeps/$@_high.toml

# Datasheet plots outside CI, from a configuration of their own. Only the PNGs in doc/plots are committed.
.PHONY: plots

plots: netlist
	$(PYTHON) plots/plots.py

# LU.b and wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/buffer_core.gds

# Drawn core: Magic in batch, then the EXTBlock that Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout picture

# always redrawn, since a fault patch may leave the script older than the GDS
layout: netlist
	@mkdir -p build/magic
	cd build/magic && rm -f *.mag && echo 'source $(CURDIR)/layout/buffer_core.tcl; gds write $(CURDIR)/build/buffer_core.gds; quit -noprompt' \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) > magic.log 2>&1
	@! grep -i 'error' build/magic/magic.log || { echo "Magic failed, see build/magic/magic.log" >&2; exit 1; }
	$(PYTHON) layout/extblock.py build/buffer_core.gds

picture: layout
	klayout -zz -rd gds=build/buffer_core.gds -rd png=doc/layout.png -r layout/picture.py
