# flying adder benches

FA_CASES := walk w30p3125 toggle32 toggle16 w24
FA_CORNER ?= tt

.PHONY: fa-test fa-parts fa-bench fa-runt fa-duty $(addprefix fa-bench-,$(FA_CASES))

fa-test:
	$(PYTHON) -m pytest -q tests/test_flying_adder.py

fa-parts: netlists header
	$(PYTHON) benches/dco_parts.py $(FA_CORNER)

# rise and fall latency of the toggle and output section with the pad driver, by stage, at
# three corners and three periods; a few CPU-minutes
fa-duty: netlists header build/xschem/letfa_driver.spice
	$(PYTHON) -u benches/duty.py

$(addprefix fa-bench-,$(FA_CASES)): fa-bench-%: netlists header
	$(PYTHON) benches/dco.py $* --corner $(FA_CORNER)

# Walk of all 32 targets with the window, hold release, loops and lap slack of every edge on
# both sub-paths, recorded in runs/. FA_CASE picks another case (toggle16, toggle32) and FA_BIND
# names the paths that decide the result (the others are printed only).
# FA_CORNER=slow_cold takes the slow header at -40 C, and FA_NODE_LOAD adds that many fF to
# every ring node.
FA_BIND ?= b,a,qb,qa
FA_CASE ?= walk
FA_NODE_LOAD ?= 0
FA_PERIODS ?= 16
# FA_START=lead places run and the first targets as the sequencer does, and FA_START=restart
# adds a restart with fresh first targets.
FA_START ?=
FA_RECORD ?= fa_$(FA_CASE)_subpaths_$(FA_CORNER)$(if $(FA_START),_$(FA_START))$(if $(filter-out 0,$(FA_NODE_LOAD)),_load$(FA_NODE_LOAD)f)$(if $(filter-out 16,$(FA_PERIODS)),_$(FA_PERIODS)periods)
# FA_REUSE=1 analyses the tables of the run in build/fa/$(FA_WORK) again without simulating.
# FA_FRAME_FROM names an earlier run folder whose frame table is taken when its frame deck and
# netlist are the same.
FA_WORK ?= $(FA_RECORD)
FA_REUSE ?=
FA_FRAME_FROM ?=

.PHONY: fa-walk-margins
fa-walk-margins: netlists header build/header_$(FA_CORNER).spice
	@record=runs/$(FA_RECORD).txt; name=$(FA_RECORD); \
	command="$(PYTHON) -u benches/dco.py $(FA_CASE) --corner $(FA_CORNER) --bind $(FA_BIND) --node-load $(FA_NODE_LOAD) --periods $(FA_PERIODS)$(if $(FA_START), --start $(FA_START))$(if $(FA_REUSE), --reuse)"; \
	printf 'Command: %s\nDate: %s\nCorner: %s\nCommit: %s\nSource: schematic\n\n' "$$command" "$$(date -u)" \
		$(FA_CORNER) "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice tools benches letfa || echo ' with local changes')" \
		> $$record; \
	mkdir -p build/fa; \
	$(if $(FA_FRAME_FROM),echo "Frame from: $(FA_FRAME_FROM)" | tee -a $$record;) \
	{ LETFA_WORK=build/fa/$(FA_WORK) $(if $(FA_FRAME_FROM),LETFA_FRAME_FROM=$(FA_FRAME_FROM)) \
		/usr/bin/time -v -o build/fa/$$name.time \
		$$command 2>&1; echo $$? > build/fa/$$name.status; } | tee -a $$record; \
	grep -E 'User time|Maximum resident' build/fa/$$name.time | tee -a $$record; \
	status=$$(cat build/fa/$$name.status); \
	exit $$status

# path A's edge 5 cut short by pulling its tree output low for 150 ps
fa-runt: netlists header
	$(PYTHON) benches/dco.py walk --runt --corner $(FA_CORNER)

# Each run holds the ring, taps and both pairs (about 5.6 GB), so the cases run one at a time.
fa-bench: netlists header
	@status=0; for case in $(FA_CASES); do \
		$(PYTHON) benches/dco.py $$case --corner $(FA_CORNER) || status=1; \
	done; exit $$status

# simulator settings against the present one on the walk case, two decks at a time
# TOLERANCE_SETTINGS names the settings to run beside the present one (all when empty).
TOLERANCE_SETTINGS ?=

.PHONY: tolerance-study
tolerance-study: netlists header
	$(PYTHON) -u benches/tolerance.py --corner $(FA_CORNER)$(if $(TOLERANCE_SETTINGS), --settings $(TOLERANCE_SETTINGS))

# Period against word over the clamp at each corner, recorded in runs/, then the gains and the
# plot. Each corner holds a heavy-deck slot for about 20 minutes of CPU.
DCO_CURVE_CORNERS ?= tt slow fast
DCO_CURVE_WORDS ?= 4

.PHONY: dco-curve
dco-curve: netlists header
	@mkdir -p build/range; status=0; for corner in $(DCO_CURVE_CORNERS); do \
		record=runs/dco_curve_$$corner.txt; \
		command="$(PYTHON) benches/range.py --corner $$corner --curve $(DCO_CURVE_WORDS) --workdir build/range/curve_$$corner"; \
		printf 'Command: %s\nDate: %s\nCorner: %s\nSource: schematic\n\n' "$$command" "$$(date -u)" $$corner > $$record; \
		{ $$command; echo $$? > build/range/curve_$$corner.status; } | tee -a $$record; \
		[ "$$(cat build/range/curve_$$corner.status)" = 0 ] || status=1; \
	done; \
	command="$(PYTHON) tools/dco_curve.py runs/dco_curve_*.txt --plot doc/dco_curve.png"; \
	printf 'Command: %s\nDate: %s\nCorners: %s\nSource: schematic\n\n' "$$command" "$$(date -u)" "$(DCO_CURVE_CORNERS)" \
		> runs/dco_curve.txt; \
	$$command | tee -a runs/dco_curve.txt; \
	exit $$status

# delay of the edge merge from each input at one corner, beside the kit's nand2_2, recorded in
# runs/; the two inputs must agree within 1 ps
.PHONY: fa-merge
fa-merge: build/header_$(FA_CORNER).spice
	@mkdir -p build/fa
	@sed "s#\$$PDK_ROOT#$$PDK_ROOT#; s#header_tt#header_$(FA_CORNER)#" benches/fa_merge.sp > build/fa/merge_$(FA_CORNER).sp
	@record=runs/fa_merge_$(FA_CORNER).txt; \
	printf 'Command: ngspice -b build/fa/merge_%s.sp (benches/fa_merge.sp)\nDate: %s\nCorner: %s\nCommit: %s\nSource: schematic\n\n' \
		$(FA_CORNER) "$$(date -u)" $(FA_CORNER) "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches || echo ' with local changes')" \
		> $$record; \
	ngspice -b build/fa/merge_$(FA_CORNER).sp > build/fa/merge_$(FA_CORNER).log 2>&1; \
	awk -v corner=$(FA_CORNER) '/^(kit_)?(rise|fall)_[ab] +=/ { value[$$1] = $$3 * 1e12 } \
		/[Ee]rror/ { failed = 1 } \
		END { n = split("rise_a rise_b fall_a fall_b kit_rise_a kit_rise_b", names, " "); \
			for (i = 1; i <= n; i++) if (!(names[i] in value)) { print "merge bench: no " names[i]; exit 1 } \
			if (failed) { print "merge bench: ngspice reported an error"; exit 1 } \
			printf "merge_rise_ps = %.2f from A, %.2f from B\nmerge_fall_ps = %.2f from A, %.2f from B\n", \
				value["rise_a"], value["rise_b"], value["fall_a"], value["fall_b"]; \
			printf "kit_nand2_2_rise_ps = %.2f from A, %.2f from B\n", value["kit_rise_a"], value["kit_rise_b"]; \
			skew = value["rise_b"] - value["rise_a"]; printf "merge_rise_skew_ps = %.2f\n", skew; \
			if (skew > 1 || skew < -1) { print "merge inputs differ by more than 1 ps"; exit 1 } }' \
		build/fa/merge_$(FA_CORNER).log > build/fa/merge_$(FA_CORNER).out; status=$$?; \
	grep -m1 "Total analysis time" build/fa/merge_$(FA_CORNER).log >> build/fa/merge_$(FA_CORNER).out; \
	cat build/fa/merge_$(FA_CORNER).out | tee -a $$record; exit $$status
