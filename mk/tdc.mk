# TDC benches

TDC_PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,$(PYTHON))
TDC_CORNER ?= tt
TDC_SAMPLES ?= 256
TDC_LEAVES := build/xschem/letfa_saff.spice build/xschem/letfa_delay.spice build/xschem/letfa_tapbuf.spice

.PHONY: tdc-test tdc-bench tdc-bench-sources tdc-record

# decoder known-answer tests
tdc-test:
	$(TDC_PYTHON) -m pytest -q tests/test_tdc.py

# read rule on the ring and tap buffers, then power at 100 MHz
tdc-bench: $(TDC_LEAVES) build/header_$(TDC_CORNER).spice
	$(TDC_PYTHON) benches/tdc_bench.py --corner $(TDC_CORNER) --samples $(TDC_SAMPLES) --taps ring

# read rule on tap sources through 200 ohm
tdc-bench-sources: $(TDC_LEAVES) build/header_$(TDC_CORNER).spice
	$(TDC_PYTHON) benches/tdc_bench.py --corner $(TDC_CORNER) --samples $(TDC_SAMPLES) --taps sources

# record one run in runs/
tdc-record: $(TDC_LEAVES) build/header_$(TDC_CORNER).spice
	@{ echo "command: make tdc-record TDC_CORNER=$(TDC_CORNER) TDC_SAMPLES=$(TDC_SAMPLES)"; date -u; } \
		> runs/tdc_$(TDC_CORNER).txt
	@$(TDC_PYTHON) benches/tdc_bench.py --corner $(TDC_CORNER) --samples $(TDC_SAMPLES) --taps ring \
		>> runs/tdc_$(TDC_CORNER).txt 2>&1; status=$$?; cat runs/tdc_$(TDC_CORNER).txt; exit $$status
