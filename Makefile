# CULVR build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_READY := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist test signoff check lock loop clean

CORNER ?= typical

all: netlist

# Set up the Python environment
$(PYTHON_READY): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# Netlist one schematic
# xschem exits 0 on some failures, so the rule checks that the file was written.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "netlist of $< not written"; exit 1; }

test: netlist $(PYTHON_READY)
	$(PYTHON) -m pytest -q tests

# Sign off every configuration
signoff: netlist $(PYTHON_READY)
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# Run the loop bench (settling run and transistor run) and plot it
lock: netlist $(PYTHON_READY)
	signoff sim signoff/culvr.toml loop --corner $(CORNER)
	$(PYTHON) benches/plot_loop.py build/signoff/culvr.sim.loop/spec/loop/$(CORNER) $(CORNER) \
	  doc/img/lock_transient.png

# Run the whole transistor loop deck, outside CI
loop: netlist $(PYTHON_READY)
	signoff sim benches/loop.toml loop_whole --corner $(CORNER)
	$(PYTHON) benches/plot_loop.py build/signoff/culvr.sim.loop_whole/spec/loop_whole/$(CORNER) \
	  $(CORNER) build/loop_whole_$(CORNER).png

clean:
	rm -rf build
