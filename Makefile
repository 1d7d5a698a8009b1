PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables decks layout model rules plots demo test sweeps loads crossings times clean

all: tables layout model

tables:
	$(PYTHON) -m sizing.sweep
	$(PYTHON) -m sizing.delay

# the staircase decks iq.sp and track.sp, committed with their generator
decks:
	$(PYTHON) benches/staircase.py

# the drawn buffer, never committed
layout:
	$(PYTHON) layout/wisp_column.py build/gds/wisp_column.gds

# the Verilog-A model for the model bench, for any x86-64 host
model:
	@mkdir -p build/model
	openvaf --target_cpu generic model/wc_model.va -o build/model/wc_model.osdi

# LU.b and the wide-line spaces measured on the drawn buffer
rules: layout
	$(PYTHON) -m layout.rules build/gds/wisp_column.gds --top wisp_column

# picture of the drawn buffer for the documents
plots: layout
	$(PYTHON_EXE) layout/plot.py build/gds/wisp_column.gds doc/layout.png

# settling time and line error into 600 pF at typical, from the DAC tap
demo:
	signoff sim signoff/wisp_column.toml settle --corner tt
	signoff sim signoff/wisp_column.toml line --corner tt --at cload=600p

test: rules model
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending: what is unmet or not built yet, a row each"
	@cat signoff/pending
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# recorded outside CI: RC against damping and settling, IREF at 0.5 uA, output device width
sweeps:
	$(PYTHON) runs/rc_damping.py
	$(PYTHON) runs/output_sizing.py

# recorded outside CI: minimum stable load and the 30 pF overshoot of each step
loads:
	$(PYTHON) runs/light_load.py

# recorded outside CI: the shortest benches at the crossings of the operating range
crossings:
	$(PYTHON) runs/crossings.py

# wall time of every bench run in the last whole signoff run
times:
	$(PYTHON) runs/bench_times.py

clean:
	rm -rf build
