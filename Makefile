# enkbuffer build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := func startup idle loop step offset psrr atb trim mixed
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: all sim check test signoff pending optable results crossings trimlin layout layout-png plots cosim

all: check

# Draw the amplifier core and the bias cell
layout:
	$(LAYOUT_PYTHON) layout/core.py build/gds/refbuf_core.gds
	$(LAYOUT_PYTHON) layout/bias.py build/gds/refbuf_bias.gds

# Compile the register for the mixed-signal bench; d_cosim needs a timescale, which the RTL leaves out
cosim:
	mkdir -p build/cosim
	printf '+timescale+1ns/1ps\n' > build/cosim/timescale.cf
	iverilog -g2012 -c build/cosim/timescale.cf -o build/cosim/refbuf_tmr.vvp rtl/refbuf_tmr.sv

# Picture of the drawn core for the documents
layout-png: layout
	$(LAYOUT_PYTHON) layout/png.py build/gds/refbuf_core.gds doc/layout_core.png

# Run every bench once at the typical corner and print its table
sim: layout cosim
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
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "nothing is pending"; fi

check: layout cosim signoff pending test

# Operating-point table of the documents, at every corner
optable: layout
	$(PYTHON) scripts/optable.py $(CORNERS)

# Results table of README.md, from the last sign-off run
results:
	$(PYTHON) scripts/results.py

# Crossings of the ranges, outside sign-off, into doc/crossings.rst
crossings: layout
	$(PYTHON) scripts/crossings.py

# Every trim code on 30 mismatch samples at tt, outside sign-off, into doc/trimlin.rst
trimlin: layout
	$(PYTHON) scripts/trimlin.py

# Curves and electrical table of the datasheet, from the last sign-off run
plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || { \
		echo "plots: matplotlib is missing, installing it with $(PYTHON) -m pip install matplotlib"; \
		$(PYTHON) -m pip install --quiet matplotlib || exit 1; \
		echo "plots: installed matplotlib"; \
	}
	$(PYTHON) scripts/plots.py
	$(PYTHON) scripts/datasheet_table.py
