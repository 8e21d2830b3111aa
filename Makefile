PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/clasp.toml

.PHONY: all rtl test signoff check macro oplist datasheet kit-rules clean

all: rtl

rtl: build/rtl/clasp_sar.vvp

build/rtl/clasp_sar.vvp: rtl/clasp_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

check: rtl test
	$(SIGNOFF) run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

macro: rtl
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

oplist:
	$(SIGNOFF) sim $(CONFIG) oplist --corner tt --schematic --out build/oplist_tt
	$(SIGNOFF) sim $(CONFIG) oplist --corner ss_cold --schematic --at vthr=0.2,0.35 --out build/oplist_ss_cold
	$(SIGNOFF) sim $(CONFIG) oplist --corner ff_hot --schematic --at vthr=0.2,0.35 --out build/oplist_ff_hot
	cat build/oplist_*/spec/oplist/*/command.log

datasheet:
	$(PYTHON) -m clasp.datasheet build/signoff/clasp doc/plots

kit-rules:
	$(PYTHON) -m clasp.kit_rules build/gds/clasp_core.gds

clean:
	rm -rf build spec
