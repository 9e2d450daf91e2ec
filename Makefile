# CULVR build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist test signoff check loop clean

all: netlist

netlist: $(NETLISTS)

# Netlist one schematic
# xschem exits 0 on some failures, so the rule checks that the file was written.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "netlist of $< not written"; exit 1; }

test: netlist
	$(PYTHON) -m pytest -q tests

# Sign off every configuration
signoff: netlist
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# Run the closed loop at the typical corner and plot it
loop: netlist
	signoff sim signoff/culvr.toml loop --corner typical
	$(PYTHON) benches/plot_loop.py build/signoff/culvr.sim.loop/spec/loop/typical doc/img/lock_transient.png

clean:
	rm -rf build
