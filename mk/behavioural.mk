# Behavioural closed loop

BEHAVIOURAL_PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,$(PYTHON))
BEHAVIOURAL_LOGIC := behavioural/letfa_fa_tdc.v $(filter-out rtl/letfa_ctrl_cosim.sv,$(wildcard rtl/*.sv))

# compile the ring model
build/letfa_ring.osdi: behavioural/letfa_ring.va
	@mkdir -p build
	openvaf $< -o $@

# compile the flying adder, TDC and loop logic for d_cosim
build/letfa_behavioural.vvp: $(BEHAVIOURAL_LOGIC)
	@mkdir -p build
	iverilog -g2012 -Wall -s letfa_behavioural -o $@ $(BEHAVIOURAL_LOGIC)

# run the closed loop at tt, then the 2% ring step
behavioural: $(PYTHON_SETUP) build/letfa_ring.osdi build/letfa_behavioural.vvp build/header_tt.spice \
		build/xschem/letfa_refbuf.spice build/xschem/letfa_driver.spice
	$(BEHAVIOURAL_PYTHON) benches/behavioural.py --corner tt
