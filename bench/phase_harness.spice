* Jarcap phase harness

* Pick a value by sign-off corner
* The three corners differ in supply, so the supply names the corner.
.func phase_corner(tt, ss_cold, ff_hot) {vdd < 1.71 ? ss_cold : (vdd > 1.89 ? ff_hot : tt)}

* Sequencer edge times
* Each is the 50 % point of the net that feeds the kit cell, from the start of the bench's 1 ns CLK edge, as the
* routed sequencer placed it while driving the core (bench/extra/harness_edges.spice at each corner). A new flow
* netlist needs that run again and these times brought into step.
* After CLK falls: code register output, then ph1e_raw, ph1_raw, ph2_raw and the PH2D gate's delayed input
.param phase_code = {phase_corner(1.667n, 2.496n, 1.296n)}
.param phase_ph1e_fall = {phase_corner(1.138n, 1.591n, 0.935n)}
.param phase_ph1_fall = {phase_corner(5.526n, 9.251n, 4.223n)}
.param phase_ph2_rise = {phase_corner(10.014n, 17.092n, 7.589n)}
.param phase_ph2_on_rise = {phase_corner(14.276n, 24.562n, 10.770n)}
* After CLK rises: ph2_raw, the PH2D gate's delayed input, then ph1e_raw and ph1_raw
.param phase_ph2_fall = {phase_corner(0.936n, 1.231n, 0.800n)}
.param phase_ph2_on_fall = {phase_corner(4.677n, 7.625n, 3.724n)}
.param phase_ph1e_rise = {phase_corner(6.479n, 10.883n, 4.972n)}
.param phase_ph1_rise = {phase_corner(6.489n, 10.901n, 4.979n)}
* Whole ramp of each source edge, from the 10 to 90 % times of those nets
.param phase_edge = {phase_corner(0.1n, 0.14n, 0.09n)}

* Analog core driven as by the routed sequencer, one amplify a microsecond from the CLK fall at first
* CODE7 to CODE0 stand for the code register's outputs. Their edges must come phase_code after a CLK fall.
.subckt jarcap_phase_harness VDD CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT first=500n

* References through their 1 kOhm
Xrefs VREFP VREFN VCM jarcap_refs

* Phase sources, high for reset
Vph1e ph1e_raw 0 pulse({vdd} 0 {first + phase_ph1e_fall - phase_edge/2} {phase_edge} {phase_edge}
+ {500n + phase_ph1e_rise - phase_ph1e_fall - phase_edge} 1u)
Vph1 ph1_raw 0 pulse({vdd} 0 {first + phase_ph1_fall - phase_edge/2} {phase_edge} {phase_edge}
+ {500n + phase_ph1_rise - phase_ph1_fall - phase_edge} 1u)
Vph2 ph2_raw 0 pulse(0 {vdd} {first + phase_ph2_rise - phase_edge/2} {phase_edge} {phase_edge}
+ {500n + phase_ph2_fall - phase_ph2_rise - phase_edge} 1u)
Vph2_on ph2_on 0 pulse(0 {vdd} {first + phase_ph2_on_rise - phase_edge/2} {phase_edge} {phase_edge}
+ {500n + phase_ph2_on_fall - phase_ph2_on_rise - phase_edge} 1u)

* Phase drivers and PH2D, as in the routed netlist
Xph1e_drive ph1e_raw 0 0 VDD VDD PH1E sky130_fd_sc_hd__buf_4
Xph1_drive ph1_raw 0 0 VDD VDD PH1 sky130_fd_sc_hd__buf_4
Xph2_drive ph2_raw 0 0 VDD VDD PH2 sky130_fd_sc_hd__buf_4
Xph2d_gate PH2 ph2_on 0 0 VDD VDD ph2d sky130_fd_sc_hd__and2_2

* Load the phases with the sequencer's own inputs
Xph1e_invert PH1E 0 0 VDD VDD ph1e_n sky130_fd_sc_hd__inv_1
Xph1_invert PH1 0 0 VDD VDD ph1_n sky130_fd_sc_hd__inv_1
Xph2_invert PH2 0 0 VDD VDD ph2_n sky130_fd_sc_hd__inv_1
Xph2_delay PH2 0 0 VDD VDD ph2_tap sky130_fd_sc_hd__clkdlybuf4s50_1

* Select drivers, SELP = ~code | PH1 and SELN = code & PH2D
Xselp7_gate PH1 CODE7 0 0 VDD VDD selp7_raw sky130_fd_sc_hd__nand2b_1
Xselp6_gate PH1 CODE6 0 0 VDD VDD selp6_raw sky130_fd_sc_hd__nand2b_1
Xselp5_gate PH1 CODE5 0 0 VDD VDD selp5_raw sky130_fd_sc_hd__nand2b_1
Xselp4_gate PH1 CODE4 0 0 VDD VDD selp4_raw sky130_fd_sc_hd__nand2b_1
Xselp3_gate PH1 CODE3 0 0 VDD VDD selp3_raw sky130_fd_sc_hd__nand2b_1
Xselp2_gate PH1 CODE2 0 0 VDD VDD selp2_raw sky130_fd_sc_hd__nand2b_1
Xselp1_gate PH1 CODE1 0 0 VDD VDD selp1_raw sky130_fd_sc_hd__nand2b_1
Xselp0_gate PH1 CODE0 0 0 VDD VDD selp0_raw sky130_fd_sc_hd__nand2b_1
Xseln7_gate CODE7 ph2d 0 0 VDD VDD seln7_raw sky130_fd_sc_hd__and2_0
Xseln6_gate CODE6 ph2d 0 0 VDD VDD seln6_raw sky130_fd_sc_hd__and2_0
Xseln5_gate CODE5 ph2d 0 0 VDD VDD seln5_raw sky130_fd_sc_hd__and2_0
Xseln4_gate CODE4 ph2d 0 0 VDD VDD seln4_raw sky130_fd_sc_hd__and2_0
Xseln3_gate CODE3 ph2d 0 0 VDD VDD seln3_raw sky130_fd_sc_hd__and2_0
Xseln2_gate CODE2 ph2d 0 0 VDD VDD seln2_raw sky130_fd_sc_hd__and2_0
Xseln1_gate CODE1 ph2d 0 0 VDD VDD seln1_raw sky130_fd_sc_hd__and2_0
Xseln0_gate CODE0 ph2d 0 0 VDD VDD seln0_raw sky130_fd_sc_hd__and2_0
Xselp7_drive selp7_raw 0 0 VDD VDD SELP7 sky130_fd_sc_hd__buf_1
Xselp6_drive selp6_raw 0 0 VDD VDD SELP6 sky130_fd_sc_hd__buf_1
Xselp5_drive selp5_raw 0 0 VDD VDD SELP5 sky130_fd_sc_hd__buf_1
Xselp4_drive selp4_raw 0 0 VDD VDD SELP4 sky130_fd_sc_hd__buf_1
Xselp3_drive selp3_raw 0 0 VDD VDD SELP3 sky130_fd_sc_hd__buf_1
Xselp2_drive selp2_raw 0 0 VDD VDD SELP2 sky130_fd_sc_hd__buf_1
Xselp1_drive selp1_raw 0 0 VDD VDD SELP1 sky130_fd_sc_hd__buf_1
Xselp0_drive selp0_raw 0 0 VDD VDD SELP0 sky130_fd_sc_hd__buf_1
Xseln7_drive seln7_raw 0 0 VDD VDD SELN7 sky130_fd_sc_hd__buf_1
Xseln6_drive seln6_raw 0 0 VDD VDD SELN6 sky130_fd_sc_hd__buf_1
Xseln5_drive seln5_raw 0 0 VDD VDD SELN5 sky130_fd_sc_hd__buf_1
Xseln4_drive seln4_raw 0 0 VDD VDD SELN4 sky130_fd_sc_hd__buf_1
Xseln3_drive seln3_raw 0 0 VDD VDD SELN3 sky130_fd_sc_hd__buf_1
Xseln2_drive seln2_raw 0 0 VDD VDD SELN2 sky130_fd_sc_hd__buf_1
Xseln1_drive seln1_raw 0 0 VDD VDD SELN1 sky130_fd_sc_hd__buf_1
Xseln0_drive seln0_raw 0 0 VDD VDD SELN0 sky130_fd_sc_hd__buf_1

* Hold PD low
Xpd_drive 0 0 0 VDD VDD PD sky130_fd_sc_hd__buf_2

* Wire loads of the routed netlist, plus the top level's estimates on PD and the phases
Cwire_ph1e PH1E 0 16.887f
Cwire_ph1 PH1 0 25.769f
Cwire_ph2 PH2 0 20.529f
Cwire_ph2d ph2d 0 7.428f
Cwire_pd PD 0 16.346f
Cwire_selp7 SELP7 0 1.130f
Cwire_selp6 SELP6 0 1.536f
Cwire_selp5 SELP5 0 0.504f
Cwire_selp4 SELP4 0 0.679f
Cwire_selp3 SELP3 0 1.341f
Cwire_selp2 SELP2 0 0.682f
Cwire_selp1 SELP1 0 0.466f
Cwire_selp0 SELP0 0 0.372f
Cwire_seln7 SELN7 0 0.333f
Cwire_seln6 SELN6 0 1.185f
Cwire_seln5 SELN5 0 0.796f
Cwire_seln4 SELN4 0 0.844f
Cwire_seln3 SELN3 0 1.221f
Cwire_seln2 SELN2 0 0.613f
Cwire_seln1 SELN1 0 0.682f
Cwire_seln0 SELN0 0 0.619f

* Analog core and its next stage
Xcore VDD 0 VREFP VREFN VCM S OUT PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD jarcap_dac_core
Cnext OUT 0 2p
.ends jarcap_phase_harness
