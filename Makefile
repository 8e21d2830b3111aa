PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/clasp.toml
CORE_CONFIG := signoff/clasp_core.toml
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all rtl logic model layout layout-plot flow test signoff check macro oplist crossings datasheet kit-rules record-noise record-trim record-rejection record-handover clean

all: rtl model

rtl: build/rtl/clasp_sar.vvp

build/rtl/clasp_sar.vvp: rtl/clasp_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the trim logic's own Icarus benches, as signoff runs them
LOGIC_BENCHES := sar_bench sar_reset

logic:
	mkdir -p build/logic
	for bench in $(LOGIC_BENCHES); do SIGNOFF_DIR=build/logic $(PYTHON) -m clasp.logic $$bench || exit 1; done

model: build/model/clasp_buffer.osdi

build/model/clasp_buffer.osdi: model/clasp_buffer.va
	mkdir -p build/model
	openvaf $< -o $@

# the kit's PCells load only in the klayout program, not in the python module
layout: build/gds/clasp_core.gds

build/gds/clasp_core.gds: layout/clasp_core.py
	mkdir -p build/gds
	$(KLAYOUT) -r layout/clasp_core.py

layout-plot: build/gds/clasp_core.gds
	$(KLAYOUT) -r layout/plot.py

# the stock flow through routing, timed at the slow and fast corners
flow:
	rm -rf build/flow
	$(PYTHON) -m clasp.sar_flow build/flow

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl model layout
	$(SIGNOFF) run $(CORE_CONFIG); core=$$?; $(SIGNOFF) run $(CONFIG); status=$$?; [ $$core -eq 0 ] && exit $$status || exit $$core

check: rtl model test layout kit-rules
	$(SIGNOFF) run $(CORE_CONFIG); core=$$?; $(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; [ $$core -eq 0 ] && exit $$status || exit $$core

macro: rtl layout
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

oplist: layout
	$(SIGNOFF) sim $(CONFIG) oplist --corner tt --schematic --out build/oplist_tt
	$(foreach corner,ss_cold ss_hot ff_hot,$(SIGNOFF) sim $(CONFIG) oplist --corner $(corner) --schematic --at vthr=$(OPLIST_THRESHOLDS) --out build/oplist_$(corner) &&) true
	cat build/oplist_*/spec/oplist/*/command.log

OPLIST_THRESHOLDS := 0.2,0.35,0.4,0.45,0.5,0.6,0.7,0.8

# crossings of the supply, temperature and passive ranges beyond the macro's four corners
CROSSING_CORNERS := ss_cold_high ff_hot_low ff_cold_high ff_cold_low ss_hot_bcs ff_hot_wcs
CROSSING_BENCHES := loop quiescent oplist dac mode handover
CROSSING_THRESHOLDS := 0.2,0.35,0.5,0.8
AT_loop := --at vthr=$(CROSSING_THRESHOLDS)
AT_quiescent := --at vthr=$(CROSSING_THRESHOLDS)
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),crossing-$(bench)-$(corner)))

crossings: $(CROSSING_RUNS)
	cat $(foreach run,$(CROSSING_RUNS),build/crossings/$(run:crossing-%=%)/spec/table.md)

crossing-oplist-%: layout
	$(SIGNOFF) sim design/crossings.toml oplist --corner $* --schematic --at vthr=$(CROSSING_THRESHOLDS) -j 1 --out build/crossings/oplist-$*
	cat build/crossings/oplist-$*/spec/oplist/*/command.log

crossing-%: layout
	$(SIGNOFF) sim design/crossings.toml $(firstword $(subst -, ,$*)) --corner $(patsubst $(firstword $(subst -, ,$*))-%,%,$*) --schematic $(AT_$(firstword $(subst -, ,$*))) -j 1 --out build/crossings/$*

# long records on the model, committed in doc/records
RECORD_CORNERS := tt ss_cold ss_hot ff_hot

record-trim: rtl model layout
	rm -rf build/records/trim
	$(SIGNOFF) sim design/records.toml model_trim --corner tt -j 1 --out build/records/trim
	$(PYTHON) -m clasp.records trim build/records/trim doc/records --command "make record-trim"

record-rejection: rtl model layout
	rm -rf $(foreach corner,$(RECORD_CORNERS),build/records/rejection_$(corner))
	$(foreach corner,$(RECORD_CORNERS),$(SIGNOFF) sim $(CONFIG) model --corner $(corner) -j 1 --out build/records/rejection_$(corner) &&) true
	$(PYTHON) -m clasp.records rejection $(foreach corner,$(RECORD_CORNERS),build/records/rejection_$(corner)) doc/records --command "make record-rejection"

datasheet:
	$(PYTHON) -m clasp.datasheet build/signoff/clasp build/signoff/clasp_core doc/datasheet.md doc/plots

# the hand-over sweep: pair currents, gm, unity-gain frequency and phase margin against thr
HANDOVER_THRESHOLDS := 0.2,0.25,0.3,0.35,0.4,0.45,0.5,0.55,0.6,0.65,0.7,0.75,0.8

# A missed row still leaves its sweep, so the two runs go on past one, and the record stops on
# any corner or threshold whose sweep is missing.
record-handover: rtl model layout
	rm -rf build/records/handover build/records/handover_loop
	-$(SIGNOFF) sim $(CONFIG) handover --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/handover
	-$(SIGNOFF) sim $(CONFIG) loop --corner tt,ss_cold,ss_hot,ff_hot --at vthr=$(HANDOVER_THRESHOLDS) --out build/records/handover_loop
	mkdir -p build/records/handover/spec/loop
	cp -r build/records/handover_loop/spec/loop/. build/records/handover/spec/loop/
	$(PYTHON) -m clasp.handover_record build/records/handover doc/records doc/plots --command "make record-handover"

# output noise at the four corners, an estimate from .noise
record-noise: layout
	$(SIGNOFF) sim $(CONFIG) noise --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/noise
	$(PYTHON) -m clasp.noise build/records/noise doc/records/noise.md

kit-rules: build/gds/clasp_core.gds
	$(PYTHON) -m clasp.kit_rules build/gds/clasp_core.gds

clean:
	rm -rf build spec
