# Jarcap sequencer constraints

current_design jarcap_seq

# Clock at 1 MHz
create_clock -name clk -period 1000 [get_ports CLK]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the pins as the benches do
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [get_ports {PH1E PH1 PH2}]
set_load 0.01 [get_ports {SELP* SELN*}]

# Time D against the falling edge that captures it
# D changes on the rising CLK edge, 500 ns after a falling edge, and settles within 200 ns.
set_input_delay -clock clk -clock_fall -min 500 [get_ports {D*}]
set_input_delay -clock clk -clock_fall -max 700 [get_ports {D*}]

# RST_N and PD are asynchronous to CLK and get no input delay. Both clear the
# wake stages and the run flop. PD also stops the flops' clock through
# clock_gate, which is therefore not timed as a clock gate. Released next to a
# CLK edge, either one can leave the first wake stage a cycle late, which the
# count allows, or a code bit unsettled while PH1 still holds every select in
# reset. The phases and selects drive switch gates with no
# capturing clock, so they get no output delay.

# Break the phase loops at the PH2 feedback
# The non-overlap gaps sit on combinational loops (PH1E to PH1 to PH2 and back
# through the delay chains), which static timing cannot judge. Both arcs from
# ph2_off are disabled so that every loop opens at the same place, and the gaps
# are judged by seq_gaps on the routed netlist instead.
set_disable_timing -from B_N -to Y [get_cells ph1e_gate]
set_disable_timing -from B1_N -to Y [get_cells ph1_gate]
