# Piglux build

SHELL := /bin/bash
ROOT := $(abspath .)
SEQ := build/seq
RTL := rtl/piglux_clock_gate.sv rtl/sequencer.sv
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VENV := build/venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON ?= python3
JOBS ?= $(shell nproc)
export PATH := $(ROOT)/$(VENV)/bin:$(PATH)

.PHONY: all setup seq seq-gates flow benches layout extracted test signoff check frame frames dark-full crossings clean

all: setup seq seq-gates flow layout extracted

# Python packages, in a venv of the project's own
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# generated decks
benches: setup
	$(PYTHON) -m piglux.benches
	$(PYTHON) -m piglux.commutator_bench

# tests, then the whole sign-off; the open items are printed either way
test: setup
	$(PYTHON) -m piglux.benches --check
	$(PYTHON) -m piglux.commutator_bench --check
	$(PYTHON) -m pytest -q

# The drawn blocks sign off first, side by side on two cores each, and then
# the channel on their extractions, which make extracted writes. Each block's
# report is printed when all four are done.
BLOCK_CONFIGS := signoff/piglux_capacitors.toml signoff/piglux_commutator.toml signoff/piglux_ota.toml signoff/piglux_cmfb.toml
LOGS := build/logs

signoff: all
	mkdir -p $(LOGS)
	status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	    signoff run $$config -j 2 > $(LOGS)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do \
	    echo "== $$config"; cat $(LOGS)/$$(basename $$config .toml).log; echo; \
	done; \
	echo "== signoff/piglux.toml"; signoff run signoff/piglux.toml -j $(JOBS) || status=1; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# The build runs in parallel, the tests beside it.
check:
	$(MAKE) -j $(JOBS) all test
	$(MAKE) signoff

# One 25 nA frame at the typical corner, with its plot
# It needs the extracted core but not the routed sequencer.
FRAME_RUN := build/signoff/frame

frame: setup seq layout extracted
	signoff sim studies/piglux_frame.toml frame_25n --corner tt --out $(FRAME_RUN)
	$(PYTHON) -m piglux.plots --frame $(FRAME_RUN)/spec/frame_25n/tt/frames.raw --out build/frame_25n.png

# eight frames at the typical corner, side by side
frames: all
	signoff sim signoff/piglux.toml frames --corner tt
	cat build/signoff/piglux.sim.frames/spec/table.md

# Layout: each layout/piglux_*.tcl draws one block into build/layout
# The other scripts in layout/ are procedures that the blocks source. Magic
# reads its commands from the script, so stdin is closed to stop a script
# that fails from waiting at the prompt.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/piglux_*.tcl))
LAYOUT_PROCS := $(filter-out layout/piglux_%,$(wildcard layout/*.tcl))

layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/%.tcl $(LAYOUT_PROCS)
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	test -f $@ || { cat build/layout/$*.log; exit 1; }

# Netlists of the drawn blocks for the channel's benches
# signoff extracts each block, in its own configuration, as Magic draws it
# finger by finger, and piglux.extracted joins each device's fingers again
# (m and mult), which keeps the channel's long benches near the schematic's
# run time.
EXTRACTED := $(patsubst build/layout/%.gds,build/extracted/joined/%.spice,$(LAYOUT_GDS))

extracted: $(EXTRACTED)

build/extracted/joined/%.spice: build/layout/%.gds piglux/extracted.py $(VENV)/.installed
	signoff extract signoff/$*.toml $* --to build/extracted
	$(PYTHON) -m piglux.extracted build/extracted/$*.spice --out build/extracted/joined

# 32-cycle dark frames at every corner, samples 1 and 2, outside CI
# These take several minutes a run, so they use two cores whatever JOBS is.
dark-full: all
	signoff sim studies/piglux_full.toml dark_full --corner tt,slow_cold,fast_hot,fast_cold -j 2 --out build/signoff/piglux_full
	cat build/signoff/piglux_full/spec/table.md

# 32-cycle frames at 25 nA at corners of the range that the lock does not name, outside CI
crossings: all
	signoff sim studies/piglux_crossings.toml frame_25n -j 2 --out build/signoff/piglux_crossings
	cat build/signoff/piglux_crossings/spec/table.md

# Verilator library for d_cosim
# vlnggen names the library after its .v argument, so a one-line .v file
# pulls in the SystemVerilog sources. --x-initial-edge gives the time-zero
# edges of an event simulator, without which pd held high from time zero
# never resets the gated flops.
seq: $(SEQ)/piglux_seq.so

$(SEQ)/piglux_seq.so: $(RTL) rtl/piglux_seq_cosim.sv Makefile
	rm -rf $(SEQ)/piglux_seq_obj_dir $@
	mkdir -p $(SEQ)
	printf '`include "%s"\n' $(addprefix $(ROOT)/,$(RTL)) $(ROOT)/rtl/piglux_seq_cosim.sv > $(SEQ)/piglux_seq.v
	cd $(SEQ) && ngspice vlnggen -- --x-initial-edge --top-module piglux_seq_cosim piglux_seq.v > vlnggen.log 2>&1
	test -f $@ || { cat $(SEQ)/vlnggen.log; exit 1; }

# Gate netlist on sky130_fd_sc_hd, as SPICE
# write_spice takes port order from the cell modules, so the cells are
# declared again in the order of the kit's SPICE. Each instance gets its
# supply pins tied to constants, which write_spice names vdd and vss.
# -nofsm keeps the binary state code, so unused codes still decode to SLEEP.
seq-gates: $(SEQ)/sequencer_gates.spice

$(SEQ)/sequencer_gates.spice: $(RTL) Makefile
	mkdir -p $(SEQ)
	awk '/^\.subckt sky130_fd_sc_hd__/ { \
	        ports = ""; for (i = 3; i <= NF; i++) ports = ports (i > 3 ? ", " : "") $$i; \
	        printf "(* blackbox *) module %s(%s); inout %s; endmodule\n", $$2, ports, ports }' \
	    $(CELL_SPICE) > $(SEQ)/cells_spice_order.v
	cd $(SEQ) && TMPDIR=/tmp yosys -q -l synth.log -p " \
	    read_liberty -lib $(LIBERTY); \
	    read_slang -D SYNTHESIS $(addprefix $(ROOT)/,$(RTL)) --top sequencer; \
	    synth -top sequencer -flatten -nofsm; \
	    dfflibmap -liberty $(LIBERTY); \
	    abc -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *probe*; \
	    opt_clean -purge; \
	    stat -liberty $(LIBERTY); \
	    write_verilog -noattr sequencer_mapped.v"
	sed -E "/^ +sky130_fd_sc_hd__\S+ \S+ \($$/a\    .VPWR(1'b1), .VPB(1'b1), .VGND(1'b0), .VNB(1'b0)," \
	    $(SEQ)/sequencer_mapped.v > $(SEQ)/sequencer_powered.v
	cd $(SEQ) && TMPDIR=/tmp yosys -q -l spice.log -p " \
	    read_verilog cells_spice_order.v; \
	    read_verilog sequencer_powered.v; \
	    hierarchy; \
	    write_spice -pos vdd -neg vss sequencer_gates.spice"
	sed -i -E 's/^(\.SUBCKT sequencer .*)$$/\1 vdd vss/I' $@

# Sequencer through the stock OpenROAD flow
# flow/run.sh routes it from scratch into build/flow and writes the routed
# netlist (sequencer_routed.v) and its SPICE with wire capacitance for the
# sleep bench (sequencer_routed.spice). This is the only run of the flow: the
# seq_flow bench reads it for the figures, the equivalence proof and the LVS,
# and seq_bench and the sleep bench simulate its netlists. The LVS scripts in
# flow/ belong to the bench, so a change to them does not route again.
FLOW_OUT := build/flow
FLOW_FILES := $(filter-out flow/lvs_%,$(wildcard flow/*))

flow: $(FLOW_OUT)/sequencer_routed.spice

$(FLOW_OUT)/sequencer_routed.spice: $(RTL) $(FLOW_FILES) piglux/seq_flow.py $(VENV)/.installed
	PYTHON=$(PYTHON) flow/run.sh $(FLOW_OUT)

clean:
	rm -rf $(SEQ) build/signoff

# Frequency response plot: f(x), the model and tone frames of the transistors at tt, outside CI
# It reads the parameters of a model bench run at tt and runs six tone frames on two cores.
.PHONY: model-plot
model-plot: all
	signoff sim signoff/piglux.toml model --corner tt --out build/signoff/model_tt
	$(PYTHON) -m piglux.model_plot build/signoff/model_tt/spec/model/tt/model/parameters.json --out doc/model_response.png
