#------------------------------------------------------------------------------
# Makefile   cloq quantizer macro
#------------------------------------------------------------------------------
SIGNOFF   ?= signoff
PDK_ROOT  ?= /opt/pdk
CONFIG    := signoff/cloq.toml
CROSSINGS := signoff/crossings/cloq_crossings.toml
CORNER    ?= typical
BENCHES   := absval sign stability thresholds decision system supply

RTL       := rtl/cloq_trim.sv rtl/cloq_trim_cosim.sv
COSIM     := build/rtl/cloq_trim_cosim.vvp
LAYOUT    := build/layout/cloq_core.gds
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl layout test unit signoff crossings clean $(BENCHES) core flow

# main job: the whole macro at the typical corner
all: system

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s cloq_trim_cosim -o $@ $(RTL)

# drawn core, written into build/layout
layout: $(LAYOUT)

$(LAYOUT): layout/cloq_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cloq_core.tcl < /dev/null

# layout picture, committed
doc/cloq_core_layout.png: $(LAYOUT) layout/cloq_core_png.py
	$(PYTHON_EXE) layout/cloq_core_png.py

# one bench at one corner
$(BENCHES): rtl layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

core: layout
	$(SIGNOFF) sim signoff/cloq_core.toml core --corner $(CORNER)

# trim logic through OpenROAD to detailed routing, outside sign-off
flow:
	mkdir -p build/flow/run
	SIGNOFF_DIR=build/flow/run tclsh benches/flow.tcl

# crossed corners, outside CI; figures go to records/crossed_corners.rst
crossings: rtl layout
	for bench in absval thresholds; do \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --samples 0 | tee build/crossings.$$bench.log; \
	done
	$(SIGNOFF) sim signoff/crossings/cloq_core_crossings.toml core | tee build/crossings.core.log

unit: rtl
	tclsh tests/run.tcl --unit

signoff: rtl layout
	tclsh tests/run.tcl --signoff

# everything CI runs
test: rtl layout
	tclsh tests/run.tcl --unit --signoff

clean:
	rm -rf build spec
