# Jarcap build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp
SHELL := /bin/bash

TOOLS := tclsh yosys ngspice signoff patch
SEQ_NETLIST := build/seq/jarcap_seq.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check-tools seq array function test tcltests signoff clean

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
$(SEQ_NETLIST): rtl/jarcap_seq.sv synth/jarcap_seq.tcl synth/netlist_spice.tcl | check-tools
	@mkdir -p build/seq
	yosys -q -l build/seq/yosys.log -c synth/jarcap_seq.tcl

# Type out the array netlist again (committed beside its script)
array: | check-tools
	tclsh spice/gen_array.tcl

# Run the whole DAC at tt and print its output per code
function: $(SEQ_NETLIST) | check-tools
	signoff sim signoff/jarcap.toml function --corner tt

tcltests: | check-tools
	tclsh tests/all.tcl

signoff: $(SEQ_NETLIST) | check-tools
	signoff run signoff/jarcap.toml

# Everything CI runs
test: $(SEQ_NETLIST) tcltests | check-tools
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "== CPU time of the sign-off runs"; tclsh tools/cpu_table.tcl || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
