# azul-column build, simulation and checks

CELLS := bias_mirror input_pair second_stage charge_comparator discharge_comparator
NETLISTS := $(CELLS:%=build/%.spice)
CONFIG := signoff/column_buffer_low.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all netlist sim check test pending signoff clean

all: netlist

netlist: $(NETLISTS) build/buffer_core.spice

# xschem wants its user folder, and concurrent runs need the memory undo
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# buffer_core with its five leaves, the schematic that the layout is matched against
build/buffer_core.spice: spice/buffer_core.spice $(NETLISTS)
	cat $^ > $@

# settle bench at the typical corner
sim: netlist
	signoff sim $(CONFIG) settle --corner tt

test:
	$(PYTHON) -m pytest -q tests

# the channel's rows on the extracted core, then the drawn core's own checks
signoff: netlist layout
	signoff run $(CONFIG)
	signoff run signoff/buffer_core.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test pending rules signoff

clean:
	rm -rf build

# Sweeps outside CI, each with its own configuration written from $(CONFIG)
SWEEPS := build/signoff_sweeps
SWEEP_JOBS ?= 3

.PHONY: crossings trips rules

# FAIL (exit 1) is an outcome the table shows, so only an error stops the target
crossings: netlist
	$(PYTHON) sweeps/configure.py crossings
	signoff run sweeps/crossings.toml -j $(SWEEP_JOBS) --out $(SWEEPS)/crossings || [ $$? -eq 1 ]
	$(PYTHON) sweeps/tables.py crossings --run $(SWEEPS)/crossings --output doc/crossings.md

trips: netlist
	$(PYTHON) sweeps/configure.py trips
	signoff run sweeps/trips.toml -j $(SWEEP_JOBS) --out $(SWEEPS)/trips || [ $$? -eq 1 ]
	$(PYTHON) sweeps/tables.py trips --run $(SWEEPS)/trips --output doc/trips.md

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
