# LETFA build and test

VENV_PYTHON := .venv/bin/python
PYTHON ?= $(VENV_PYTHON)

# The venv is made only when PYTHON is its interpreter and it is missing.
PYTHON_SETUP := $(filter $(VENV_PYTHON),$(PYTHON))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
HEADERS := build/header_tt.spice build/header_slow.spice build/header_fast.spice
KIT_FET := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice
SHARED_CARDS := build/cards/models_fet_shared.spice

.PHONY: all netlists cards header test unit lock clean

all: $(PYTHON_SETUP) netlists cards header build/letfa_ring.osdi build/letfa_behavioural.vvp logic-cosim

# netlist each leaf cell
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem $<
	@grep -q '^\.subckt $*' $@ || (echo "netlist of $* has no subcircuit"; rm -f $@; exit 1)

netlists: $(NETLISTS)

# Python packages that the scripts import
$(VENV_PYTHON):
	@echo "making .venv with numpy, pytest and matplotlib"
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q numpy pytest matplotlib

# device cards shared by every instance
$(SHARED_CARDS): tools/make_shared_cards.py $(KIT_FET)
	python3 tools/make_shared_cards.py $(KIT_FET) $@

cards: $(SHARED_CARDS)

# corner model headers, on the shared cards and on the kit's
$(HEADERS): tools/make_header.py $(SHARED_CARDS) | $(PYTHON_SETUP)
	$(PYTHON) tools/make_header.py build

header: $(HEADERS)

-include mk/*.mk

# closed loop at typical: idle ring, behavioural settling, then the whole transistor deck in the
# product's mode, as CI runs it (LOCK_OPTIONS= runs the PI loop from the preset codes)
LOCK_OPTIONS ?= --product-mode
lock: $(PYTHON_SETUP) all
	$(PYTHON) benches/loop.py --corner tt --settling --whole-deck tt $(LOCK_OPTIONS)

# unit tests
unit: $(PYTHON_SETUP)
	$(PYTHON) -m pytest -q tests

# tests and sign-off
test: $(PYTHON_SETUP) all unit logic-test cards-test
	signoff run signoff/letfa.toml

clean:
	rm -rf build
