PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables decks layout logic model seq_bench seq_reset seq_flow rules plots demo test sweeps loads study switch crossings bands kicks branch_current times clean

all: tables layout logic model

tables:
	$(PYTHON) -m sizing.sweep
	$(PYTHON) -m sizing.delay

# the staircase decks iq.sp and track.sp, and the staircases of the recorded runs in runs/,
# committed with their generators
decks:
	$(PYTHON) benches/staircase.py
	$(PYTHON) runs/staircases.py

# the drawn buffer, never committed
layout:
	$(PYTHON) layout/wisp_column.py build/gds/wisp_column.gds

# pol_seq synthesised on the kit's typical cells, and as an ngspice subcircuit of those cells
logic: build/logic/pol_seq.spice

build/logic/pol_seq.v: rtl/pol_seq.sv flow/synth.tcl
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c flow/synth.tcl

build/logic/pol_seq.spice: build/logic/pol_seq.v flow/gate_spice.py
	$(PYTHON) -m flow.gate_spice build/logic/pol_seq.v --top pol_seq -o $@

# the sequencer's testbench and reset test, on the RTL and on the netlist with the kit's cell models;
# each run has its own folder under signoff
TB_DIR = $(or $(SIGNOFF_DIR),build/tb)
CELL_MODELS = $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)
seq_bench_sources = tb/seq_bench.sv tb/pair_model.sv
seq_reset_sources = tb/seq_reset.sv

# The kit's cell models draw a "sorry" from Icarus for every edge path with ifnone, so the
# compiler's messages go to a log that is shown only when it fails.
seq_bench seq_reset: build/logic/pol_seq.v
	@mkdir -p $(TB_DIR)
	@echo "$@: RTL"
	@iverilog -g2012 -o $(TB_DIR)/$@_rtl.vvp $($@_sources) rtl/pol_seq.sv 2> $(TB_DIR)/$@_rtl.log \
		|| { cat $(TB_DIR)/$@_rtl.log; exit 1; }
	@vvp -n $(TB_DIR)/$@_rtl.vvp
	@echo "$@: gate-level netlist"
	@iverilog -g2012 -o $(TB_DIR)/$@_gate.vvp $($@_sources) build/logic/pol_seq.v $(CELL_MODELS) \
		2> $(TB_DIR)/$@_gate.log || { cat $(TB_DIR)/$@_gate.log; exit 1; }
	@vvp -n $(TB_DIR)/$@_gate.vvp

# pol_seq through the stock OpenROAD flow into build/flow, with the kit's DRC of its GDS
seq_flow:
	$(PYTHON) -m flow.run_flow

# the Verilog-A model for the model bench, for any x86-64 host
model:
	@mkdir -p build/model
	openvaf --target_cpu generic model/wc_model.va -o build/model/wc_model.osdi

# LU.b and the wide-line spaces measured on the drawn buffer
rules: layout
	$(PYTHON) -m layout.rules build/gds/wisp_column.gds --top wisp_column

# the datasheet's curves from signoff sim runs at this commit, and the picture of the drawn buffer
plots: layout
	$(PYTHON) doc/plots.py
	$(PYTHON_EXE) layout/plot.py build/gds/wisp_column.gds doc/layout.png

# settling time and line error into 600 pF at typical, from the DAC tap
demo:
	signoff sim signoff/wisp_column.toml settle --corner tt
	signoff sim signoff/wisp_column.toml line --corner tt --at cload=600p

test: rules logic model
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

# recorded outside CI: minimum stable load, each 30 pF step at IREF 1 and 2 uA, and GP and GN behind them
loads:
	$(PYTHON) runs/light_load.py

# recorded outside CI: the redesign attempts on the schematic, bare and with the drawing's wiring
study: layout
	signoff extract signoff/wisp_column_drawn.toml
	$(PYTHON) sizing/mirror.py
	$(PYTHON) runs/redesign_study.py

# recorded outside CI: 20 mV steps through the pair's switch into 30 pF and 600 pF
switch:
	$(PYTHON) runs/switch_steps.py

# recorded outside CI: the shortest benches at the crossings of the operating range, and the
# tracking staircase into 30 pF at every crossing of supply and temperature with tt, ss and ff
crossings:
	$(PYTHON) runs/crossings.py --benches line comparator steps park pair_control pair_reset
	$(PYTHON) runs/crossings.py --benches track --out runs/crossings_track.csv

# recorded outside CI: tracking through both hand-over bands in 10 mV stairs at every corner
bands:
	$(PYTHON) runs/bands.py

# recorded outside CI: steps from 0.1 V and VDD - 0.1 V onto both hand-over bands in 5 mV, into
# 30 pF at a 1 ns step; KICKS_OPTIONS narrows the crossings and chunks (python3 runs/kicks.py -h)
kicks:
	$(PYTHON) runs/kicks.py $(KICKS_OPTIONS)

# recorded outside CI: supply current by branch over the iq staircase at tt, on the schematic
branch_current:
	$(PYTHON) runs/branch_current.py

# wall time of every bench run in the last whole signoff run
times:
	$(PYTHON) runs/bench_times.py

clean:
	rm -rf build
