# Shared device cards against the kit's

CARDS_DIR ?= build/cards_test

.PHONY: cards-test cards-record

# every cell edge by edge at each corner, and the mismatch spread at tt
cards-test: $(PYTHON_SETUP) netlists header
	$(PYTHON) benches/cards.py --workdir $(CARDS_DIR)

cards-record: $(PYTHON_SETUP) netlists header
	$(PYTHON) benches/cards.py --workdir $(CARDS_DIR) --record runs/cards_equivalence.txt
