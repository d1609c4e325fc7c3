# LETFA build and test

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
HEADERS := build/header_tt.spice build/header_slow.spice build/header_fast.spice

.PHONY: all netlists header test unit lock clean

all: netlists header build/letfa_ring.osdi build/letfa_behavioural.vvp logic-cosim

# netlist each leaf cell
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem $<
	@grep -q '^\.subckt $*' $@ || (echo "netlist of $* has no subcircuit"; rm -f $@; exit 1)

netlists: $(NETLISTS)

# corner model headers
$(HEADERS): tools/make_header.py
	$(PYTHON) tools/make_header.py build

header: $(HEADERS)

-include mk/*.mk

# closed loop at typical
lock: all
	$(PYTHON) benches/loop.py --corner tt --stop-ns 280

# unit tests
unit:
	$(PYTHON) -m pytest -q tests

# tests and sign-off
test: all unit logic-test
	signoff run signoff/letfa.toml

clean:
	rm -rf build
