# Loop logic checks

LOGIC_DIR ?= build/logic
LOGIC_RTL := rtl/letfa_ctrl.sv rtl/letfa_logic.sv rtl/letfa_sequencer.sv rtl/letfa_loop.sv \
	rtl/letfa_registers.sv rtl/letfa_quarter.sv rtl/letfa_tdc_decode.sv
LOGIC_COSIM := rtl/letfa_ctrl_cosim.sv
LOGIC_PERIODS ?= 900

# name taps start_position edge_delay preset cfg_n ring_step step_cycle
LOGIC_CASES := \
	tt:181.7137:2000.2961:3.37:485:182:0:0 \
	tt_word_low:182.0:1500.2961:3.37:475:182:0:0 \
	tt_step_up:181.7137:2000.2961:3.37:485:182:0.02:120 \
	tt_step_down:182.4409:1200.7717:3.37:487:182:-0.02:90 \
	slow_half_word:117.0391:800.6173:2.21:312:117:0:0 \
	fast:294.4123:3001.1187:4.63:785:294:0:0 \
	edge_high:339.6071:2500.0833:3.37:906:340:0:0 \
	edge_low:100.3307:700.4471:3.37:267:100:0:0 \
	edge_low_word:100.3307:700.4471:3.37:230:100:0:0

.PHONY: logic-test logic-lint logic-bench logic-reset logic-cosim logic-cosim-smoke logic-record

logic-test: $(PYTHON_SETUP) logic-lint logic-bench logic-reset logic-cosim-smoke
	@echo "logic tests passed"

# lint without timing and read with slang
logic-lint: $(LOGIC_RTL) $(LOGIC_COSIM)
	@mkdir -p $(LOGIC_DIR)
	@echo "lint with Verilator, timing off"
	verilator --lint-only --no-timing --top-module letfa_ctrl_cosim $(LOGIC_COSIM) $(LOGIC_RTL)
	verilator --lint-only --no-timing --top-module letfa_logic $(LOGIC_RTL)
	@echo "read and synthesise with Yosys read_slang"
	yosys -q -l $(LOGIC_DIR)/yosys.log -p "read_slang $(LOGIC_RTL) $(LOGIC_COSIM) --top letfa_ctrl_cosim; \
		hierarchy -check -top letfa_ctrl_cosim; synth -flatten -top letfa_ctrl_cosim"
	yosys -q -l $(LOGIC_DIR)/yosys_logic.log -p "read_slang $(LOGIC_RTL) --top letfa_logic; \
		hierarchy -check -top letfa_logic; synth -flatten -top letfa_logic; stat"

$(LOGIC_DIR)/letfa_ctrl_tb.vvp: $(LOGIC_RTL) tests/rtl/letfa_ctrl_tb.sv
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $@ $^

$(LOGIC_DIR)/letfa_ctrl_reset_tb.vvp: $(LOGIC_RTL) tests/rtl/letfa_ctrl_reset_tb.sv
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $@ $^

$(LOGIC_DIR)/verilator/Vletfa_ctrl_tb: $(LOGIC_RTL) tests/rtl/letfa_ctrl_tb.sv
	@mkdir -p $(LOGIC_DIR)
	verilator --binary --timing -Wno-WIDTHEXPAND -Wno-ZERODLY --Mdir $(LOGIC_DIR)/verilator \
		--top-module letfa_ctrl_tb $^ > $(LOGIC_DIR)/verilator.log

# Some of the cases again with the drift integrator and the word rule on after a plain start from
# the pins, as the bit-true model runs its product's mode. The pins tie calibrate and preset_lock
# low, so these runs take a copy of letfa_logic.sv with the loop's mode tied high, and the copy
# fails when that connection is not found.
LOGIC_ENHANCED_CASES := $(filter tt:% tt_step_up:% slow_half_word:% fast:%,$(LOGIC_CASES))
LOGIC_ENHANCED_RTL := $(patsubst rtl/letfa_logic.sv,$(LOGIC_DIR)/enhanced/letfa_logic.sv,$(LOGIC_RTL))

$(LOGIC_DIR)/enhanced/letfa_logic.sv: rtl/letfa_logic.sv
	@mkdir -p $(LOGIC_DIR)/enhanced
	grep -q '\.enhanced(calibrate || lock_start)' $< || { echo "no .enhanced(calibrate || lock_start) in $<"; exit 1; }
	sed "s/\.enhanced(calibrate || lock_start)/.enhanced(1'b1)/" $< > $@

$(LOGIC_DIR)/enhanced/letfa_ctrl_tb.vvp: $(LOGIC_ENHANCED_RTL) tests/rtl/letfa_ctrl_tb.sv
	iverilog -g2012 -o $@ $^

$(LOGIC_DIR)/enhanced/verilator/Vletfa_ctrl_tb: $(LOGIC_ENHANCED_RTL) tests/rtl/letfa_ctrl_tb.sv
	verilator --binary --timing -Wno-WIDTHEXPAND -Wno-ZERODLY --Mdir $(LOGIC_DIR)/enhanced/verilator \
		--top-module letfa_ctrl_tb $^ > $(LOGIC_DIR)/enhanced/verilator.log

# RTL against the bit-true model, case by case, under Icarus and Verilator
define logic_cases
	@for entry in $(3); do \
		set -- $$(echo $$entry | tr ':' ' '); \
		echo "logic case $$1$(4) under $(2)"; \
		PYTHONPATH=. $(PYTHON) tests/rtl/model_words.py --taps $$2 --start $$3 --delay $$4 \
			--preset $$5 --cfg-n $$6 --step $$7 --step-cycle $$8 --periods $(LOGIC_PERIODS) \
			$(5) --output $(LOGIC_DIR)/words_$$1$(4).hex || exit 1; \
		$(1) +taps=$$2 +start=$$3 +delay=$$4 +preset=$$5 +step=$$7 +step_cycle=$$8 \
			+cfg_n=$$6 +periods=$(LOGIC_PERIODS) +words=$(LOGIC_DIR)/words_$$1$(4).hex $(6) \
			> $(LOGIC_DIR)/bench_$(2)_$$1$(4).log 2>&1; status=$$?; \
		grep -E 'FAIL|checked|PASS' $(LOGIC_DIR)/bench_$(2)_$$1$(4).log; \
		test $$status -eq 0 && grep -q '^PASS' $(LOGIC_DIR)/bench_$(2)_$$1$(4).log || exit 1; \
	done
endef

logic-bench: $(LOGIC_DIR)/letfa_ctrl_tb.vvp $(LOGIC_DIR)/verilator/Vletfa_ctrl_tb \
		$(LOGIC_DIR)/enhanced/letfa_ctrl_tb.vvp $(LOGIC_DIR)/enhanced/verilator/Vletfa_ctrl_tb
	$(call logic_cases,vvp -n $(LOGIC_DIR)/letfa_ctrl_tb.vvp,icarus,$(LOGIC_CASES))
	$(call logic_cases,$(LOGIC_DIR)/verilator/Vletfa_ctrl_tb,verilator,$(LOGIC_CASES))
	$(call logic_cases,vvp -n $(LOGIC_DIR)/enhanced/letfa_ctrl_tb.vvp,icarus,$(LOGIC_ENHANCED_CASES),_enhanced,--enhanced,+enhanced=1)
	$(call logic_cases,$(LOGIC_DIR)/enhanced/verilator/Vletfa_ctrl_tb,verilator,$(LOGIC_ENHANCED_CASES),_enhanced,--enhanced,+enhanced=1)

logic-reset: $(LOGIC_DIR)/letfa_ctrl_reset_tb.vvp
	vvp -n $< > $(LOGIC_DIR)/reset.log; status=$$?; cat $(LOGIC_DIR)/reset.log; \
		grep -q '^PASS' $(LOGIC_DIR)/reset.log && test $$status -eq 0

# d_cosim library; vlnggen names the library after a .v source, so rename it
logic-cosim: $(LOGIC_RTL) $(LOGIC_COSIM)
	@mkdir -p $(LOGIC_DIR)/cosim
	cp $(LOGIC_RTL) $(LOGIC_COSIM) $(LOGIC_DIR)/cosim/
	cd $(LOGIC_DIR)/cosim && rm -rf _obj_dir .so && \
		ngspice -b $$(dirname $$(command -v ngspice))/../share/ngspice/scripts/vlnggen \
		$(notdir $(LOGIC_COSIM) $(LOGIC_RTL)) > vlnggen.log 2>&1 && \
		test -f .so && mv .so letfa_ctrl_cosim.so
	@echo "built $(LOGIC_DIR)/cosim/letfa_ctrl_cosim.so"

# start sequence through d_cosim in ngspice, which checks the port vectors
logic-cosim-smoke: logic-cosim
	$(PYTHON) tests/rtl/cosim_smoke.py --library $(LOGIC_DIR)/cosim/letfa_ctrl_cosim.so \
		--directory $(LOGIC_DIR)

# record the bench and the model figures
logic-record:
	@mkdir -p runs
	{ echo "command: make logic-test"; date -u; echo "corner: none"; \
		echo "source: RTL under Icarus, Verilator and d_cosim, against the bit-true model"; \
		$(MAKE) --no-print-directory logic-test; } \
		> runs/logic_rtl.txt 2>&1 || { cat runs/logic_rtl.txt; exit 1; }
	{ echo "command: python3 -m letfa.model"; date -u; echo "corner: tt (N = 182)"; \
		echo "source: bit-true model"; PYTHONPATH=. $(PYTHON) -m letfa.model; } \
		> runs/logic_model_tt.txt 2>&1 || { cat runs/logic_model_tt.txt; exit 1; }

# Synthesise the loop logic into folder $(1) on Liberty $(2), mapped for a $(3) ps clock. Every
# set of at least LOGIC_GATE_FLOPS flops that share a clock and an enable is clocked through its
# own sky130_fd_sc_hd__dlclkp.
LOGIC_GATE_FLOPS ?= 8

define logic_synth
yosys -q -l $(1)/yosys.log -p "read_slang $(LOGIC_RTL) --top letfa_ctrl; \
	hierarchy -check -top letfa_ctrl; synth -flatten -top letfa_ctrl; \
	clockgate -liberty $(2) -min_net_size $(LOGIC_GATE_FLOPS); \
	dfflibmap -liberty $(2); abc -D $(3) -liberty $(2); opt_clean; \
	stat -liberty $(2); write_verilog -noattr $(1)/letfa_ctrl.v"
@grep "Chip area" $(1)/yosys.log
endef

# clock to output of the increments from the synthesised logic, for the d_cosim delay
LOGIC_CORNER ?= tt
LOGIC_LIB_tt := sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_LIB_slow := sky130_fd_sc_hd__ss_100C_1v60.lib
LOGIC_LIB_fast := sky130_fd_sc_hd__ff_n40C_1v95.lib
LOGIC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/$(LOGIC_LIB_$(LOGIC_CORNER))
LOGIC_STA := $(LOGIC_DIR)/sta_$(LOGIC_CORNER)

.PHONY: logic-sta

# The selects of the start values are left out: they switch once, between equal words.
logic-sta: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_STA)
	@echo "synthesise to sky130_fd_sc_hd at $(LOGIC_CORNER)"
	$(call logic_synth,$(LOGIC_STA),$(LOGIC_LIB),2650)
	@printf '%s\n' \
		"read_liberty $(LOGIC_LIB)" \
		"read_verilog $(LOGIC_STA)/letfa_ctrl.v" \
		"link_design letfa_ctrl" \
		"create_clock -name clk_core -period 2.65 [get_ports clk_core]" \
		"create_clock -name ref_int -period 10 [get_ports ref_int]" \
		"set_clock_groups -asynchronous -group clk_core -group ref_int" \
		"set_input_transition 0.06 [all_inputs]" \
		"set_load 0.01 [all_outputs]" \
		"set_output_delay 0 -clock clk_core [get_ports {inc_*}]" \
		"set words [get_nets {core.loop.retimed_b[*] core.loop.retimed_a[*] core.loop.retimed_qb[*] core.loop.retimed_qa[*]}]" \
		"report_checks -through \$$words -to [get_ports {inc_*}] -path_delay max -digits 3" \
		"report_checks -through \$$words -to [get_ports {inc_*}] -path_delay min -digits 3" \
		> $(LOGIC_STA)/sta.tcl
	@echo "time the increments with OpenSTA"
	sta -no_init -exit $(LOGIC_STA)/sta.tcl > $(LOGIC_STA)/sta.log 2>&1
	@grep -q "data arrival time" $(LOGIC_STA)/sta.log || { cat $(LOGIC_STA)/sta.log; exit 1; }
	@grep -E "^Startpoint|^Endpoint|edge\)$$|data arrival time" $(LOGIC_STA)/sta.log | uniq

# new logic against the RTL of the last whole-deck run, under the loop deck's pins at tt
LOGIC_PRESENT_COMMIT := 0cbf579
LOGIC_EQUIVALENCE_RUNS := 0:10 0.02:10 -0.02:10

.PHONY: logic-equivalence logic-closed

logic-equivalence: $(LOGIC_RTL) tests/rtl/letfa_ctrl_equivalence_tb.sv
	@mkdir -p $(LOGIC_DIR)
	git show $(LOGIC_PRESENT_COMMIT):rtl/letfa_ctrl.sv \
		| sed 's/^module letfa_ctrl (/module letfa_ctrl_present (/' > $(LOGIC_DIR)/letfa_ctrl_present.sv
	iverilog -g2012 -o $(LOGIC_DIR)/equivalence.vvp -s letfa_ctrl_equivalence_tb \
		$(LOGIC_DIR)/letfa_ctrl_present.sv $(LOGIC_RTL) tests/rtl/letfa_ctrl_equivalence_tb.sv
	@for entry in $(LOGIC_EQUIVALENCE_RUNS); do \
		set -- $$(echo $$entry | tr ':' ' '); \
		vvp -n $(LOGIC_DIR)/equivalence.vvp +taps=177.305 +start=1000.3 +delay=3.37 +preset=473 \
			+cfg_n=177 +cycles=330 +step=$$1 +step_cycle=$$2 > $(LOGIC_DIR)/equivalence_$$1.log 2>&1; \
		grep -E '^(equivalence|compared|FAIL|PASS)' $(LOGIC_DIR)/equivalence_$$1.log; \
		grep -q '^PASS' $(LOGIC_DIR)/equivalence_$$1.log || exit 1; \
	done

# Every RTL file at LOGIC_REFERENCE_COMMIT, modules renamed, against the working tree. The runs
# take the bit-true model cases without a step and the steps of logic-equivalence, because this
# bench's flying adder stops when the loop restarts. The 0.1% steps move the word rule's base
# both ways under the preset start.
LOGIC_REFERENCE_COMMIT ?= ea999cc
LOGIC_REFERENCE_CYCLES ?= 330
LOGIC_REFERENCE_RUNS := $(filter-out tt_step_up:% tt_step_down:%,$(LOGIC_CASES)) \
	step_up:177.305:1000.3:3.37:473:177:0.02:10 \
	step_down:177.305:1000.3:3.37:473:177:-0.02:10 \
	small_step_up:177.305:1000.3:3.37:473:177:0.001:10 \
	small_step_down:177.305:1000.3:3.37:473:177:-0.001:10

.PHONY: logic-revision-equivalence logic-revision-record

logic-revision-equivalence: $(LOGIC_RTL) tests/rtl/letfa_ctrl_equivalence_tb.sv
	@mkdir -p $(LOGIC_DIR)/reference
	@echo "take the RTL of $(LOGIC_REFERENCE_COMMIT) as letfa_*_present"
	@for file in $(LOGIC_RTL); do \
		git show $(LOGIC_REFERENCE_COMMIT):$$file | sed -E 's/\<(letfa_[a-z0-9_]+)\>/\1_present/g' \
			> $(LOGIC_DIR)/reference/$$(basename $$file) || exit 1; \
	done
	@echo "compile both with Icarus"
	@if grep -q preset_lock $(LOGIC_DIR)/reference/letfa_ctrl.sv; then \
		echo "the reference has the preset start: run every case again with it"; \
		echo "-DPRESET_LOCK" > $(LOGIC_DIR)/reference/defines; \
	else : > $(LOGIC_DIR)/reference/defines; fi
	iverilog -g2012 $$(cat $(LOGIC_DIR)/reference/defines) \
		-o $(LOGIC_DIR)/revision_equivalence.vvp -s letfa_ctrl_equivalence_tb \
		$(addprefix $(LOGIC_DIR)/reference/,$(notdir $(LOGIC_RTL))) $(LOGIC_RTL) \
		tests/rtl/letfa_ctrl_equivalence_tb.sv 2> $(LOGIC_DIR)/revision_iverilog.log
	@modes=plain; test -s $(LOGIC_DIR)/reference/defines && modes="plain preset_lock"; \
	for mode in $$modes; do \
		for entry in $(LOGIC_REFERENCE_RUNS); do \
			set -- $$(echo $$entry | tr ':' ' '); \
			echo "revision case $$1, $$mode start"; \
			vvp -n $(LOGIC_DIR)/revision_equivalence.vvp +taps=$$2 +start=$$3 +delay=$$4 \
				+preset=$$5 +cfg_n=$$6 +cycles=$(LOGIC_REFERENCE_CYCLES) +step=$$7 +step_cycle=$$8 \
				+$$mode > $(LOGIC_DIR)/revision_$${1}_$$mode.log 2>&1; \
			grep -E '^(equivalence|compared|enhanced|FAIL|PASS)' $(LOGIC_DIR)/revision_$${1}_$$mode.log; \
			grep -q '^PASS' $(LOGIC_DIR)/revision_$${1}_$$mode.log || exit 1; \
		done; \
	done

logic-revision-record:
	@mkdir -p runs
	{ echo "command: make logic-revision-equivalence LOGIC_REFERENCE_COMMIT=$(LOGIC_REFERENCE_COMMIT)"; \
		date -u; echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- rtl mk tests || echo ' with changes')"; \
		echo "corner: none (behavioural ring at the N of each run)"; \
		echo "source: RTL under Icarus with a behavioural ring, TDC and flying adder; every RTL file of $(LOGIC_REFERENCE_COMMIT), modules renamed letfa_*_present, against the working tree; increments, run, ldclk, pd and enhanced_on compared 1 ps after every change of either design"; \
		$(MAKE) --no-print-directory logic-revision-equivalence; } \
		> runs/logic_revision_equivalence.txt 2>&1 || { cat runs/logic_revision_equivalence.txt; exit 1; }
	@grep -E "^(revision|compared|enhanced)" runs/logic_revision_equivalence.txt

# closed loop around behavioural blocks, and the reset test with the calibrating start
logic-closed: $(LOGIC_RTL)
	$(PYTHON) benches/logic.py

# power at tt from the synthesised logic, clk_core at 300 MHz
LOGIC_POWER := $(LOGIC_DIR)/power_tt
LOGIC_POWER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_DENSITY ?= 0.03

.PHONY: logic-power logic-power-record

# Every net but the clocks toggles LOGIC_DENSITY times a ns (0.03 is 0.1 a clk_core period). The
# second report holds every data net still, which leaves the flops' clock pins alone. OpenSTA
# carries the full clock rate through a clock gate, so the third report gives each gate on
# clk_core a generated clock at the reference rate, because every enable on clk_core is
# asserted for at most one edge a reference cycle.
logic-power: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_POWER)
	@echo "synthesise to sky130_fd_sc_hd at tt"
	$(call logic_synth,$(LOGIC_POWER),$(LOGIC_POWER_LIB),3333)
	@printf '%s\n' \
		"read_liberty $(LOGIC_POWER_LIB)" \
		"read_verilog $(LOGIC_POWER)/letfa_ctrl.v" \
		"link_design letfa_ctrl" \
		"create_clock -name clk_core -period 3.333 [get_ports clk_core]" \
		"create_clock -name ref_int -period 10 [get_ports ref_int]" \
		"set_clock_groups -asynchronous -group clk_core -group ref_int" \
		"set_input_transition 0.06 [all_inputs]" \
		"set_load 0.01 [all_outputs]" \
		"puts \"flops on clk_core: [llength [all_registers -clock clk_core]]\"" \
		"puts \"flops on ref_int: [llength [all_registers -clock ref_int]]\"" \
		"puts \"data nets at $(LOGIC_DENSITY) transitions a ns\"" \
		"set_power_activity -global -density $(LOGIC_DENSITY) -duty 0.5" \
		"report_power -digits 4" \
		"puts \"data nets still, clocks only\"" \
		"set_power_activity -global -density 0 -duty 0.5" \
		"report_power -digits 4" \
		"set gates {}" \
		"foreach gate [get_cells -filter {ref_name =~ sky130_fd_sc_hd__dlclkp*}] {" \
		"  set clock_pin [get_pins -of_objects \$$gate -filter {lib_pin_name == CLK}]" \
		"  if {[get_full_name [get_nets -of_objects \$$clock_pin]] == {clk_core}} { lappend gates \$$gate }" \
		"}" \
		"puts \"gated clocks on clk_core: [llength \$$gates] of [llength [get_cells -filter {ref_name =~ sky130_fd_sc_hd__dlclkp*}]] gates\"" \
		"set index 0" \
		"foreach gate \$$gates {" \
		"  set name gated_[incr index]" \
		"  create_generated_clock -name \$$name -source [get_ports clk_core] -divide_by 3 [get_pins -of_objects \$$gate -filter {lib_pin_name == GCLK}]" \
		"  puts \"gated flops on \$$name: [llength [all_registers -clock \$$name]]\"" \
		"}" \
		"puts \"gated flops at one edge a reference cycle, data nets at $(LOGIC_DENSITY) transitions a ns\"" \
		"set_power_activity -global -density $(LOGIC_DENSITY) -duty 0.5" \
		"report_power -digits 4" \
		> $(LOGIC_POWER)/power.tcl
	@echo "report power with OpenSTA"
	sta -no_init -exit $(LOGIC_POWER)/power.tcl > $(LOGIC_POWER)/power.log 2>&1
	@grep -q "^Total " $(LOGIC_POWER)/power.log || { cat $(LOGIC_POWER)/power.log; exit 1; }
	@sed -n '/^flops on/p;/^data nets/p;/^gated/p;/^Group/,/^Total/p' $(LOGIC_POWER)/power.log

logic-power-record:
	@mkdir -p runs
	{ echo "command: make logic-power LOGIC_DENSITY=$(LOGIC_DENSITY)"; date -u; \
		echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- rtl mk || echo ' with changes')"; \
		echo "corner: tt (Liberty sky130_fd_sc_hd__tt_025C_1v80)"; \
		echo "source: RTL synthesised by Yosys with its clock gates, unplaced, no wire load, no clock tree, 10 fF on each output; OpenSTA report_power"; \
		$(MAKE) --no-print-directory logic-power; } > runs/logic_power_tt.txt 2>&1 || { cat runs/logic_power_tt.txt; exit 1; }
	@cat runs/logic_power_tt.txt
