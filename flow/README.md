# Sequencer flow

The phase sequencer (rtl/jarcap_seq.sv) is placed and routed by the stock OpenROAD-flow-scripts (ORFS) flow for
sky130hd. The flow starts from the project's own synthesis, build/seq/jarcap_seq.v, so its instance names match the
kept cells that the synthesis lists in build/seq/jarcap_seq.kept. The routed cells, with the wire capacitance of
every net, replace the synthesised netlist in every whole-DAC deck and in seq_gaps.

## Running the flow

From the project root, type:

    make flow

The target synthesises the sequencer if needed, empties build/flow, runs the ORFS Makefile there on two cores
through its final reports, and writes the routed SPICE netlist. It takes a minute or two. You see one line per ORFS
stage, and the whole log is kept in build/flow/flow.log. If any stage fails, make prints the end of the log and
stops. The benches that include the sequencer (function, signoff, test, crossings and mismatch) build it first.

| output | contents |
|---|---|
| build/flow/results/sky130hd/jarcap_seq/base/6_final.v | routed netlist, without taps and fills |
| build/flow/results/sky130hd/jarcap_seq/base/6_final.spef | parasitics from OpenRCX with the platform's rules |
| build/flow/jarcap_seq.spice | subcircuit jarcap_seq for the decks, ports as in the synthesised netlist |

To judge the routed block, type:

    signoff sim signoff/jarcap.toml flow

The bench runs flow/flow.tcl, which reads what `make flow` left in build/flow and never reruns the flow. If those
files are missing, it says so and exits with status 1.

## Constraints

flow/jarcap_seq.sdc holds the timing, and flow/config.mk the flow settings.

| item | setting |
|---|---|
| CLK | 1000 ns period, no clock tree |
| D7..D0 | input delay 500 ns (min) to 700 ns (max) after the falling CLK edge |
| RST_N, PD | asynchronous, no input delay |
| outputs | no output delay; 50 fF on PH1E, PH1 and PH2, 10 fF on each select |
| inputs | driven by sky130_fd_sc_hd__buf_2 |
| derate | 0.95 early, 1.05 late |
| corners | slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) |
| hold margin | 0.1 ns during repair |

D changes on the rising CLK edge and the code register takes it on the falling edge. Its input delays therefore
count from the falling edge that comes half a period before the change, and allow 200 ns for D to settle.

PD stops the registers' clock through clock_gate (clk_run = CLK | PD). Because PD has no input delay, clock_gate is
not timed as a clock gate and no path from PD is timed. RST_N low and PD high both clear the wake stages and the
run flop. A release of either next to a CLK edge can leave the first wake stage a cycle late, which the wake count
allows, or a code bit unsettled while PH1 still holds every select in reset.

Every cell that carries keep in the RTL (the delay chains, the phase gates, drivers and inverters, and amp_gate) is
made dont_touch by flow/keep_cells.tcl right after the netlist is loaded, so the flow can neither remove nor resize
it. Yosys's keep attribute does not reach OpenROAD on its own. Because global_connect skips dont_touch cells, the same
hook connects the supplies first. CLK drives amp_gate and clock_gate, and the tree builder would put a buffer in
front of amp_gate, which dont_touch forbids, so flow/skip_tree.tcl leaves CLK without a tree. The twelve registers
hang on clk_run behind the kept clock_gate, which gets no tree either. The delay cells are also dont_use, so the
resizer never picks one as a port or repair buffer.

## Phase gaps

The non-overlap gaps of PH1E, PH1, PH2 and PH2D sit on combinational loops, from PH1E to PH1 to PH2 and back through
the delay chains. Static timing cannot judge them. The SDC opens every loop at the same place, by disabling the arcs
from ph2_off through ph1e_gate and ph1_gate, and the flow times only the register paths. The gaps are judged by
seq_gaps (row phase_gap), which simulates the routed netlist on transistors with its wire loads.

## Bench figures

flow/flow.tcl first checks that every kept cell and every delay cell of the synthesis is in the routed netlist with
the same cell type, and exits with status 1 if one is missing or resized. It then times each corner alone with
OpenSTA (flow/sta_corner.tcl), with the routed netlist, the final SDC and the SPEF, and prints:

| figure | meaning |
|---|---|
| violations | routing DRC violations plus nets over the antenna rule, from the detailed route |
| setup_slack_slow_ns | worst setup or recovery slack at the slow corner |
| hold_slack_slow_ns | worst hold or removal slack at the slow corner |
| setup_slack_fast_ns | worst setup or recovery slack at the fast corner |
| hold_slack_fast_ns | worst hold or removal slack at the fast corner |

Note that the code register's removal check runs from the falling CLK edge through amp_gate, ph1_gate, PH1 and the
PH1 delay chain to RESET_B. That path matters only while RST_N is low or PD is high, and then amp_gate is held off
and PH1 stays high, so the edge it times never comes. It is timed all the same, and the clear is taken after the
delay chain because the path straight from PH1 misses the removal time behind clock_gate at the slow corner. The
smallest hold slack is then the hold check between wake stages.

## Routed SPICE netlist

flow/routed_netlist.tcl reads 6_final.v in Yosys and writes it with synth/netlist_spice.tcl, which also takes the
total capacitance of each SPEF net and adds it as one capacitor to VGND, named Cwire_ followed by the net name. The
total includes coupling capacitance. Taps and fills are left out, because their kit subcircuits hold no devices.
Any other cell that is in the layout but not in the routed Verilog (a decap, for example) stops the conversion.
Buffers that the flow added and cells that it resized appear as the flow left them, and the net PH2D keeps its name
(xdut.ph2d in seq_gaps).
