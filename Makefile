# Jarcap build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp
SHELL := /bin/bash

TOOLS := tclsh yosys openroad sta ngspice magic iverilog vvp signoff patch gnuplot
SEQ_NETLIST := build/seq/jarcap_seq.spice
ROUTED_NETLIST := build/flow/jarcap_seq.spice
FLOW_HOME ?= /opt/orfs/flow
FLOW_RESULTS := build/flow/results/sky130hd/jarcap_seq/base
FLOW_INPUTS := flow/config.mk flow/jarcap_seq.sdc flow/keep_cells.tcl flow/skip_tree.tcl
LAYOUT_GDS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/jarcap_*.tcl))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check-tools seq flow array layout function test tcltests signoff clean

all: function

# Stop early with a plain message when a tool or the kit is missing
check-tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH; Jarcap needs it" >&2; exit 1; }; \
	done
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice || \
	  { echo "make: PDK_ROOT ($(PDK_ROOT)) holds no sky130A kit" >&2; exit 1; }
	@echo 'package require cmdline; package require json; package require tcltest' | tclsh >/dev/null || \
	  { echo "make: tclsh has no tcllib (cmdline, json) or tcltest" >&2; exit 1; }

# Synthesise the sequencer and write its SPICE netlist
seq: $(SEQ_NETLIST)
$(SEQ_NETLIST): rtl/jarcap_seq.sv synth/jarcap_seq.tcl synth/netlist_spice.tcl synth/kept_cells.tcl | check-tools
	@mkdir -p build/seq
	yosys -q -l build/seq/yosys.log -c synth/jarcap_seq.tcl

# Place and route the sequencer with the stock ORFS flow, from a clean folder every time
# The flow's own log goes to build/flow/flow.log, and only its stage lines are shown.
flow: $(ROUTED_NETLIST)
$(FLOW_RESULTS)/6_final.v: $(SEQ_NETLIST) $(FLOW_INPUTS) | check-tools
	@test -f $(FLOW_HOME)/Makefile || { echo "make: FLOW_HOME ($(FLOW_HOME)) holds no ORFS flow" >&2; exit 1; }
	rm -rf build/flow
	@mkdir -p build/flow
	@set -o pipefail; start=$$(date +%s); \
	$(MAKE) --no-print-directory -C build/flow -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) finish \
	  2>&1 | tee build/flow/flow.log | grep --line-buffered -E '^Running |\[ERROR' || \
	  { tail -30 build/flow/flow.log; echo "make: the ORFS flow failed; see build/flow/flow.log" >&2; exit 1; }; \
	echo "make: the ORFS flow took $$(( $$(date +%s) - start )) s"
	@test -s $@ -a -s $(FLOW_RESULTS)/6_final.spef || { echo "make: the flow wrote no routed netlist or SPEF" >&2; exit 1; }

# Write the routed netlist with one wire capacitor a net for the decks
$(ROUTED_NETLIST): $(FLOW_RESULTS)/6_final.v flow/routed_netlist.tcl synth/netlist_spice.tcl | check-tools
	yosys -q -c flow/routed_netlist.tcl

# Type out the array netlist again (committed beside its script)
array: | check-tools
	tclsh spice/gen_array.tcl

# Draw each analog block with the kit's generators; magic reads EOF instead of waiting after a script error
layout: $(LAYOUT_GDS)
build/gds/%.gds: layout/%.tcl | check-tools
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl \
	  </dev/null >build/gds/$*.log 2>&1
	@test -s $@ || { tail -20 build/gds/$*.log; echo "make: magic wrote no $@" >&2; exit 1; }

# Run the whole DAC at tt and print its output per code
function: $(ROUTED_NETLIST) $(LAYOUT_GDS) | check-tools
	signoff sim signoff/jarcap.toml function --corner tt

tcltests: | check-tools
	tclsh tests/all.tcl

signoff: $(ROUTED_NETLIST) $(LAYOUT_GDS) | check-tools
	signoff run signoff/jarcap.toml

# Everything CI runs
test: $(ROUTED_NETLIST) $(LAYOUT_GDS) tcltests | check-tools
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "== CPU time of the sign-off runs"; tclsh tools/cpu_table.tcl || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Runs outside CI, recorded in doc/crossings.md and doc/mismatch.md (EXTRA_OUT=DIR moves their folders)
# EXTRA_JOBS sets how many runs go at once, one ngspice thread each.
EXTRA_DIR = $(or $(EXTRA_OUT),build/extra)
EXTRA_JOBS ?= 2
.PHONY: crossings mismatch blocks noise plots harness

# Run the short benches once at each crossing
crossings: $(ROUTED_NETLIST) $(LAYOUT_GDS) | check-tools
	@mkdir -p $(EXTRA_DIR)
	set -o pipefail; signoff sim bench/extra/crossings.toml pm startup settle seq_gaps wake wake_skew pd_current psrr \
	  --corner ss_hot,ff_cold,ff_hot_low,ss_rc_low,ss_rc_low_fast,ff_rc_high,ff_rc_high_slow \
	  -j $(EXTRA_JOBS) --out $(EXTRA_DIR)/crossings 2>&1 | tee $(EXTRA_DIR)/crossings.log

# Run settle, pm, psrr and startup with 20 seeds at their worst corners
mismatch: $(ROUTED_NETLIST) $(LAYOUT_GDS) | check-tools
	@mkdir -p $(EXTRA_DIR)
	set -o pipefail; signoff sim bench/extra/mismatch.toml settle pm psrr startup \
	  -j $(EXTRA_JOBS) --out $(EXTRA_DIR)/mismatch 2>&1 | tee $(EXTRA_DIR)/mismatch.log

# Run code128 without mismatch and agree's transistor side on the routed sequencer, beside code128 on the phase
# harness, and print the routed edge times that bench/phase_harness.spice copies
harness: $(ROUTED_NETLIST) $(LAYOUT_GDS) | check-tools
	@mkdir -p $(EXTRA_DIR)
	set -o pipefail; signoff sim bench/extra/harness_check.toml harness_edges code128 code128_routed agree_routed \
	  --corner tt,ss_cold,ff_hot --samples 0 -j $(EXTRA_JOBS) --out $(EXTRA_DIR)/harness 2>&1 | tee $(EXTRA_DIR)/harness.log

# Run the block decks of the reset switch and the supply currents
blocks: $(LAYOUT_GDS) | check-tools
	@mkdir -p $(EXTRA_DIR)
	set -o pipefail; signoff sim bench/extra/blocks.toml reset_switch block_current power_down power_down_drift \
	  -j $(EXTRA_JOBS) --out $(EXTRA_DIR)/blocks 2>&1 | tee $(EXTRA_DIR)/blocks.log

# Estimate the output noise, after checking that the kit's poly resistors make thermal noise
noise: $(LAYOUT_GDS) | check-tools
	@mkdir -p $(EXTRA_DIR)
	set -o pipefail; signoff sim bench/extra/noise.toml noise_resistor noise_dac --corner tt,ss_cold,ff_hot \
	  -j $(EXTRA_JOBS) --out $(EXTRA_DIR)/noise 2>&1 | tee $(EXTRA_DIR)/noise.log

# Draw the datasheet curves from fresh runs at tt: the model's worst seed, settling, loop gain and PSRR
PLOT_RUNS = $(EXTRA_DIR)/plots
plots: $(ROUTED_NETLIST) $(LAYOUT_GDS) | check-tools
	@mkdir -p $(EXTRA_DIR)
	signoff sim signoff/jarcap.toml model settle pm psrr --corner tt -j $(EXTRA_JOBS) --out $(PLOT_RUNS)
	worst=$$(tclsh doc/plots/worst.tcl $(PLOT_RUNS)/spec/values.csv dnl) && \
	  tclsh doc/plots/linearity.tcl $(PLOT_RUNS)/spec/model/$$worst/model_codes.txt "model, worst of 20 seeds at tt"
	tclsh doc/plots/settle.tcl $(PLOT_RUNS)/spec/settle/tt "tt, every block extracted"
	tclsh doc/plots/loop.tcl $(PLOT_RUNS)/spec/pm/tt "tt, every block extracted"
	tclsh doc/plots/psrr.tcl $(PLOT_RUNS)/spec/psrr/tt "tt, every block extracted"

clean:
	rm -rf build
