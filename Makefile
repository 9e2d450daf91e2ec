# CULVR build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_READY := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist test signoff check lock loop plots crossings clean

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

# Run folders and plots of the loop benches
# Only a typical run replaces the committed plot.
LOCK_RUN = build/signoff/culvr.sim.loop/spec/loop/$(CORNER)
LOOP_RUN = build/signoff/culvr.sim.loop_whole/spec/loop_whole/$(CORNER)
LOCK_PLOT = build/lock_transient_$(CORNER).png
ifeq ($(CORNER),typical)
LOCK_PLOT = doc/img/lock_transient.png
endif

# Run the loop bench (whole transistor deck and model comparison) and plot it
# signoff sim prints nothing until the bench ends, so the bench's log is shown as it grows.
# The bench runs unbuffered, because Python holds figure lines back from a file until it
# exits. A missed row still gets its corners line and plot, and then fails make with
# signoff sim's status.
lock: netlist $(PYTHON_READY)
	@echo "signoff sim signoff/culvr.toml loop --corner $(CORNER)"; \
	status=0; \
	PYTHONUNBUFFERED=1 $(PYTHON) benches/follow.py $(LOCK_RUN)/command.log -- \
	  signoff sim signoff/culvr.toml loop --corner $(CORNER) || status=$$?; \
	$(PYTHON) benches/row_corners.py signoff/culvr.toml loop $(CORNER) \
	  || [ $$status -ne 0 ] || status=1; \
	$(PYTHON) benches/plot_loop.py $(LOCK_RUN) $(CORNER) $(LOCK_PLOT) \
	  || [ $$status -ne 0 ] || status=1; \
	exit $$status

# Run the loop bench's lock run without the model comparison, outside CI
loop: netlist $(PYTHON_READY)
	PYTHONUNBUFFERED=1 $(PYTHON) benches/follow.py $(LOOP_RUN)/command.log -- \
	  signoff sim benches/loop.toml loop_whole --corner $(CORNER)
	$(PYTHON) benches/plot_loop.py $(LOOP_RUN) $(CORNER) build/loop_whole_$(CORNER).png

# Plot the tuning curves at every corner and the phase noise at slow
plots: netlist $(PYTHON_READY)
	signoff sim --out build/signoff/plots_bands --corner typical,slow,fast --samples 0 -j 3 \
	  signoff/culvr.toml bands
	$(PYTHON) benches/plot_bands.py doc/img/tuning_curves.png \
	  $(foreach corner,typical slow fast,$(corner)=build/signoff/plots_bands/spec/bands/$(corner))
	signoff sim --out build/signoff/plots_model --corner slow signoff/culvr.toml model
	$(PYTHON) -c "import sys; from PIL import Image; Image.open(sys.argv[1]).convert('RGB').quantize(64).save(sys.argv[2], optimize=True)" \
	  build/signoff/plots_model/spec/model/slow/noise/phase_noise.png doc/img/phase_noise.png

# Run each block's shortest bench at the corner crossings, outside CI
CROSSINGS := slow_cold fast_hot slow_fast_passives fast_slow_passives
CROSSING_BENCHES := bandgap_start bandgap_preset ldo_dc ring_band vco_buf outbuf div2 div4 \
  div23_cml cml2cmos divchain counter pfd_window cp_currents cp_int_preset

# Keep going after a failed run so that one broken block does not hide the others
crossings: netlist $(PYTHON_READY)
	@mkdir -p build/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    echo "$$bench at $$corner"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner \
	      >build/crossings/$$bench.$$corner.txt 2>&1 || status=1; \
	    cat build/crossings/$$bench.$$corner.txt; \
	  done; \
	done; \
	exit $$status

clean:
	rm -rf build
