# SAR ADC build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := sar_bootstrap sar_cdac sar_comparator sar_vcm_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)

RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all netlists logic test dc signoff clean

all: netlists logic

netlists: $(NETLISTS)

logic: build/logic/sar_logic.so

# build the d_cosim library
build/logic/sar_logic.so: $(RTL) rtl/build_cosim.sh
	rtl/build_cosim.sh $@ --top-module sar_logic_cosim $(RTL)

# netlist one leaf cell
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >$@.log 2>&1
	@grep -qi '^\.subckt $*' $@ || { cat $@.log; echo "no subcircuit in $@"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

dc: all
	signoff sim signoff/sar_adc.toml convert_dc --corner tt

signoff: all
	signoff run signoff/sar_adc.toml

clean:
	rm -rf build
