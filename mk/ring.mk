# Ring, tap buffer and driver benches

RING_CORNER ?= tt
RING_TAP_LOAD ?= gated
RING_HEADER := build/header_$(RING_CORNER).spice
RING_RUN := PYTHONPATH=. $(PYTHON) -m letfa.ring
RING_RECORD := runs/ring_$(RING_CORNER)$(if $(filter open,$(RING_TAP_LOAD)),_open_trees)

.PHONY: ring-bench driver-bench refbuf-bench ring-corners ring-record driver-record ring-mismatch \
	ring-mismatch-record ring-crossings

ring-bench: netlists header $(RING_HEADER)
	$(RING_RUN) ring --header $(RING_HEADER) --tap-load $(RING_TAP_LOAD)

driver-bench: netlists header $(RING_HEADER)
	$(RING_RUN) driver --header $(RING_HEADER)

refbuf-bench: netlists header $(RING_HEADER)
	$(RING_RUN) refbuf --header $(RING_HEADER)

# run the ring at every corner, one ngspice at a time
ring-corners: netlists header
	@for corner in tt slow fast; do \
		echo "ring bench at $$corner"; \
		$(RING_RUN) ring --header build/header_$$corner.spice || exit 1; \
	done

# record a run under runs/ (RING_TAP_LOAD=open for the earlier four open tree inputs a tap)
ring-record: netlists header $(RING_HEADER)
	@{ echo "command: make ring-bench RING_CORNER=$(RING_CORNER) RING_TAP_LOAD=$(RING_TAP_LOAD)"; date -u; \
		echo "corner: $(RING_CORNER)"; echo "source: schematic"; \
		$(RING_RUN) ring --header $(RING_HEADER) --tap-load $(RING_TAP_LOAD); } > $(RING_RECORD).tmp
	@mv $(RING_RECORD).tmp $(RING_RECORD).txt
	@cat $(RING_RECORD).txt

driver-record: netlists header $(RING_HEADER)
	@{ echo "command: make driver-bench RING_CORNER=$(RING_CORNER)"; date -u; \
		echo "corner: $(RING_CORNER)"; echo "source: schematic"; \
		$(RING_RUN) driver --header $(RING_HEADER); \
		$(RING_RUN) refbuf --header $(RING_HEADER); } > runs/driver_$(RING_CORNER).tmp
	@mv runs/driver_$(RING_CORNER).tmp runs/driver_$(RING_CORNER).txt
	@cat runs/driver_$(RING_CORNER).txt

# ring at tt with the kit's device mismatch, seed fixed by the header
build/header_tt_mismatch.spice: build/header_tt.spice
	sed 's/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/' $< > $@
	@grep -q '^\.param MC_MM_SWITCH=1' $@ || (echo "mismatch switch not found in $<"; rm -f $@; exit 1)

ring-mismatch: netlists header build/header_tt_mismatch.spice
	$(RING_RUN) ring --header build/header_tt_mismatch.spice --tap-load $(RING_TAP_LOAD)

ring-mismatch-record: netlists header build/header_tt_mismatch.spice
	@{ echo "command: make ring-mismatch"; date -u; \
		echo "corner: tt with the kit's mismatch"; echo "source: schematic"; \
		$(RING_RUN) ring --header build/header_tt_mismatch.spice; } > runs/ring_tt_mismatch.tmp
	@mv runs/ring_tt_mismatch.tmp runs/ring_tt_mismatch.txt
	@cat runs/ring_tt_mismatch.txt

# crossings outside the three corners: slow and cold, fast and hot at low supply
build/header_slow_cold.spice: build/header_slow.spice
	sed 's/^\.temp 125$$/.temp -40/' $< > $@
	@grep -q '^\.temp -40$$' $@ || (echo "temperature not set in $@"; rm -f $@; exit 1)

build/header_fast_hot.spice: build/header_fast.spice
	sed -e 's/^\.temp -40$$/.temp 125/' -e 's/^\.param vdd=1.89$$/.param vdd=1.71/' $< > $@
	@grep -q '^\.param vdd=1.71$$' $@ || (echo "supply not set in $@"; rm -f $@; exit 1)

ring-crossings: netlists header build/header_slow_cold.spice build/header_fast_hot.spice
	@for corner in slow_cold fast_hot; do \
		$(MAKE) --no-print-directory ring-record RING_CORNER=$$corner || exit 1; \
	done
