Design review
=============

The plan was reviewed before design work by readers who had no part in it and who worked concrete cases by
hand. The table keeps each finding, its fix and the test or run that covers it. A second reading of the plan added
the cases R1 to R4 below it, and a reading of the landed schematic design with its waveforms added DR10 to DR16.
A third reading, of the plan for power-down, the drawn op-amp, bias and switches and the assembled macro, added
DR17 to DR24. DR22 and DR23 come from one operating point each, and the others of that reading are estimates. A
fourth reading, of a fresh-clone CI run on another machine and of the plan for the phase harness and the wake count,
added DR25 to DR30. DR25 and DR26 come from runs of the landed design, and DR27 to DR30 are estimates.
DR31 comes from runs of the drawn design.
The figures in the failing-case column are the readers' hand estimates, not results of a run, except in DR10 and
DR11, which come from runs of the schematic benches. The runs that cover each case are named in the last column, and
their figures are in the README and doc/datasheet.md.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - In reset the C_F plate pulls on VCM, which also fed INP behind the 1 kOhm source, so INP followed S through a
       pole near 50 MHz and the reset phase margin fell to about 52 deg.
     - serious
     - INP takes VCM through an on-chip res_high_po and MIM low-pass (about 50 kOhm, 1 pF) inside jarcap_opamp, and
       the C_F plate takes VCM directly.
     - pm bench, reset loop built from the core's own network with the 1 kOhm sources, every corner (row pm_reset).
   * - DR2
     - At code 255 the ones' plates falling 1 V at once pull S to about -0.3 V, the off reset switch and junctions on
       S conduct, and OUT ends low at high codes only.
     - serious
     - PH2D lags PH2 by at least 2 ns, so F-OUT closes before any SELN rises, and the VREFN drivers ramp the plates
       over 60 to 100 ns.
     - settle prints s_min_mv (lowest S in amplify at code 255) and function prints err_255_mv, every corner.
       The ff 1.62 V 125 C crossing (ff_hot_low) is in doc/crossings.md.
   * - DR3
     - Charge from VDD coupled into S lands on C_F whatever the loop gain. A pair in a VDD well gives 35 to 43 dB at
       10 kHz.
     - serious
     - The pair's n-well is tied to its common source, the reset switch is NMOS only and S carries no VDD-side
       capacitance.
     - psrr bench, every corner; design note with the well tied to VDD once.
   * - DR4
     - Settling measured against the end of a normal amplify phase read 441 ns where the true 0.5 LSB time was
       513 ns.
     - serious
     - Amplify is held for 3 us at code 255 and t_settle_ns is measured against OUT at 3 us.
     - settle bench; design note with the Miller capacitor raised 3.6 times once, which moves the figure past 450 ns.
   * - DR5
     - A start-up ratio whose denominator came from an operating point passed with the bias off (2 pA over 2 pA).
     - serious
     - The denominator comes from a forced-on transient, and no ratio is printed when either current is under 2 uA.
     - startup bench, and the planted fault tests/faults/startup_open.patch aimed at startup_1us.
   * - DR6
     - CI's CPU time came to about 300 CPU-minutes, past the 2-core limit.
     - serious
     - code128 runs one reset and one amplify, the model runs its benches in one ngspice session, and faults aim at
       short benches.
     - CPU table in doc/cpu_time.md from the run folders of the last whole CI run (at most 160 CPU-minutes), written by tools/cpu_table.tcl, which CI also prints.
   * - DR7
     - A model built on the small-signal gain differs from the transistors by 0.66 to 1.2 mV at code 255.
     - moderate
     - The model solves the charge equation with the DC transfer Vd(VOUT) from a servo sweep.
     - rtl/jarcap_dac_model.sv solves the equation by iteration with Vd from the model bench's servo sweep
       (0.30 to 1.30 V). tests/model.test runs the model on a parabolic gain curve and checks the known -0.93 mV
       at code 255; tests/linearity.test checks the INL of a parabolic gain curve against its integral. The agree
       bench compares the model with the transistors at every corner (row model_agreement), at the codes of DR12.
   * - DR8
     - With no clock history the operating point can leave SELN7 and SELP7 mid-rail, and PSRR reads about 6 dB.
     - moderate
     - AC benches hold PH and SEL through kit buffers on the same VDD and print each level at the operating point.
     - pm and psrr benches (jarcap_held in bench/harness.spice), which print every PH, SEL and OUT level at the operating point, every corner.
   * - DR9
     - At ss_cold the code-255 allocations added to 4.0 mV, over the 3.9 mV function limit.
     - moderate
     - Code 255 is budgeted (gain term 0.85 mV, ratio 0.05 %, settling 0.5 mV, switch charge 0.5 mV, leakage 0.2 mV).
     - function bench prints err_255_mv at every corner.
   * - R1
     - The agreement codes 240 to 255 keep B7 to B4 at one in every code, so equal and opposite errors in two upper
       bits cancel and DNL at the carries is never compared.
     - serious
     - The agree codes straddle every upper-bit carry: 0, 1, 31, 32, 63, 64, 127, 128, 191, 192, 223, 224, 239,
       240, 254 and 255.
     - Replaced by DR12, whose codes also hold every single bit: agree bench, every corner (row
       model_agreement).
   * - R2
     - With no edge for D, a code that changes on the CLK rising edge could be captured half old and half new.
     - serious
     - The code register captures D on the falling edge of CLK, while PH1 is still high, and the benches change D
       on the rising edge.
     - function, code128 and seq_gaps change D on CLK rise. The logic bench (tb/jarcap_seq_tb.sv) changes D on
       the rising edge and checks that the code captured at the falling edge reaches OUT, and the flow constrains
       D's setup and hold to the falling CLK edge at its slow and fast corners (flow/jarcap_seq.sdc, flow bench).
   * - R3
     - The non-overlap gaps are never checked on the routed sequencer, where the flow can strip or resize the delay
       cells.
     - serious
     - The delay cells carry keep attributes. The routed netlist must also keep them, and the flow must fail on a
       gap under 2 ns at the fast corner.
     - seq_gaps bench on the routed netlist with each net's wire capacitance from the flow's SPEF, every corner
       (row phase_gap). flow/flow.tcl fails when the routed netlist lacks a delay cell or has one resized. The flow
       cannot time the gaps themselves (DR16).
   * - R4
     - A PSRR bench at mid-scale can pass while code 255 at ss_cold gives about 47 dB.
     - serious
     - psrr holds codes 0, 128 and 255 (OUT 0.30, 0.80 and 1.296 V) and prints the lowest PSRR at each frequency.
     - psrr bench, every corner.
   * - DR10
     - ripple printed 17.0 mV at tt, a switching kick 11 ns into amplify that lands a fraction of a ns apart in the
       runs with and without ripple while OUT is still stepping. At the end of amplify the change was 0.09 mV.
     - moderate
     - disturb_mv is the worst change of OUT 3 ns before CLK rises against the clean run, with the ripple's edges at
       two phases of the clock in one ngspice session, one of them 20 ns before the end of amplify. The peak change
       once OUT has settled is printed apart.
     - ripple bench, every corner (row ripple_disturbance, printed); known-answer test of the difference
       measurement in tests/measure_ripple.test; design note with the old and new figures.
   * - DR11
     - settle measured from PH2 rising, which lags the falling CLK edge by the non-overlap gaps, so the figure was a
       few ns short.
     - moderate
     - t_settle_ns is measured from the falling CLK edge at the DAC's CLK pin.
     - settle bench, every corner (row settling); known-answer test of the band crossing on an RC step in
       tests/measure_settle.test.
   * - DR12
     - No transistor row separated bits 1, 2 and 3. A D1 and D2 swap, or a SELN1 and SELN2 swap, left every row
       green, and the model cannot see it because it takes C_i from the array alone.
     - serious
     - agree compares the model with the transistors at 0 1 2 4 8 15 16 31 32 63 64 127 128 191 192 255, which hold
       every single bit and every carry of bits 4 to 7.
     - agree bench at every corner (row model_agreement), the model's C_i, C_F and C_p from the extracted array
       and Vd from the op-amp in the same ngspice session, Vres from code 0 of the same run.
   * - DR13
     - The model's sampled runs, agree, the array configuration, the flow and a model fault would bring CI to 179 to
       215 CPU-minutes.
     - serious
     - The sampled model runs take no transient, agree measures Vres, the model fault aims at a short run, and the
       flow bench may read the reports of the flow built in the same CI run. CI stays within 160 CPU-minutes.
     - CPU table of the final CI run (doc/cpu_time.md). The model's 20-seed runs read the array and the servo
       sweep in one ngspice session with no transient; the model fault aims at dnl_typical, one nominal run at tt;
       the flow bench reads the reports of the flow that `make flow` built in the same CI run.
   * - DR14
     - A C_F one unit too large (a ring dummy joined to S and F) passed every row. LVS allows 1 % on merged sizes,
       array_dnl uses the end-point LSB so C_F cancels, and function at code 255 moved to 0.92 to 0.96 LSB.
     - moderate
     - The array bench also prints gain_error_pct, the charge of C_F against all bits and BT, held within 0.1 % at
       every corner and seed by a project row. The code-255 budget allots 1.0 mV to it.
     - array bench in signoff/jarcap_array.toml (rows array_dnl and array_gain), with its known-answer tests in
       tests/array_measure.test. The layout fault (tests/faults/array_bit_swap.patch) aims at LVS.
   * - DR15
     - The 60 to 100 ns ramp window could not be met by resizing. The ramp spreads 3.3 to 1 over the corners, and
       more current for ss_cold pulls S at ff_hot back into DR2's leakage.
     - moderate
     - The ramp is judged by what it serves: S stays above 50 mV at code 255 at every corner and crossing, and the
       ramp fits the settling row.
     - settle's s_min_mv at every corner and at the crossings (doc/crossings.md); t_settle_ns.
   * - DR16
     - The flow cannot time the phase gaps, which sit on combinational loops, and can strip or resize the delay
       chains with every flow row green. The shortest gap is near 2.3 ns at ff 1.98 V -40 C, against 2.5 ns at
       ff_hot.
     - moderate
     - The flow keeps every delay cell as dont_touch and its script fails if the routed netlist lacks one or has it
       resized. seq_gaps on the routed netlist is the gap guard, and it runs at ff 1.98 V -40 C with the crossings.
     - flow bench (flow/flow.tcl): keeps the delay cells dont_touch and fails on a lost or resized one; seq_gaps on
       the routed netlist at every corner (row phase_gap) and at the crossings (doc/crossings.md). The flow's README
       says that the gaps are left to seq_gaps.
   * - DR17
     - Once the bias is drawn and simulated extracted, the start-up fault that patches spice/jarcap_bias.spice no
       longer changes what is simulated, so startup_1us passes under the fault and the fault is not caught. A deck
       that probes an inner net of a drawn block voids its run under a layout fault unless that net is labelled.
     - serious
     - When the bias is drawn, the start-up fault moves to the bias's layout script with the layout built again,
       and the bias labels VN and VP on metal.
     - The bias is drawn by layout/jarcap_bias.tcl, which labels VN, VP, VC, N1S, N2S, OC and SU on metal, and
       every whole-DAC bench simulates it extracted. The planted fault tests/faults/startup_open.patch leaves Nsu's
       drain strap to VP out of that script, and the fault's copy builds the layout again (build = "make layout"):
       caught by startup_1us at every corner in the final CI run (no ratio, the bias stays off after the ramp).
   * - DR18
     - A macro configuration that lists no cell checks nothing: DRC, LVS and extraction read N/A, the verdict still
       passes, and function would run the included schematics. Without a locked limits file of its name the lock
       check fails.
     - serious
     - The assembled macro is the only cell of its own configuration, with the assembled GDS as its layout and a top
       netlist of the blocks and the routed sequencer as its schematic, under a locked jarcap_macro.limits.toml.
     - Not built yet: the macro is not assembled. Listed in signoff/pending.
   * - DR19
     - A wake run at three corners, the block configurations, the ramp sources drawn as separate devices and the
       macro would take CI to 170 to 200 CPU-minutes and past 30 minutes, and the CPU table read only two
       configurations.
     - serious
     - Every addition is budgeted, the wake run covers PD entry in amplify and the wake in one run per corner, and
       the CPU table counts every configuration in signoff/ and adds their wall-clock spans.
     - CPU table of the final CI run (doc/cpu_time.md), from tools/cpu_table.tcl, which reads one run folder for
       every configuration in signoff/ and prints the wall-clock sum (tests/cpu_table.test). With the four blocks
       drawn and their three new configurations, the run of 588209b took 86.5 CPU-minutes in 231 runs and 18 minutes
       from start to end on 8 cores. The first run with every block drawn read 137.5, and the decks that gave time back
       are in doc/design_notes.md (Block layout). The final run, of a452549 with the range rows of DR31, read 178.6
       CPU-minutes in 255 runs on a slower machine, over the budget, and stands in signoff/pending.
   * - DR20
     - The kit's Magic generator draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um. The op-amp's Rf, Rsa,
       Rsb and Rz were written at w = 1, so a drawing at 1.41 um would be 29 % low, fail LVS on size and cost about
       4 deg of reset phase margin.
     - moderate
     - Every res_high_po is written at a width that the generator draws, with its length scaled to keep its value.
     - pm, settle, psrr and code128 in CI on the changed schematic, and since the op-amp was drawn on its
       extraction; LVS of the drawn op-amp and bias matches every res_high_po on size (signoff/jarcap_opamp.toml and
       jarcap_bias.toml in the final CI run). The resistances before and after are in doc/design_notes.md.
   * - DR21
     - Power-down pulls nets inside the op-amp and the bias, so adding it after those blocks are drawn would change
       their ports and layouts and void their LVS.
     - moderate
     - The power-down devices and ports are in the schematics before the blocks are drawn.
     - wake and pd_current in CI on the extracted blocks (rows wake_error and pd_current); LVS of the drawn op-amp,
       bias and switches matches their schematics with the power-down devices (signoff/jarcap_opamp.toml,
       jarcap_bias.toml and jarcap_switches.toml, SIGNOFF PASS in the final CI run).
   * - DR22
     - The model sat above the transistors by up to 0.30 mV at ff_hot, growing with the code, because the ramp bias
       returns its current into VREFN through the 1 kOhm source and lifts the pin by 0.15 to 0.31 mV.
     - moderate
     - The model takes VREFP and VREFN as the pins' DC levels at the corner, from an operating point of the network
       held in amplify in the model bench's own ngspice run (bench/model_refs.spice). The datasheet gives the pins'
       input currents.
     - agree at every corner (row model_agreement), which also prints the pins' input currents; 0.005, 0.129 and
       0.001 mV at tt, ss_cold and ff_hot in the final CI run, the rest at ss_cold being OUT's settling tail
       (doc/design_notes.md, Model).
   * - DR23
     - With PD high as first planned, the ramp bias string and the start-up pull-up stack still conduct, about
       0.8 uA at tt, with little margin under 1 uA.
     - moderate
     - The start-up stack is cut by a series PMOS in power-down. The ramp bias stays on (DR24), and the sequencer
       stops its flops' clock, so a running CLK costs no current.
     - pd_current at tt (row pd_current) and at ff_hot (printed), with its known-answer tests in
       tests/measure_pd_current.test.
   * - DR24
     - Cutting the ramp bias in power-down lets vb sag on its 7 pF by about 0.25 V after 1 ms of sleep, and it takes
       about 6 us to recover on wake with the ramp current far low, so the first amplifies after a long sleep leave
       the ones short of VREFN while a bench with 2 us of PD sees nothing.
     - serious
     - The ramp bias keeps running in power-down (about 0.2 uA at tt). Every node that power-down leaves to drift is
       shown not to decide the first amplify after wake.
     - wake at every corner (row wake_error, code 255) and pd_current; the drifting nodes and why none decides the
       first amplify are in doc/design_notes.md.
   * - DR25
     - PD and RST_N asserted together, PD released 2 ns before RST_N rose and 50 ns before a rising CLK edge: RST_N
       low filled the wake count once PD was low, so amplify started 0.56 us after PD fell, before the bias had
       settled, and OUT at its end was 0.86 LSB low at ss_cold.
     - serious
     - RST_N low empties the wake count and clears the run flop, as PD high does, so the count starts at the later of
       the two releases in either order and at any skew, and every reset waits the count too.
     - wake (PD released 2 ns before RST_N, then both together) and wake_skew (RST_N 500 and 250 ns after PD), each
       later release 50 ns before a rising CLK edge, at every corner (rows wake_error, wake_margin, wake_skew_error,
       wake_skew_margin): at most 0.105 LSB and at least 2857 ns of margin in the final CI run. The Icarus bench
       releases PD 2 ns before RST_N and the reverse (row logic_bench, DR30).
   * - DR26
     - A fresh clone of the power-down design failed CI on another 8-core machine: the project's own 900 s time-out
       cut agree's transistor run at every corner, and the CPU table read 348.6 CPU-minutes against 140.4.
     - serious
     - No script of the project sets a wall-clock limit (signoff's own bench limit ends a hung run, and loops are
       bounded by count). code128 and agree's transistor side run on the phase harness, ripple is shortened (DR28),
       and the CPU table prints its longest run.
     - CPU table of the CI run of 588209b: 86.5 CPU-minutes in 231 runs with every block drawn, longest run 194 s, in
       a fresh clone with an empty HOME. The final run (doc/cpu_time.md) read 178.6 CPU-minutes, longest run 368 s, on
       a machine where unchanged decks ran 1.5 to 1.9 times longer, and the missed budget stands in signoff/pending.
       No script of the project calls timeout or sets a wall-clock limit.
   * - DR27
     - On the phase harness no transistor row passes each data bit through the routed sequencer's port list and code
       register, and function's old codes held bits 1 to 5 equal, so a D1 and D2 swap in the routed netlist's port
       list would pass every row.
     - serious
     - function runs codes 0 1 15 51 85 127 128 255, which give each bit its own pattern, and seq_gaps walks each bit
       on the routed netlist and counts every SELP and SELN level that differs from D in an amplify phase.
     - function and seq_gaps at every corner on the routed netlist (row sel_errors, 0 at every corner in the final CI
       run). A copy of the seq_gaps deck at tt with D1 and D2 swapped at the sequencer's pins read 8 wrong levels
       (doc/design_notes.md, Benches).
   * - DR28
     - The budget does not close by the harness alone: ripple took 410 to 431 s a run for three 3 us transients, and
       the drawn ramp sources will double a harness deck's work.
     - serious
     - ripple judges one amplify for each ripple timing, so each transient ends after it. The drawn-block budget is
       110 CPU-minutes, with one harness code128 run and one function run timed on the first extraction.
     - ripple at every corner, one amplify a ripple timing. One harness code128 run and one function run were
       timed with the schematic's ramp sources as separate devices and again with the first drawn block (the bias)
       in place, and function was the deck that gave time back (doc/design_notes.md, Block layout). CPU table of the
       CI run of 588209b: 86.5 CPU-minutes, longest run 194 s (the final run, on a slower machine: 178.6 and 368 s).
   * - DR29
     - With a count that RST_N empties, measurements that take CLK falls by index time the wrong phase: settle would
       read 437 to 576 ns with early count edges, wake could raise PD in reset and pass, and ripple's and supply's
       windows could cover reset-only periods.
     - serious
     - Every measurement finds its amplify from the CLK fall just before PH2 rises and fails when a judged window
       holds no PH2 pulse. The benches that do not judge the wake give the count three early CLK pulses after RST_N
       rises, ending on their first ordinary rising edge, so what they judge still follows a whole 500 ns reset. The
       wake bench fails unless PH2 is high when PD rises, and the model sweep waits out the count.
     - the known-answer tests of the function, settle, seq_gaps, supply, ripple and wake measurements, which include
       judged windows with no PH2 pulse and clocks with the early pulses (tests/measure_*.test); wake, wake_skew,
       settle, ripple and supply in every CI run.
   * - DR30
     - The Icarus bench refilled its own count model on RST_N and excused a reset during the wake from the four-edge
       check, so it passed a count filled or emptied by RST_N alike.
     - serious
     - The bench's count model is emptied by RST_N, every amplify is checked against four rising edges after the last
       release of PD or RST_N, and the bench releases PD 2 ns before RST_N and the reverse.
     - logic bench (row logic_bench, 0 failures) and the planted fault tests/faults/wake_count_filled.patch, which
       restores the filled count and is caught by the logic bench.
   * - DR31
     - At 1.98 V, -40 C, Nsk let SU rise, so Nsu fed VP and PSRR at 10 kHz read 34.4 dB.
     - serious
     - Nsk widened from 1 to 4 um.
     - rows psrr_10k_range and startup_branch_off, both ends of supply and temperature.
