# flying adder benches

FA_CASES := w30p3125 w24 w19p5 toggle32 toggle16 walk
FA_CORNER ?= tt

.PHONY: fa-test fa-parts fa-bench fa-timing $(addprefix fa-bench-,$(FA_CASES))

fa-test:
	$(PYTHON) -m pytest -q tests/test_flying_adder.py

fa-parts: netlists header
	$(PYTHON) benches/dco_parts.py $(FA_CORNER)

$(addprefix fa-bench-,$(FA_CASES)): fa-bench-%: netlists header
	$(PYTHON) benches/dco.py $* --corner $(FA_CORNER)

fa-bench: netlists header
	@status=0; for case in $(FA_CASES); do \
		$(PYTHON) benches/dco.py $$case --corner $(FA_CORNER) || status=1; \
	done; exit $$status

# time 2 ns of the whole flying adder with the taps running
fa-timing: netlists header
	$(PYTHON) benches/dco.py w30p3125 --corner $(FA_CORNER) --timing
