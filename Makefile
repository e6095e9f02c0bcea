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

signoff: netlist
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test pending signoff

clean:
	rm -rf build
