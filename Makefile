# enkbuffer build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := func startup idle loop step offset psrr atb
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: all sim check test signoff pending optable results crossings

all: check

# Run every bench once at the typical corner and print its table
sim:
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		$(SIGNOFF) sim signoff/refbuf.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# Unit tests of the measurement code
test:
	$(PYTHON) tests/run_tests.py

# Sign-off on every configuration, then the open items
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: signoff pending test

# Operating-point table of the documents, at every corner
optable:
	$(PYTHON) scripts/optable.py $(CORNERS)

# Results table of README.md, from the last sign-off run
results:
	$(PYTHON) scripts/results.py

# Crossings of the ranges, outside sign-off, into doc/crossings.rst
crossings:
	$(PYTHON) scripts/crossings.py
