#------------------------------------------------------------------------------
# Makefile   cloq quantizer macro
#------------------------------------------------------------------------------
SIGNOFF   ?= signoff
PDK_ROOT  ?= /opt/pdk
CONFIG    := signoff/cloq.toml
CROSSINGS := signoff/crossings/cloq_crossings.toml
CORNER    ?= typical
BENCHES   := absval sign stability thresholds decision system supply model logic

RTL       := rtl/cloq_trim.sv rtl/cloq_trim_cosim.sv
COSIM     := build/rtl/cloq_trim_cosim.vvp
LAYOUT    := build/layout/cloq_core.gds
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl layout test unit signoff crossings clean $(BENCHES) core flow \
        records model-transfer model-mismatch model-finger plots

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

# records of the model, outside CI; results go to records/
RECORDS := build/records

records: model-transfer model-mismatch model-finger

model-transfer: rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner typical --samples 0 --out $(RECORDS)/clean
	tclsh benches/model_records.tcl transfer $(RECORDS)/clean/spec/model/typical

model-mismatch: layout
	$(SIGNOFF) sim signoff/records/cloq_model_mismatch.toml model_blocks --samples 200 --out $(RECORDS)/mismatch
	tclsh benches/model_records.tcl mismatch $(RECORDS)/mismatch/spec/model_blocks

# The fan-out fault is planted in a copy of the tree, as signoff plants it.
model-finger: model-transfer
	rm -rf $(RECORDS)/finger && mkdir -p $(RECORDS)/finger
	tar -c --exclude=./build --exclude=./.git --exclude=./spec . | tar -x -C $(RECORDS)/finger
	cd $(RECORDS)/finger && patch -p1 < tests/faults/fanout_finger.patch && $(MAKE) rtl layout
	cd $(RECORDS)/finger && $(SIGNOFF) sim $(CONFIG) model --corner typical --samples 0 --out build/run
	tclsh benches/model_records.tcl finger $(RECORDS)/clean/spec/model/typical $(RECORDS)/finger/build/run/spec/model/typical

# datasheet plots, committed; from the last CI run's folders and the records
plots:
	tclsh doc/plots.tcl

unit: rtl
	tclsh tests/run.tcl --unit

signoff: rtl layout
	tclsh tests/run.tcl --signoff

# everything CI runs
test: rtl layout
	tclsh tests/run.tcl --unit --signoff

clean:
	rm -rf build spec
