# Jarcap

Jarcap is an 8-bit reference DAC for a buck converter on SKY130. From a VID code it sets the buck's voltage target,
VOUT = VREFN + code/256 x (VREFP - VREFN), from 0.300 V to 1.296 V in 3.906 mV steps, refreshed once per clock of
1 MHz. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C, on 1.8 V devices.

The stage is an offset-compensated, parasitic-insensitive charge-scaling DAC. A binary array of MIM units feeds an
op-amp whose feedback capacitor C_F equals the whole array. In reset the op-amp sits in unity feedback and C_F
stores its offset, while every bottom plate sits at VREFP. In amplify C_F's free plate moves to OUT and the ones'
plates ramp to VREFN, so the offset cancels to first order and the top plates, which face the summing node, see no
parasitic error.

## Block diagram

```
 VREFP 1.3 V, VREFN 0.3 V, VCM 0.3 V (each through 1 kOhm)     CLK 1 MHz, RST_N, PD, D7..D0
        |                                                          |
        |                                   jarcap_seq: code register (CLK fall), wake count, PH1E PH1 PH2,
        |                                   PH2D, SELP7..0, SELN7..0 (sky130_fd_sc_hd)
        |                                                          |
 jarcap_switches: VREFP gates, slope-limited VREFN drivers, reset switch S-OUT (PH1E),
                  C_F switches F-VCM (PH1) and F-OUT (PH2)
        | B7..B0                       | S                      | F
 jarcap_array: 255 binary units + 1 terminating unit (BT = VREFP) + C_F of 256 units, dummies
                                       | S = INN
 VCM -> 45 kOhm / 1 pF -> INP   jarcap_opamp (two-stage Miller) ---> OUT ---> 2 pF next stage
                                       ^ IBIAS
                                jarcap_bias (beta multiplier, start-up)
```

## Results

The figures below come from the run `make test` that CI makes (`signoff run` on each configuration in signoff/),
started on 2026-12-26 at 17:35 UTC in a fresh clone of commit a452549. Every configuration ended in SIGNOFF PASS,
and the five planted faults were caught. "extracted" is the whole DAC on transistors with the extracted op-amp, bias,
switches and array, and the routed sequencer with its wire loads from the flow, on the kit's cells extracted from the
kit's own layout. "model" is the real-number model with its parameters taken in the same run from the extracted
array, op-amp and bias. The run leaves its tables in build/signoff/CONFIG/spec/table.md.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| function error, codes 0 1 15 51 85 127 128 255 | at most 1 LSB | 0.22 LSB | 0.16 LSB | 0.32 LSB | function, extracted |
| error at code 255 | printed | 0.04 mV | 0.12 mV | 0.14 mV | function, extracted |
| code-128 error after auto-zero, 20 seeds | within 3.9 mV | -0.02 to 0.45 mV | -0.07 to 0.37 mV | 0.16 to 0.63 mV | code128, phase harness, extracted |
| op-amp offset before auto-zero, 20 seeds | printed | -5.9 to -0.1 mV | -5.4 to 0.4 mV | -7.3 to -1.1 mV | code128, phase harness, extracted |
| DNL, worst of 20 seeds | at most 0.5 LSB | 0.097 LSB | 0.088 LSB | 0.109 LSB | model |
| INL, worst of 20 seeds | at most 1 LSB (stretch 0.5) | 0.065 LSB | 0.056 LSB | 0.076 LSB | model |
| DNL without mismatch | at most 0.5 LSB | 0.055 LSB | - | - | model |
| model against transistors, codes 0 1 2 4 8 15 16 31 32 63 64 127 128 191 192 255 | within 1 mV | 0.284 mV | 0.062 mV | 0.351 mV | agree, model and extracted on the phase harness |
| full-scale settling to 0.5 LSB, from the falling CLK edge | at most 450 ns | 192 ns | 298 ns | 208 ns | settle, extracted |
| lowest S in amplify, code 255 | printed | 113 mV | 175 mV | 59 mV | settle, extracted |
| phase margin, reset | at least 55 deg | 69.6 deg | 73.1 deg | 64.6 deg | pm, extracted |
| phase margin, amplify (OUT 0.30 and 1.30 V) | at least 55 deg | 91.8 deg | 95.8 deg | 87.6 deg | pm, extracted |
| bias start-up, 1 us and 1 ms ramps | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | startup, extracted |
| PSRR at 10 kHz, lowest of codes 0 128 255 | at least 50 dB | 63.7 dB | 59.0 dB | 63.2 dB | psrr, extracted |
| PSRR at 1 MHz, lowest of codes 0 128 255 | at least 15 dB (stretch 25) | 47.9 dB | 45.5 dB | 48.4 dB | psrr, extracted |
| PSRR at 10 kHz at 1.62 and 1.98 V and -40 and 125 C, lowest of codes and ends | at least 50 dB | 59.1 dB | 59.0 dB | 58.6 dB | psrr, extracted |
| PSRR at 1 MHz at the same ends | at least 15 dB | 46.5 dB | 45.5 dB | 47.3 dB | psrr, extracted |
| bias start-up, 1 us and 1 ms ramps, at the same ends | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | startup, extracted |
| start-up node SU with the reference running, at the same ends | at most 100 mV | 10.7 mV | 10.7 mV | 10.9 mV | startup, extracted |
| supply current, clocked | at most 350 uA | 178 uA | - | - | supply, extracted |
| supply current with PD high, CLK running | at most 1 uA at tt | 0.23 uA | - | 0.60 uA | pd_current, extracted |
| error at the end of the first amplify after the wake count, code 255, PD released 2 ns before RST_N and with it | within 0.5 LSB | 0.011 LSB | 0.031 LSB | 0.036 LSB | wake, extracted |
| bias current within 2 % after PD falls, same releases | printed | 630 ns | 842 ns | 498 ns | wake, extracted |
| from then to the first amplify, same releases | at least 1000 ns | 2922 ns | 2710 ns | 3054 ns | wake, extracted |
| error at the end of the first amplify, RST_N released 250 and 500 ns after PD | within 0.5 LSB | 0.011 LSB | 0.032 LSB | 0.036 LSB | wake_skew, extracted |
| bias current within 2 % after PD falls, same releases | printed | 627 ns | 845 ns | 496 ns | wake_skew, extracted |
| from then to the first amplify, same releases | at least 1000 ns | 3211 ns | 3050 ns | 3322 ns | wake_skew, extracted |
| OUT change at the end of amplify, 50 mVpp 1 MHz ripple | printed | 1.63 mV | 2.07 mV | 1.41 mV | ripple, extracted |
| peak OUT change once settled, same ripple | printed | 2.82 mV | 3.22 mV | 2.60 mV | ripple, extracted |
| smallest phase gap | at least 2 ns | 4.45 ns | 7.75 ns | 3.35 ns | seq_gaps, extracted |
| SELP and SELN levels differing from D in amplify, codes 0x55 0x33 0x0F 0x80 | 0 | 0 | 0 | 0 | seq_gaps, routed sequencer, extracted cells |
| sequencer bench failures | 0 | 0 | - | - | logic, RTL around the model in Icarus |
| unknown outputs after reset | 0 | 0 | - | - | logic, RTL in Icarus |
| routing and antenna violations | 0 | 0 | - | - | flow, routed sequencer |
| setup and hold slack, the flow's slow corner, 5 % derate | at least 0 ns | 300.13 and 0.80 ns | - | - | flow, routed sequencer |
| setup and hold slack, the flow's fast corner, 5 % derate | at least 0 ns | 300.10 and 0.24 ns | - | - | flow, routed sequencer |
| array DNL from charge ratios, 20 seeds | at most 0.5 LSB | 0.13 LSB | 0.12 LSB | 0.14 LSB | array, extracted array alone |
| C_F against the bits and BT, minus one, 20 seeds | within 0.1 % | -0.068 to 0.006 % | -0.064 to 0.008 % | -0.073 to 0.003 % | array, extracted array alone |
| phase margin in reset, drawn op-amp | at least 55 deg | 70.9 deg | 74.2 deg | 66.0 deg | pm, extracted op-amp, the other blocks from their schematics |
| bias current after a 1 ms ramp over its on-state value, drawn bias | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | startup, extracted bias, op-amp schematic |
| full-scale settling, drawn switches | at most 450 ns | 223 ns | 230 ns | 185 ns | settle, extracted switches, the other blocks from their schematics |

A dash marks a row that runs once. Supply current and DNL without mismatch are rows at tt only. The logic bench and
the reset test run in Icarus, where no transistor corner bears on them, and the flow routes once and times its own
slow and fast corners, whose figures are in the tt column. The rows at 1.62 and 1.98 V and -40 and 125 C run psrr
and startup at each corner's process and passives at all four ends of the supply and temperature ranges, and each
column gives the worst of the four.

The last three rows come from each drawn block's own configuration, in which the other blocks are simulated from
their schematics. With every block extracted, the reset phase margin at ff_hot reads 64.6 deg against 63.7 deg with
the schematic op-amp, bias and switches, and PSRR at 1 MHz at ss_cold 45.5 dB against 47.6 dB. The model sits above
the transistors by an amount that grows with the code (0.35 mV at code 255 at ff_hot), because the drawn switches
couple OUT to S by 0.79 fF, which the model does not count in C_F (doc/design_notes.md, Block layout).

The ripple bench puts VDD edges 20 ns before each phase ends in one run and 200 ns into each phase in another, and
compares OUT 3 ns before CLK rises with a clean run in the same session, at the first amplify after the bench's
reset. code128 and agree's transistor side run the analog core from a phase harness (bench/phase_harness.spice),
which drives the routed sequencer's own output cells from sources placed where the routed sequencer puts their
inputs. Without mismatch it agreed with the routed sequencer within 6 uV at every agree code and within 1 uV at code
128, at tt, ss_cold and ff_hot, with every block drawn (doc/design_notes.md, Benches). The crossing corners and
wider mismatch runs, which CI does not make, are recorded in doc/crossings.md and doc/mismatch.md, and they met
every limit. The datasheet, doc/datasheet.md, has the curves, the layout and the noise estimate. signoff/pending,
which CI prints, lists no row that is missed. It holds the parts not built yet, the assembled macro and the 10-bit
split-array version, and the plan's CI time, which this run missed on a slower machine (178.6 CPU-minutes against
110, doc/cpu_time.md).

## Drawn blocks

![Drawn op-amp](doc/jarcap_opamp.png)

Each analog block is drawn by its own Magic script in layout/, from the kit's device generators, and `make layout`
writes build/gds/CELL.gds for all four. Every whole-DAC bench simulates the four blocks as extracted (capacitance
only), and the kit's cells of the sequencer and the benches' drivers as extracted from the kit's own layout. Each
block also has its own configuration, signoff/CELL.toml, which checks DRC with the kit's KLayout deck and Magic's full
rules, LVS against the block's schematic, and one row on that block alone with the other blocks from their
schematics. In the CI run above each of the four found no DRC error, matched in LVS and ended in SIGNOFF PASS.

| block | script | size | area | row of its own configuration |
|---|---|---|---|---|
| array and C_F | layout/jarcap_array.tcl | 100.4 x 124.1 um | 12,466 um2 | array_dnl and the gain error, 20 seeds |
| op-amp | layout/jarcap_opamp.tcl | 97.7 x 65.0 um | 6,348 um2 | opamp_pm_reset, phase margin in reset |
| bias | layout/jarcap_bias.tcl | 157.3 x 50.3 um | 7,911 um2 | bias_startup_1ms, current after a 1 ms ramp |
| switches | layout/jarcap_switches.tcl | 214.1 x 97.5 um | 20,871 um2 | switches_settling, full-scale settling |

The array places its 512 units (C_F, the bits and BT) in common centroid, one 2 x 2 um cap_mim_m3_1 at a time, on a grid of 16 by
32 units inside one ring of 100 dummies. C_F takes every other site in a checkerboard, each bit's units lie in row
pairs mirrored about the centre, S runs on metal4 over its units, and each row's bottom-plate tracks run on metal2
under the plates to metal3 buses at the right edge. The op-amp's input pair sits in its own n-well tied to TAIL, its
16 fingers interdigitated with a dummy at each end, and INN leaves on a short stub at the edge that faces the array.
The bias has its mirror pair interdigitated and Nm1 in the middle of the four Nm2 units. The switches place the
reset and C_F switches at the S, F and OUT ports, each bit's gates beside its B port, and the 268 ramp source units
as separate devices in one array under a metal4 shield on VREFN, with the two diode units at its centre. The block
table of doc/datasheet.md gives the details, and the other three plots are doc/jarcap_array.png,
doc/jarcap_bias.png and doc/jarcap_switches.png.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREFP, VREFN | input | 1.3 V and 0.3 V references |
| VCM | input | summing-node common mode, 0.3 V, equal to VREFN |
| CLK | input | 1 MHz, reset phase while high, amplify while low |
| RST_N | input | low: reset phase held with code 0, so OUT sits at VCM plus the op-amp's offset; empties the wake count |
| PD | input | high: powered down, asynchronously to CLK, with OUT tied to VCM; empties the wake count |
| D7..D0 | input | code, captured on the falling edge of CLK. Change D on the rising edge. Over its whole slew range at ss, 1.60 V, -40 C, the code flop's Liberty asks at most 3.0 ns of setup and 2.5 ns of hold to that edge. |
| OUT | output | VREFN + code/256 x (VREFP - VREFN), valid at the end of amplify, into 2 pF |

After the later of PD falling and RST_N rising, the sequencer holds reset for four rising CLK edges (the wake count)
and starts amplify at the falling edge after the fourth, so the first amplify phase is always whole and the bias and
the op-amp have time to start. This holds once the supply is up. After VDD rises from 0 V, the ramp bias's vb
charges on 7 pF through 3.8 MOhm (27 us), and the amplify phases fail until it has, with OUT far below its code's
level. PD and RST_N may be released in either order and with any skew. In power-down only the ramp bias on VREFN
draws current (datasheet, Power-down).

## Phases

| phase | S-OUT (PH1E) | F-VCM (PH1) | F-OUT (PH2) | bottom plates |
|---|---|---|---|---|
| reset | on | on | off | all at VREFP |
| leaving reset | opens first | opens second | closes third | ones leave VREFP at PH1 |
| amplify | off | off | on | ones ramp to VREFN from PH2D, at least 2 ns after PH2 |
| leaving amplify | closes with PH1 | closes 2 ns after PH2 opens | opens first | ones back to VREFP at PH1 |

## Getting started

You need these tools on PATH: `signoff` (the project's sign-off command), ngspice 45, Yosys with read_slang, Magic
8.3, Icarus Verilog 12 or later (iverilog and vvp), OpenROAD with OpenSTA (openroad and sta), gnuplot, and tclsh with tcllib
and tcltest. PDK_ROOT must hold sky130A (default /opt/pdk), and FLOW_HOME the OpenROAD flow scripts' flow folder
with the sky130hd platform (default /opt/orfs/flow). A missing tool, kit or flow stops `make` with a message. The
layout plots need the klayout Python module ($PYTHON_EXE here), and the curves and the Tcl tests need gnuplot.

| command | what it does |
|---|---|
| `make` | synthesises, places and routes the sequencer, draws the array and runs the whole DAC at tt, printing OUT and its error at each code |
| `make test` | what CI runs: the Tcl tests, `signoff run` on each configuration in signoff/, the CPU table and signoff/pending |
| `make flow` | places and routes the sequencer with the stock OpenROAD flow (flow/README.md) and writes build/flow/jarcap_seq.spice with each net's wire capacitance |
| `make layout` | draws the array, op-amp, bias and switches with their scripts in layout/ into build/gds/CELL.gds |
| `make array` | types out spice/jarcap_array.spice again from spice/gen_array.tcl |
| `make crossings` | runs pm, startup, settle and seq_gaps once at each crossing corner, outside CI (doc/crossings.md) |
| `make mismatch` | runs settle, pm and psrr with 20 seeds at their worst corners, outside CI (doc/mismatch.md) |
| `make blocks` | runs the reset switch, supply current and power-down decks of the blocks at the three corners, outside CI |
| `make noise` | checks the poly resistors' thermal noise and estimates OUT's noise with .noise at the three corners, outside CI |
| `make harness` | runs code128 without mismatch and agree's transistor codes on the routed sequencer beside code128 on the phase harness, and prints the routed edge times that the harness copies, outside CI |
| `make plots` | runs the model, settle, pm and psrr at tt and redraws the datasheet curves in doc/, outside CI |

`.ci/run` installs the Debian packages that it needs, builds everything from source and calls `make test`.
Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list. Set EXTRA_OUT=DIR to move the run folders of the targets that run outside CI.

To redraw the layout plots, run `$PYTHON_EXE doc/render_layout.py` after `make layout`.

## Project layout

| folder | contents |
|---|---|
| spice/ | blocks, one a file, the array's generator and the writer of the switches' ramp source units |
| rtl/, synth/ | sequencer, the real-number model of the DAC, and the sequencer's Yosys synthesis with the SPICE netlist writer |
| flow/ | the OpenROAD flow's configuration and constraints for the sequencer, the flow bench and the routed netlist's writer |
| tb/ | Icarus testbenches of the sequencer around the model, the reset test, the model's code sweep, and a delay model of the kit's delay cell |
| layout/ | Magic scripts that draw the array and C_F, the op-amp, the bias and the switches, one a block |
| bench/ | ngspice decks for the sign-off rows, their shared measurements in bench/measure/, the bodies of pm, startup and settle in bench/body/ that the drawn blocks' decks in bench/cells/ share, the model and agree benches (Tcl around one ngspice session), the block decks in bench/blocks/, the noise decks in bench/noise/ and the configurations of the runs outside CI in bench/extra/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | Tcl tests with their decks in tests/cases/, and planted faults in tests/faults/ |
| tools/ | CPU table of a sign-off run and the linearity code (end-point INL, DNL, gain and offset) |
| doc/ | datasheet, design notes, design review, CPU time, the crossings and mismatch records, the curves and the scripts in doc/plots/ that draw them with gnuplot, and the layout plots with their script |
