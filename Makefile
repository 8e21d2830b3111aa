PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/clasp.toml
CORE_CONFIG := signoff/clasp_core.toml
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all rtl layout layout-plot test signoff check macro oplist crossings datasheet kit-rules clean

all: rtl

rtl: build/rtl/clasp_sar.vvp

build/rtl/clasp_sar.vvp: rtl/clasp_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the kit's PCells load only in the klayout program, not in the python module
layout: build/gds/clasp_core.gds

build/gds/clasp_core.gds: layout/clasp_core.py
	mkdir -p build/gds
	$(KLAYOUT) -r layout/clasp_core.py

layout-plot: build/gds/clasp_core.gds
	$(KLAYOUT) -r layout/plot.py

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	$(SIGNOFF) run $(CORE_CONFIG); core=$$?; $(SIGNOFF) run $(CONFIG); status=$$?; [ $$core -eq 0 ] && exit $$status || exit $$core

check: rtl test layout kit-rules
	$(SIGNOFF) run $(CORE_CONFIG); core=$$?; $(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; [ $$core -eq 0 ] && exit $$status || exit $$core

macro: rtl
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

oplist:
	$(SIGNOFF) sim $(CONFIG) oplist --corner tt --schematic --out build/oplist_tt
	$(SIGNOFF) sim $(CONFIG) oplist --corner ss_cold --schematic --at vthr=0.2,0.35 --out build/oplist_ss_cold
	$(SIGNOFF) sim $(CONFIG) oplist --corner ff_hot --schematic --at vthr=0.2,0.35 --out build/oplist_ff_hot
	cat build/oplist_*/spec/oplist/*/command.log

# crossings of the supply, temperature and passive ranges beyond the macro's four corners
CROSSING_CORNERS := ss_cold_high ff_hot_low ff_cold_high ss_hot_bcs ff_hot_wcs
CROSSING_BENCHES := loop quiescent oplist dac mode
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),crossing-$(bench)-$(corner)))

crossings: $(CROSSING_RUNS)
	cat $(foreach run,$(CROSSING_RUNS),build/crossings/$(run:crossing-%=%)/spec/table.md)

crossing-oplist-%:
	$(SIGNOFF) sim design/crossings.toml oplist --corner $* --schematic --at vthr=0.2,0.35 -j 1 --out build/crossings/oplist-$*
	cat build/crossings/oplist-$*/spec/oplist/*/command.log

crossing-%:
	$(SIGNOFF) sim design/crossings.toml $(firstword $(subst -, ,$*)) --corner $(patsubst $(firstword $(subst -, ,$*))-%,%,$*) --schematic -j 1 --out build/crossings/$*

datasheet:
	$(PYTHON) -m clasp.datasheet build/signoff/clasp doc/plots

kit-rules: build/gds/clasp_core.gds
	$(PYTHON) -m clasp.kit_rules build/gds/clasp_core.gds

clean:
	rm -rf build spec
