# Clock bench at 300 MHz

CLOCK_CORNER ?= tt

.PHONY: clock-bench

# ring, taps, both flying-adder pairs and drivers on transistors, about 8 minutes of CPU and 6.5 GB
clock-bench: netlists header
	$(PYTHON) benches/clock.py --corner $(CLOCK_CORNER)
