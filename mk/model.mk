# Model bench, noise budget and the sweep of N

MODEL_CORNER ?= tt
MODEL_RUN = $(PYTHON) benches/model.py --corner $(MODEL_CORNER) --workdir build/model/$(MODEL_CORNER)

.PHONY: model-bench model-record model-plot model-sweep model-test

model-test:
	$(PYTHON) -m pytest -q tests/test_noise.py tests/test_model.py

model-bench: netlists header
	$(MODEL_RUN)

# record the figures at one corner
model-record: netlists header
	@{ echo "command: make model-record MODEL_CORNER=$(MODEL_CORNER) $(MODEL_OPTIONS)"; date -u; \
		echo "corner: $(MODEL_CORNER)"; echo "commit: $$(git rev-parse --short HEAD)"; \
		echo "source: schematic block runs, then the bit-true model"; \
		/usr/bin/time -f "model bench: %U s user, %S s system, %M kB peak, %e s wall" \
		$(MODEL_RUN) $(MODEL_OPTIONS) 2>&1; } > runs/model_$(MODEL_CORNER)$(MODEL_SUFFIX).tmp
	@mv runs/model_$(MODEL_CORNER)$(MODEL_SUFFIX).tmp runs/model_$(MODEL_CORNER)$(MODEL_SUFFIX).txt
	@tail -30 runs/model_$(MODEL_CORNER)$(MODEL_SUFFIX).txt

# phase noise by source at slow, drawn by a recorded run
model-plot:
	$(MAKE) model-record MODEL_CORNER=slow MODEL_SUFFIX=_plot \
		MODEL_OPTIONS="--plot doc/phase_noise_slow.png"

# N across multiples of 3 in steps of 0.002, with the period histogram of each case. Give
# MODEL_SWEEP_OPTIONS=--enhanced and a MODEL_SWEEP_SUFFIX for the product's mode.
MODEL_SWEEP_OPTIONS ?=
MODEL_SWEEP_SUFFIX ?=
MODEL_SWEEP_RECORD = runs/model_sweep_n$(MODEL_SWEEP_SUFFIX)

model-sweep:
	@{ echo "command: make model-sweep MODEL_SWEEP_OPTIONS=\"$(MODEL_SWEEP_OPTIONS)\" MODEL_SWEEP_SUFFIX=$(MODEL_SWEEP_SUFFIX)"; \
		date -u; echo "corner: none, bit-true model"; echo "commit: $$(git rev-parse --short HEAD)"; \
		echo "source: model"; $(PYTHON) tools/sweep_n.py $(MODEL_SWEEP_OPTIONS); } > $(MODEL_SWEEP_RECORD).tmp
	@mv $(MODEL_SWEEP_RECORD).tmp $(MODEL_SWEEP_RECORD).txt
	@tail -5 $(MODEL_SWEEP_RECORD).txt

# The period in each reference cycle around a 2% reference step, PI loop and product's mode
# (preset start), at the taps and preset word of the transistor deck at tt (runs/lock_tt_*).
MODEL_STEP_OPTIONS ?= --taps 176.481 --preset 471 --cfg-n 176
MODEL_STEP_SUFFIX ?= _tt

model-step:
	@{ echo "command: make model-step MODEL_STEP_OPTIONS=\"$(MODEL_STEP_OPTIONS)\" MODEL_STEP_SUFFIX=$(MODEL_STEP_SUFFIX)"; \
		date -u; echo "corner: none, bit-true model"; echo "commit: $$(git rev-parse --short HEAD)"; \
		echo "source: model"; $(PYTHON) tools/step_model.py $(MODEL_STEP_OPTIONS); } > runs/model_step$(MODEL_STEP_SUFFIX).tmp
	@mv runs/model_step$(MODEL_STEP_SUFFIX).tmp runs/model_step$(MODEL_STEP_SUFFIX).txt
	@tail -3 runs/model_step$(MODEL_STEP_SUFFIX).txt
