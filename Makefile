PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/clasp.toml

.PHONY: all rtl test signoff check macro op clean

all: rtl

rtl: build/rtl/clasp_sar.vvp

build/rtl/clasp_sar.vvp: rtl/clasp_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

check: rtl test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

macro: rtl
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

clean:
	rm -rf build spec
