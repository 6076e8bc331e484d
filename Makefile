# SAR ADC build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := sar_bootstrap sar_cdac sar_cdac_control sar_comparator sar_offset_trim sar_vcm_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)

RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all netlists logic stress layout test dc signoff crossings plots clean python-packages plot-packages

all: netlists logic stress layout

netlists: $(NETLISTS)

GENERATED := xschem/sar_cdac.sch xschem/sar_cdac_control.sch xschem/sar_offset_trim.sch

# check the generated schematics
# The committed schematics must be exactly what their scripts write.
build/xschem/generated.ok: xschem/make_sar_cdac.py xschem/make_sar_offset_trim.py $(GENERATED)
	@mkdir -p build/xschem/generated
	$(PYTHON) xschem/make_sar_cdac.py build/xschem/generated
	$(PYTHON) xschem/make_sar_offset_trim.py build/xschem/generated
	@for sheet in $(GENERATED); do \
	  cmp -s $$sheet build/xschem/generated/$$(basename $$sheet) || { echo "$$sheet differs from the output of its script"; exit 1; }; \
	done
	@touch $@

build/xschem/sar_cdac.spice build/xschem/sar_cdac_control.spice build/xschem/sar_offset_trim.spice: build/xschem/generated.ok

logic: build/logic/sar_logic.so build/logic/sar_logic_gates.spice

# route the logic for the power bench
# The power bench simulates the routed netlist, because only its clock tree
# and hold buffers keep the short register paths safe at transistor level.
ROUTED := build/flow/results/sky130hd/sar_logic/base/6_final.v

$(ROUTED): rtl/sar_logic.sv flow/config.mk flow/sar_logic.sdc flow/post_cts.tcl flow/run_flow.py
	$(PYTHON) flow/run_flow.py

LOGIC_PORTS = $(shell sed -n '/^\.subckt sar_logic /,/^+ vdd vss/p' spice/sar_logic_cosim.spice | sed 's/^\.subckt sar_logic//; s/^+//')

build/logic/sar_logic_gates.spice: $(ROUTED) rtl/gates_to_spice.py spice/sar_logic_cosim.spice
	@mkdir -p $(@D)
	$(PYTHON) rtl/gates_to_spice.py $< $@ --name sar_logic --ports "$(LOGIC_PORTS)"

# build the d_cosim library
build/logic/sar_logic.so: $(RTL) rtl/build_cosim.sh
	rtl/build_cosim.sh $@ --top-module sar_logic_cosim $(RTL)

# netlist one leaf cell
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >$@.log 2>&1
	@grep -qi '^\.subckt $*' $@ || { cat $@.log; echo "no subcircuit in $@"; exit 1; }

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/sar_cdac.gds

# draw the CDAC array
# Magic exits 0 after an error in the script, so the rule checks the log and the GDS itself.
build/layout/sar_cdac.gds: layout/sar_cdac.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/sar_cdac.log 2>&1
	@if grep -q '^Error' $(@D)/sar_cdac.log || [ ! -s $@ ]; then cat $(@D)/sar_cdac.log; rm -f $@; echo "magic did not write $@"; exit 1; fi
	@grep '^wrote' $(@D)/sar_cdac.log

# plot the drawn array for the block guide
# KLayout is needed here alone, so the plot stays out of all.
doc/sar_cdac_layout.png: build/layout/sar_cdac.gds layout/plot_sar_cdac.py
	$(PYTHON_EXE) layout/plot_sar_cdac.py $< $@ 900

# install measurement packages
python-packages:
	$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy pytest

# install the plotting package
plot-packages: python-packages
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

# plot the datasheet's curves from the last sign-off run
# Run `make signoff` (or CI) first, because the plots read its run folders.
plots: plot-packages
	$(PYTHON) doc/make_plots.py build/signoff/sar_adc --out doc

stress: build/benches/stress_measures.spice

# list gate-oxide stress measures
build/benches/stress_measures.spice: benches/make_stress_measures.py spice/sar_adc.spice spice/sar_dac.spice $(NETLISTS)
	@mkdir -p $(@D)
	$(PYTHON) $< $@ spice/sar_adc.spice spice/sar_dac.spice $(NETLISTS)

test: python-packages
	$(PYTHON) -m pytest -q tests

dc: all python-packages
	signoff sim signoff/sar_adc.toml convert_dc --corner tt

signoff: all
	signoff run signoff/sar_adc.toml

CROSSINGS := ss_hot_low ff_hot_low ff_cold_low ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := comparator vcm_loop vcm_step bootstrap

# run the block benches at the crossings
# Corners of one bench run in turn, because they share the bench's run folder.
crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)

build/crossings/%.log: $(NETLISTS)
	@mkdir -p $(@D)
	@for corner in $(CROSSINGS); do \
	  echo "running $* at $$corner"; \
	  signoff sim crossings/crossings.toml $* --corner $$corner || exit 1; \
	done >$@.part 2>&1
	@mv $@.part $@
	@grep -h "^$* \|^row " $@

clean:
	rm -rf build
