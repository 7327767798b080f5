# Jarcap datasheet

Jarcap is an 8-bit reference DAC for a buck converter on SKY130. It turns a VID code into the buck's voltage target,
VOUT = VREFN + code/256 x (VREFP - VREFN), from 0.300 V to 1.296 V in 3.906 mV steps, and refreshes it once per
clock of 1 MHz. The buck's error amplifier samples OUT at the end of each amplify phase. Jarcap runs from one supply
of 1.62 to 1.98 V over -40 to 125 C on the kit's 1.8 V devices, and draws about 0.18 mA at 1.8 V and 27 C, and
about 0.23 uA when powered down.

## How it works

Jarcap is an offset-compensated, parasitic-insensitive charge-scaling stage. A binary array of MIM units (bits of
128 down to 1 unit, and one terminating unit BT held at VREFP) has its top plates on the summing node S, which is
the op-amp's inverting input. The feedback capacitor C_F is built from 256 of the same units, so it equals the whole
array. The op-amp's non-inverting input takes VCM through an on-chip 45 kOhm and 1 pF low-pass.

Each clock has two phases. Reset runs while CLK is high and amplify while it is low.

| phase | S to OUT (PH1E) | C_F to VCM (PH1) | C_F to OUT (PH2) | bottom plates |
|---|---|---|---|---|
| reset | closed | closed | open | all at VREFP |
| leaving reset | opens first | opens second | closes third | the ones leave VREFP with PH1 |
| amplify | open | open | closed | the ones ramp to VREFN from PH2D, at least 2 ns after PH2 |
| leaving amplify | closes with PH1 | closes 2 ns after PH2 opens | opens first | the ones go back to VREFP with PH1 |

In reset the op-amp sits in unity feedback, so S rests at VCM + Vos, and C_F charges to the offset Vos. In amplify
C_F's free plate moves to OUT and the bottom plates of the ones move from VREFP to VREFN. The charge on S is kept,
which gives

    C_F (VOUT - VCM - Vres) = (VREFP - VREFN) x sum_i b_i C_i - (C_F + C_arr + C_p) (Vd(VOUT) - Vd(VCM))

where b_i are the code's bits, C_i the bit capacitors (C_i = 2^i C_u), C_arr the whole array, C_p the parasitic
capacitance of S to the substrate, Vd(V) the op-amp's input voltage when its output sits at V, and Vres the
residual offset left by the reset switch's channel charge. With C_F = 256 C_u and an op-amp of infinite gain,
VOUT = VCM + code/256 x (VREFP - VREFN). The offset Vos cancels because it appears in both phases. C_p sits between
S and ground, and S returns to the same voltage in both phases, so C_p only scales the op-amp's gain error. Vres is
the same at every code, so it is an offset and does not touch DNL or INL.

The ones' bottom plates fall along a current-limited ramp rather than a step (doc/design_notes.md, Switches). A 1 V
step at code 255 would pull S about 0.3 V below ground, where the off reset switch and the junctions on S conduct
and take a code-dependent charge. The ramp keeps S above 50 mV: in the settle bench of the CI run under Performance
(code 255, every block extracted) S stays above 59 mV at every corner, and above 59.8 mV at the crossings
(doc/crossings.md).

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| VREFP | input | 1.3 V reference, through 1 kOhm |
| VREFN | input | 0.3 V reference, through 1 kOhm |
| VCM | input | summing-node common mode, 0.3 V, equal to VREFN, through 1 kOhm |
| CLK | input | 1 MHz, 50 % duty. High: reset. Low: amplify |
| RST_N | input | low holds the reset phase with code 0, so OUT sits at VCM plus the op-amp's offset, and empties the wake count |
| PD | input | high powers the DAC down, asynchronously to CLK; OUT is then tied to VCM |
| D7..D0 | input | code, captured on the falling edge of CLK |
| OUT | output | VREFN + code/256 x (VREFP - VREFN), valid at the end of amplify, into a 2 pF load |

Change D on the rising edge of CLK. Over its whole slew range at ss, 1.60 V, -40 C, the code flop's Liberty asks at
most 3.0 ns of setup and 2.5 ns of hold to the falling edge. The routed sequencer is timed with D settling within
200 ns of the rising edge, at the flow's slow and fast corners with a 5 % derate, and its slacks are in the
performance table. After RST_N rises, the sequencer holds reset for four rising CLK edges (the wake count) and
starts amplify at the next falling edge, so the first amplify phase is always whole. At 1 MHz the first amplify
after a reset therefore starts 3.5 to 4.5 us after RST_N rises. This holds once the supply is up. After VDD rises
from 0 V, the ramp bias's vb charges on 7 pF through 3.8 MOhm (27 us), and the amplify phases fail until it has,
with OUT far below its code's level.

## Power-down

PD (active high) is meant for the power manager's sleep control and needs no relation to CLK. While PD is high
the sequencer holds the reset phase with code 0 and every SELN low, and it holds its flops' clock, so a running CLK
costs no current. The bias pulls its mirror gates to the rails and cuts its start-up branch, the op-amp's bias line
goes to VDD and its second-stage gate to VSS, and an NMOS ties OUT to VCM, the code-0 level, so OUT never floats. Only
the ramp bias on VREFN keeps running (about 0.2 uA at tt), so that its 7 pF decoupling node needs no recharge on
wake. Entering power-down in the middle of amplify is safe, because the next reset rebuilds the charge on C_F.

After PD falls, the sequencer holds reset for four rising CLK edges (the wake count) and starts amplify at the next
falling edge, so the first amplify after a sleep is whole. PD high and RST_N low both empty the count, so it starts
at the later of PD falling and RST_N rising. The power manager may therefore release the two from separate pins in
either order and with any skew, and a reset alone leaves every flop in a known state. The first stage of the count
takes the release, so a release close to a rising edge can add one clock. The bias restarts as it does from a supply
ramp, and the op-amp settles in the reset phases of the count.

The power-down current and the wake figures are in the performance table below. In the power-down current bench CLK
keeps running at 1 MHz. The wake benches run code 255 with CLK running. The wake bench holds PD high and RST_N low
from power-up and releases PD 2 ns before RST_N, then raises both in the middle of an amplify phase and releases
them together 1.2 us later. The wake_skew bench releases RST_N 500 ns and 250 ns after PD. Each time the later
release sits 50 ns before a rising CLK edge, which gives the shortest wake count, and the first amplify starts at
least 3.55 us after PD falls. Releasing RST_N before PD starts the count at PD's release, as a release together
does, and is run in the Icarus bench. A sleep of milliseconds lets the inner nodes that power-down leaves floating drift by leakage, and doc/design_notes.md
(Power-down) shows, from runs that start the sleep with those nodes at either rail, that the bias restarts within
0.53 us at every corner, so none of them decides the first amplify.

## Reference inputs

The ramp bias draws its current from VDD and returns it into VREFN, so the DAC drives current out of the VREFN pin
and VREFN sits above its source by that current times the source impedance. VREFP and VCM draw only leakage.

| pin | DC current into the pin, tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| VREFP | 0.03 nA | 0.03 nA | -0.07 nA | agree, extracted |
| VREFN | -0.226 uA | -0.153 uA | -0.298 uA | agree, extracted |

The figures come from the operating point of the network held in amplify at code 255 that the agree bench of the CI
run under Performance takes for the model, with each pin behind its 1 kOhm source. A negative current leaves the
pin, so VREFN sits 0.15 to 0.30 mV above its source.

The model takes both pins at their DC levels, so the VREFN shift, which scales every code by (VREFP - VREFN), is in
its figures (DR22 in doc/design_review.rst).

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| VDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 125 C |
| VREFP | | 1.3 V | |
| VREFN, VCM | | 0.3 V | |
| source impedance of VREFP, VREFN and VCM | | 1 kOhm | |
| CLK | | 1 MHz | |
| load on OUT | | 2 pF | |

The corners that the sign-off runs use are tt (1.8 V, 27 C), ss_cold (ss devices, 1.62 V, -40 C) and ff_hot (ff
devices, 1.98 V, 125 C). The crossings between them, such as ff devices at 1.62 V and 125 C, are in
doc/crossings.md.

## Choice of levels

VCM equals VREFN at 0.3 V for three reasons. With one supply there is no mid-rail ground, and the op-amp's PMOS
input pair keeps its tail current source in saturation down to 1.62 V only while its inputs stay near the bottom
rail. The NMOS common-source second stage needs about 0.2 V across its driver, so an output that starts at 0.3 V
keeps it in saturation at code 0. And with VCM = VREFN, the output in reset and at code 0 is the same voltage, so
the stage needs no level shift and a code change near zero scale moves OUT by one step only.

Full scale is 0.300 + 255/256 x 1.0 = 1.296 V, which stays 0.32 V below the lowest supply of 1.62 V. The second
stage's PMOS load needs about 0.15 V to stay in saturation, and the op-amp's gain, which sets the model's Vd(VOUT)
curve, holds only while that load has some margin above it. In the model bench of the CI run under Performance at
tt without mismatch (extracted op-amp), Vd moves by 0.19 mV from OUT = 0.30 V to 1.30 V; the charge equation multiplies
it by (C_F + C_arr + C_p)/C_F, about 2.04, which gives a gain error of about 0.4 mV at code 255.

## Performance

The figures come from the CI run (`make test`, which runs `signoff run` on each configuration in signoff/) started
on 2026-12-26 at 17:35 UTC in a fresh clone of commit a452549. The source column says where each comes from:
"extracted" is the whole DAC on transistors with the extracted op-amp, bias, switches and array, and the routed
sequencer with its wire loads from the flow, on the kit's cells extracted from the kit's own layout. "phase harness"
puts the sequencer's own output cells in its place, driven from sources placed where it puts their inputs. "model"
is the real-number model, with its parameters taken in the same run from the extracted array, op-amp and bias.
Mismatch rows give the range over 20 fixed seeds.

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

The model rows take their parameters in the same run from the extracted array, op-amp and bias at each corner and
seed. The model's end-point gain error is -0.044 % and its offset error -0.001 mV at tt without mismatch,
of which -0.023 % is VREFN sitting 0.23 mV above its source (Reference inputs). The flow rows come from the kit's
stock OpenROAD flow, which times its own slow and fast corners; the flow cannot time the phase gaps, which sit on
combinational loops, so the seq_gaps bench simulates them on the routed netlist. The ripple bench puts VDD edges 20
ns before each phase ends in one run and 200 ns into each phase in another, and compares OUT 3 ns before CLK rises
with a clean run in the same session, at the first amplify after the bench's reset. The corners of the crossings and the wider mismatch runs, which CI does not
make, are in doc/crossings.md and doc/mismatch.md.

## Curves

Every curve is drawn with gnuplot by a committed script from the output of a run, and `make plots` makes those runs
at tt and redraws them. The curves below are from the `make plots` run of 2026-12-26 on the design of commit
d3c8aed, with every block extracted.

![DNL and INL](jarcap_linearity.png)

DNL and INL against code from the model at the worst of the 20 seeds at tt (seed sample 10, DNL -0.097 LSB at code
128, INL -0.064 LSB at code 168), drawn by doc/plots/linearity.tcl. The largest step error sits at the MSB carry.

![Full-scale settling](jarcap_settle.png)

OUT for a step from code 0 to code 255, from the falling CLK edge, with the 0.5 LSB band around the value after
3 us, at tt (192.1 ns), drawn by doc/plots/settle.tcl.

![Loop gain](jarcap_loop.png)

Loop gain and phase in reset and in amplify at OUT = 0.30 V and 1.30 V, from the pm bench at tt, drawn by
doc/plots/loop.tcl. A Tian probe breaks each loop between the op-amp and OUT, with the core's own switches,
array and load around it. The reset loop crosses unity gain at 12.4 MHz with 69.6 deg of margin.

![PSRR](jarcap_psrr.png)

PSRR from VDD to OUT with the switches held in amplify at codes 0, 128 and 255, from the psrr bench at tt, drawn by
doc/plots/psrr.tcl.

## Layout

Each analog block is drawn by its own Magic script in layout/, from the kit's device generators (MOS, res_high_po,
res_generic_nd and cap_mim_m3_1), and `make layout` writes build/gds/CELL.gds for the four. The blocks are not yet
placed together in one macro. Every whole-DAC bench simulates them extracted (capacitance only), with the routed
sequencer's kit cells extracted from the kit's own layout. Each block has its own sign-off configuration,
signoff/CELL.toml, with DRC in the kit's KLayout deck and Magic's full rules, LVS against the block's schematic and
one row on the block alone, in which the other blocks are simulated from their schematics. In the CI run under
Performance each of the four configurations found no DRC error, matched in LVS and ended in SIGNOFF PASS.

| block | size | area | devices | matching and arrangement |
|---|---|---|---|---|
| array and C_F | 100.4 x 124.1 um | 12,466 um2 | 512 units of C_F, the bits and BT, and 100 dummies, each a 2 x 2 um cap_mim_m3_1 | common centroid, each bit's units in row pairs mirrored about the centre, C_F in a checkerboard with them, one ring of dummies, S on metal4 over its units |
| op-amp | 97.7 x 65.0 um | 6,348 um2 | 53, and two shorted dummies | input pair in its own n-well on TAIL, 16 fingers interdigitated with a dummy at each end, Rsa and Rsb side by side, mirror interdigitated, diode in the middle of the load and tail row, Cc and Rz beside N1 and OUT, INN on a short stub at the edge that faces the array |
| bias | 157.3 x 50.3 um | 7,911 um2 | 28 | PMOS mirror interdigitated, Nm1 in the middle of the four Nm2 units, the n-diffusion resistor and the 1 MOhm res_high_po as serpentines, guard rings |
| switches | 214.1 x 97.5 um | 20,871 um2 | 334 | reset and C_F switches at the S, F and OUT ports, NMOS only on S, each bit's gates beside its B port, the 268 ramp source units as separate devices in one array with the two diode units at its centre under a metal4 shield on VREFN, the vb decap under its MIM |

The sizes and areas are those of each GDS that `make layout` writes, and the device counts are those that LVS
compares. The op-amp's INN couples to TAIL by 1.38 fF and to no other net that follows VDD, and the switches' S
couples to OUT by 0.79 fF and to PH1E by 0.73 fF, by the extractions of the blocks' own sign-off runs.

![Drawn op-amp](jarcap_opamp.png)

![Drawn bias](jarcap_bias.png)

![Drawn switches](jarcap_switches.png)

![Drawn array](jarcap_array.png)

The plots are drawn by doc/render_layout.py from the GDS files that `make layout` writes.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise figures below are an
estimate from .noise with the DAC held in each phase. They come from a `make noise` run of 2026-12-26
(bench/extra/noise.toml) on the design of commit d3c8aed, with every block extracted. That run first checks that the kit's
res_high_po makes thermal noise: at both sizes used here its noise density is 4kTR within 0.1 % at tt, ss_cold and
ff_hot.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| OUT noise held in amplify at code 128, 1 kHz to 100 MHz | 275 uV | 247 uV | 320 uV |
| same, above 100 MHz | 74 uV | 74 uV | 82 uV |
| noise on S in reset, sampled when PH1E opens | 190 uV | 164 uV | 223 uV |
| sampled noise at OUT, times the noise gain of 2.05 | 389 uV | 334 uV | 460 uV |
| total at OUT, rms sum of the two phases | 0.122 LSB | 0.106 LSB | 0.143 LSB |

The kT/C noise of C_F alone would be about 40 uV. The reset figure is larger because the op-amp's own noise, over
its unity-gain bandwidth (12.4 MHz at tt in the reset loop, pm bench of the `make plots` run), is sampled with it. A load that
samples OUT through its own bandwidth sees less of the amplify share.

## Open items

The items not met or not built are listed in signoff/pending, which CI prints. At the run above every row is met
and every configuration ends in SIGNOFF PASS. The list holds the parts not built yet, the assembled macro and the
10-bit split-array version, and the plan's CI time, which this run missed on a slower machine (178.6 CPU-minutes
against 110, longest run 368 s against 300 s, doc/cpu_time.md). What the runs leave out:

- The four blocks are drawn and extracted one by one, but not yet placed together. The wiring between them keeps its
  estimated loads in spice/jarcap_dac.spice, and the routed sequencer's wires carry the capacitance that the flow
  gives each net.
- The sign-off corners are tt, ss_cold and ff_hot, and psrr and startup also run at 1.62 and 1.98 V and -40 and
  125 C with each corner's process and passives. The crossings were run once outside CI with the short benches and
  psrr (doc/crossings.md), and settle, pm, psrr and startup took 20 seeds only outside CI (doc/mismatch.md).
- Each wake bench starts one sleep from the operating point with PD high, which stands for a sleep long enough for
  every held node to settle, and holds its second sleep for 1.2 us (wake) or 0.95 us (wake_skew). The nodes that
  leakage moves over a sleep of milliseconds were shown only at block level, from runs that start the sleep with
  them at either rail (doc/design_notes.md, Power-down).
- RST_N released before PD is run only in the Icarus bench, because it starts the count at PD's release, as a
  release together does.
- Noise is an estimate from .noise, not a periodic noise analysis.
- Extraction is capacitance only, and neither antenna nor density rules are checked on the drawn blocks.
