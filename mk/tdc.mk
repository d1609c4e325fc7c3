# TDC benches

TDC_PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,$(PYTHON))
TDC_CORNER ?= tt
TDC_SAMPLES ?= 256
TDC_TAPS ?= ring
TDC_STEP ?= 19.777
TDC_SUFFIX ?=
TDC_RUN := $(TDC_CORNER)$(if $(filter ring,$(TDC_TAPS)),,_$(TDC_TAPS))$(TDC_SUFFIX)
TDC_REUSE ?=
TDC_FLAGS ?=
TDC_LEAVES := build/xschem/letfa_saff.spice build/xschem/letfa_delay.spice build/xschem/letfa_tapbuf.spice \
	build/xschem/letfa_tgmux2.spice

.PHONY: tdc-test tdc-decode-test tdc-bench tdc-bench-sources tdc-record tdc-lap-power-record

# decoder known-answer tests
tdc-test:
	$(TDC_PYTHON) -m pytest -q tests/test_tdc.py

# loop-logic decode against letfa/tdc.py over clean, bubbled and garbled codes
tdc-decode-test: rtl/letfa_tdc_decode.sv tests/rtl/letfa_tdc_decode_tb.sv tests/rtl/letfa_tdc_decode_vectors.py letfa/tdc.py
	@mkdir -p build/tdc
	$(TDC_PYTHON) tests/rtl/letfa_tdc_decode_vectors.py tests/cases/tdc_decode_vectors.txt
	iverilog -g2012 -o build/tdc/letfa_tdc_decode_tb.vvp rtl/letfa_tdc_decode.sv tests/rtl/letfa_tdc_decode_tb.sv
	vvp -n build/tdc/letfa_tdc_decode_tb.vvp +vectors=tests/cases/tdc_decode_vectors.txt

# read rule on the ring and tap buffers with the eight trees, then power at 100 MHz
tdc-bench: $(TDC_LEAVES) build/header_$(TDC_CORNER).spice
	$(TDC_PYTHON) benches/tdc_bench.py --corner $(TDC_CORNER) --samples $(TDC_SAMPLES) --taps ring

# read rule on tap sources through 200 ohm
tdc-bench-sources: $(TDC_LEAVES) build/header_$(TDC_CORNER).spice
	$(TDC_PYTHON) benches/tdc_bench.py --corner $(TDC_CORNER) --samples $(TDC_SAMPLES) --taps sources

# record one run in runs/ (TDC_TAPS=isolated for buffered tree inputs, TDC_STEP in taps between
# samples, TDC_SUFFIX to name the record, TDC_REUSE=1 to read the last run again)
tdc-record: $(TDC_LEAVES) build/header_$(TDC_CORNER).spice
	@{ echo "command: make tdc-record TDC_CORNER=$(TDC_CORNER) TDC_SAMPLES=$(TDC_SAMPLES) TDC_TAPS=$(TDC_TAPS) TDC_STEP=$(TDC_STEP)$(if $(TDC_SUFFIX), TDC_SUFFIX=$(TDC_SUFFIX))$(if $(TDC_REUSE), TDC_REUSE=1)$(if $(TDC_FLAGS), TDC_FLAGS=\"$(TDC_FLAGS)\")"; \
		date -u; echo "corner: $(TDC_CORNER)"; echo "source: schematic"; } > runs/tdc_$(TDC_RUN).txt
	@/usr/bin/time -f "tdc bench: %U s user, %S s system, %M kB peak of the largest process, %e s wall" \
		$(TDC_PYTHON) benches/tdc_bench.py --corner $(TDC_CORNER) --samples $(TDC_SAMPLES) --taps $(TDC_TAPS) \
		--step $(TDC_STEP) $(if $(TDC_REUSE),--reuse) $(TDC_FLAGS) --work $(CURDIR)/build/tdc/record_$(TDC_RUN) \
		>> runs/tdc_$(TDC_RUN).txt 2>&1; status=$$?; cat runs/tdc_$(TDC_RUN).txt; exit $$status

# lap counters alone, with the reference held low, beside the whole TDC at 100 MHz
tdc-lap-power-record: $(TDC_LEAVES) build/header_$(TDC_CORNER).spice
	@{ echo "command: make tdc-lap-power-record TDC_CORNER=$(TDC_CORNER)"; date -u; \
		echo "corner: $(TDC_CORNER)"; echo "source: schematic"; } > runs/tdc_lap_power_$(TDC_CORNER).txt
	@$(TDC_PYTHON) benches/tdc_lap_power.py --corner $(TDC_CORNER) \
		--work $(CURDIR)/build/tdc/lap_power_$(TDC_CORNER) >> runs/tdc_lap_power_$(TDC_CORNER).txt 2>&1; \
		status=$$?; cat runs/tdc_lap_power_$(TDC_CORNER).txt; exit $$status
