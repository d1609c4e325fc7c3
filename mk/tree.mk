# gated tree benches

TREE_PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,$(PYTHON))
TAPS_CORNER ?= tt
TAPS_REUSE ?=
TREE_CORNERS ?= tt slow fast
TREE_LEAVES := build/xschem/letfa_delay.spice build/xschem/letfa_tapbuf.spice build/xschem/letfa_saff.spice \
	build/xschem/letfa_tgmux2.spice

.PHONY: tree-netlists tree-delay taps-select taps-select-record

# regenerate the flying-adder netlists
tree-netlists:
	python3 tools/make_flying_adder.py .

# tap to tree output and one tree's power, one selected tap, at each corner
tree-delay: $(TREE_LEAVES) $(addprefix build/header_,$(addsuffix .spice,$(TREE_CORNERS)))
	@mkdir -p build/tree; status=0; for corner in $(TREE_CORNERS); do \
		echo "corner $$corner"; \
		sed "s#build/header_tt.spice#build/header_$$corner.spice#; s#\$$PDK_ROOT#$$PDK_ROOT#" benches/fa_tree.sp \
			> build/tree/fa_tree_$$corner.sp; \
		ngspice -b build/tree/fa_tree_$$corner.sp > build/tree/fa_tree_$$corner.log 2>&1 || status=1; \
		grep -q "tree_rise_ps" build/tree/fa_tree_$$corner.log && ! grep -qi "error" build/tree/fa_tree_$$corner.log \
			|| { echo "tree bench failed at $$corner, see build/tree/fa_tree_$$corner.log"; status=1; }; \
		grep "_ps =\|_uw =" build/tree/fa_tree_$$corner.log; \
	done; exit $$status

# every select of eight trees stepped, taps placed against a uniform ring
taps-select: $(TREE_LEAVES) build/header_$(TAPS_CORNER).spice
	$(TREE_PYTHON) benches/taps_select.py --corner $(TAPS_CORNER)

# the same, recorded in runs/ (TAPS_REUSE=1 reads the last run again, TAPS_SUFFIX names a variant)
TAPS_RECORD = taps_select_$(TAPS_CORNER)$(TAPS_SUFFIX)
taps-select-record: $(TREE_LEAVES) build/header_$(TAPS_CORNER).spice
	@{ echo "command: make taps-select-record TAPS_CORNER=$(TAPS_CORNER)$(if $(TAPS_SUFFIX), TAPS_SUFFIX=$(TAPS_SUFFIX))$(if $(TAPS_REUSE), TAPS_REUSE=1)"; \
		date -u; echo "corner: $(TAPS_CORNER)"; echo "source: schematic"; \
		echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice tools benches xschem mk || echo ' with uncommitted changes')"; \
		} > runs/$(TAPS_RECORD).txt
	@/usr/bin/time -f "taps bench: %U s user, %S s system, %M kB peak of the largest process, %e s wall" \
		$(TREE_PYTHON) benches/taps_select.py --corner $(TAPS_CORNER) $(if $(TAPS_REUSE),--reuse) \
		--work $(CURDIR)/build/taps/record_$(TAPS_CORNER)$(TAPS_SUFFIX) >> runs/$(TAPS_RECORD).txt 2>&1; \
		status=$$?; cat runs/$(TAPS_RECORD).txt; exit $$status

# predecode power at 300 MHz at tt, loaded by its tree
.PHONY: predecode-power
predecode-power: build/xschem/letfa_tgmux2.spice build/header_tt.spice
	@mkdir -p build/tree
	sed "s#\$$PDK_ROOT#$$PDK_ROOT#" benches/predecode_power.sp > build/tree/predecode_power.sp
	ngspice -b build/tree/predecode_power.sp > build/tree/predecode_power.log 2>&1
	@! grep -qi "error" build/tree/predecode_power.log && grep -q "predecode_power_uw =" build/tree/predecode_power.log \
		|| { echo "predecode bench failed, see build/tree/predecode_power.log"; exit 1; }
	@grep "predecode_power_uw =\|row_rise " build/tree/predecode_power.log

# tap 16's shift and gate charge with its eight first-level gates idle or selected, recorded in runs/
GATE_CASES ?=
.PHONY: tap-gate-load-record
tap-gate-load-record: $(TREE_LEAVES) build/header_$(TAPS_CORNER).spice
	@{ echo "command: make tap-gate-load-record TAPS_CORNER=$(TAPS_CORNER)$(if $(GATE_CASES), GATE_CASES=$(GATE_CASES))"; \
		date -u; echo "corner: $(TAPS_CORNER)"; echo "source: schematic"; \
		echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice tools benches xschem mk letfa || echo ' with uncommitted changes')"; \
		} > runs/tap_gate_load_$(TAPS_CORNER).txt
	@/usr/bin/time -f "tap gate bench: %U s user, %S s system, %M kB peak of the largest process, %e s wall" \
		$(TREE_PYTHON) benches/tap_gate_load.py --corner $(TAPS_CORNER) $(if $(GATE_CASES),--cases $(GATE_CASES)) \
		>> runs/tap_gate_load_$(TAPS_CORNER).txt 2>&1; \
		status=$$?; cat runs/tap_gate_load_$(TAPS_CORNER).txt; exit $$status
