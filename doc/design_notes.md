# Design notes

Each note records a design failure met while Jarcap was built, with its cause and the fix. Figures are from the
schematic unless a note says that they come from the extracted array or the extracted blocks. Figures in the op-amp, bias and switch notes come from each block's own test decks at the corner named,
which drive the block alone and are not kept in the project. Figures that name a sign-off bench (psrr, settle,
function) come from that bench, run with `signoff sim` at the corner named or from a copy of its run deck changed as
the note says. The sign-off figures of the finished design are in the README.

## Op-amp

**Input pair headroom at ss_cold.** A pair at L = 0.5 um left only 0.12 V across the tail source at ss, 1.62 V,
-40 C with the inputs at 0.3 V, because the PMOS needs 1.1 to 1.25 V of Vsg there. The pair was changed to
L = 0.35 um and 160 um a side, so it runs in weak inversion and leaves 0.2 V.

**Slew rate against GBW.** A pair in weak inversion gives about 0.5 V/us of slew per MHz of GBW, so 15 V/us and
12 MHz could not both be met. Source degeneration of 2.6 kOhm a side lowers gm to about nine times the drain current
over 1 V, which costs about 50 mV of headroom.

**Gain.** With L = 0.25 um fingers the pair's output conductance held the gain to 64 dB. Longer channels (L = 0.35 um
for the pair, 3 um for the mirror, 1 um for the second stage) raised it to 75 dB.

**Reset phase margin.** On the reset network (about 7 pF behind 420 Ohm) the first compensation gave 55.6 deg.
Rz was raised from 1.4 to 4.3 kOhm, which gives 66 deg in the op-amp's own deck.

**Long, narrow PMOS.** A pfet_01v8 of W = 0.42 um and L = 20 um stops ngspice at ss with the BSIM error "Pclm not
positive". The start-up pull-up stack uses L = 8 um devices instead.

**Supply rejection.** The first cut gave 48.5 dB at 10 kHz in the psrr bench at tt, under the 50 dB row. Feeding
one block at a time from a quiet supply showed two paths that add in phase. The bias output current moved by 27 %/V
with VDD, and the op-amp's tail node followed VDD at -28 dB, so the pair's gate capacitance to its well and sources
coupled that ripple into S, where it lands on C_F whatever the loop gain. The bias now has L = 4 um devices and
cascoded sinks (1.9 %/V at tt), and each tail unit is two W = 40 um, L = 1 um devices in series, which keeps the
mirror ratio and brings the tail ripple to -45 dB. The row then reads 63.8 dB at tt and 61.1 dB at ss_cold.

**Pair well on VDD (DR3).** To confirm the coupling path, the pair's wells were tied to VDD once in a copy of the
psrr deck at tt (schematic). PSRR at 10 kHz fell from 63.8 dB to 28.9 dB, and at 1 MHz from 50.5 dB to 25.9 dB. The
well stays tied to the pair's common source.

**Settling check with a slow op-amp (DR4).** The settle bench was run once at tt on a copy whose Miller capacitor was
raised 3.6 times, which cut the reset loop's unity-gain frequency from 14.6 MHz to 5.1 MHz. t_settle_ns read 484 ns,
past the 450 ns row, so the bench catches an op-amp that settles too slowly. Cutting the bias resistor's value was
tried first, but the cascoded reference held its current and the GBW fell only to 10 MHz, so that copy did not give a
clean case.

## Bias

**Start from leakage.** With the start-up branch cut, the reference still started from junction leakage on the 1 ms
ramp at tt and ff, so its start-up time was set by leakage and not by the branch. A 1 MOhm res_high_po shunt on VN
holds the off state. With the shunt, ss_cold then stuck at 0.15 uA on the 1 ms ramp until the start-up sink Nsk was
cut from W = 10 um to 1 um.

**Current at ff_hot.** The reference current rose from 10.2 uA at tt to 15.7 uA at ff_hot (7.0 uA at ss_cold),
and the op-amp, which mirrors it, drew 266 uA at ff_hot against its 200 uA target (172 uA at tt). The beta
multiplier's current rises with temperature (thermal voltage up and mobility down), and its res_high_po falls 9 %
at ff_hot, where the passives are low and it is hot. Each step below was run with `signoff sim
bench/extra/blocks.toml block_current` at each corner (schematic bias and op-amp).

- Resistor that rises with temperature: the beta multiplier's res_high_po (w = 1, l = 14) became an n-diffusion
  resistor, res_generic_nd (w = 1, l = 42), which reads 1.65 kOhm for l = 14 at tt, 1.58 kOhm at ss_cold and
  1.78 kOhm at ff_hot where the res_high_po reads 4.93, 5.40 and 4.50 kOhm (a one-point `op` of each kit resistor).
  The reference then reads 10.2, 8.4 and 12.5 uA at tt, ss_cold and ff_hot, and the op-amp 171, 141 and 212 uA:
  better, still above 200 uA at ff_hot.
- Second-stage current: the op-amp's second stage dropped from twelve load units (120 uA) to ten (100 uA). The
  op-amp then draws 151 uA at tt and 187 uA at ff_hot, within its target, and the bias 24.6 and 29.9 uA. Single
  runs of the whole DAC at tt (`signoff sim signoff/jarcap.toml BENCH --corner tt`, schematic with the extracted
  array and the routed sequencer) read a supply current of 177 uA (was 198 uA), a reset-loop unity-gain frequency of
  12.7 MHz (was 14.6 MHz), pm_reset 68.8 deg and settling in 187 ns. pm_reset falls to 63.8 deg at ff_hot (was 69.2
  deg), because the second stage's pole moved down with its current; settling at ss_cold reads 291 ns, and the
  start-up ratios stay 1.000 at all three corners. The planted start-up fault still leaves the reference off at
  ss_cold and ff_hot. The 20-seed runs of `make mismatch` (doc/mismatch.md) then read settling of up to 366.8 ns at
  ss_cold (336.4 ns before), within the 450 ns row but 83 ns from it, less than the 100 ns margin that the plan's
  settling budget keeps without mismatch; and pm_reset down to 62.8 deg at ff_hot (67.8 deg before).

**Start-up branch on at the high supply and low temperature (DR31).** With the drawn design, PSRR at 10 kHz read
35.0, 35.5 and 34.4 dB at 1.98 V and -40 C with tt, ss and ff devices (rows psrr_10k_range, `signoff sim
signoff/jarcap.toml psrr` on commit 8228e4d, every block extracted), against 58.6 dB or more at every other end of
the supply and temperature ranges. The start-up sink Nsk (W/L 1/1, gate on VN) could not hold SU against the pull-up
stack there, so SU sat at 662 to 775 mV (startup bench with the SU readout added, on the same design), Nsu fed VP,
and the reference current, which the op-amp's offset follows, took on a supply-dependent part. In a scratch copy of
the bias schematic with VN forced and Nsu cut, Nsk at 1/1 sinks only 0.23 to 0.77 uA at the operating point against
0.15 to 0.47 uA from the stack, whose current triples from 1.62 to 1.98 V and is largest when cold. The startup rows
still read 1.000, because the forced-on run carries the same branch current. The same scratch deck sized the sink
against two margins at 1.62, 1.8 and 1.98 V and -40 and 27 C with tt, ss and ff devices and both passive corners, and
at 125 C with tt and ss: its current over the stack's at the operating point, and the reference current at which it
first overcomes the stack over the current at which the loop regenerates against its 1 MOhm shunt (below that current
SU must stay high). W = 1, 2, 4 and 8 um give worst margins of 0.59 and 19, 1.5 and 7.1, 3.0 and 3.3, and 6.1 and
1.6, so Nsk is now W/L 4/1 (W = 10 um once left ss_cold stuck at 0.15 uA on a 1 ms ramp, above). At ff and 125 C the
forced sweep fell into the cascode bias's own off state and gave no curve, and there the startup rows stand for it.
The startup bench now prints SU over each of its windows, and the row startup_branch_off holds it under 100 mV, where
Nsu passes under 1 nA at ff and 125 C, at both ends of the supply and temperature ranges at every corner. On the old
bias that row read 775 mV. With the wider sink it reads 10.9 mV at most, and PSRR at 10 kHz 58.6 dB at worst (ff,
1.62 V, -40 C), both from `signoff sim signoff/jarcap.toml startup psrr` on the design of commit d3c8aed.

**Initial conditions in the start-up deck.** `.ic` applies to every transient of a deck, so the forced-on values are
parameters that the ramp runs set to 0 V. Vectors do not carry across `tran` plots, so the deck keeps its currents
in control variables.

## Switches

**Gate-driven current limiter.** Switching the gate or drain of the VREFN current source kicked the bias node Vb
(48 mV with 0.9 pF on it), so the ramp started fast and then slowed. A series NMOS switch in front of a source with a
fixed gate, and about 7 pF on Vb, fixed most of it. Code 1 still ramps about 25 % slower than code 255.

**Width-scaled sources.** Sources scaled by width against a narrow diode mirrored badly (a W = 61 um device carried
three times more current per um), and the small bits ramped in 125 ns at ss where the MSB took 78 ns. Every source is
now built from copies of the diode's own unit.

**Self-biased ramp reference.** A Vgs/R reference meant to track the corners could not run at 1.62 V and -40 C,
where it needs about 1.2 V for the PMOS plus 0.7 V for the NMOS. The ramp current comes from a res_high_po from VDD.

**F-OUT dead band at ss_cold.** A standard-Vt transmission gate for F-OUT (NMOS 4 um, PMOS 8 um) reached 32 kOhm near
OUT = 0.8 V at 1.62 V and -40 C, where neither device has enough overdrive. It uses low-Vt devices with the PMOS well
on OUT, which gives 1.1 kOhm at that point.

**Reset switch size.** W = 1.5 um gave 686 Ohm at tt. W = 2.2 um meets 500 Ohm at tt, but then its channel charge,
about half of it gate overlap, puts 0.80 mV on OUT against the 0.5 mV allocation.
The plan now sizes the switch by what it serves, at most 600 Ohm at ss_cold and 1.2 mV of channel charge at OUT, and
W = 2.2 um meets both. `make blocks` reads 534 Ohm at ss_cold, and 0.47, 0.71 and 1.05 mV at ss_cold, tt and ff_hot
(bench/blocks/reset_switch.spice, extracted array).

## Sequencer

**Delay cell model at ss_cold.** dlygate4sd3_1 stops ngspice at ss and -40 C with a fatal BSIM4 parameter error in
its long hvt PMOS, with the sign-off model set too.

**Whole-DAC run time.** The first delay chains were 18 dlymetal6s6s_1 a gap (72 cells, 864 transistors), and the
function deck at 1 ns steps took 16 minutes at tt. The chains now use 8 clkdlybuf4s50_1 a gap, and the long decks
take steps of up to 5 ns, so the function deck takes about 2 minutes. The step change moved no printed output by more
than 0.5 uV.

**Port order.** read_slang lists D1 second in the module's port list, and Yosys keeps no source port order. The
SPICE writer takes the port order as arguments and checks it against the module, so build/seq/jarcap_seq.v must be
instantiated by name only.

**Icarus delays.** The kit's functional Verilog models give the delay cells zero delay, so phase order can only be
checked on transistors (seq_gaps) or with a delay model of the cell. The logic bench compiles
tb/sky130_fd_sc_hd__clkdlybuf4s50_1.v in place of the kit's cell, with 0.5 ns a stage.

**RST_N just after PH2 rises.** The logic bench pulled RST_N low 2 ns after PH2 rose and found five failures. The
chain that delays PH2's fall (ph2_off) still held the high level from before PH2 rose, so PH1E and PH1 closed in the
same instant as PH2 opened, opened again when the chain delivered PH2's rise, and closed once more 2 ns later. F-VCM
and S-OUT were open for 2 ns inside reset. The window is one chain long after every falling CLK edge, so only an
asynchronous RST_N reaches it. Each stage of that chain is now ANDed with the chain's input (and2_1), so the chain
clears at once when PH2 rises and can only deliver a fall that PH2 has really held. The logic bench then reads 0
failures. The other chains feed gates that amp already holds off, so a stale level in them reaches no pin.

## Power-down

**Wake register with no reset.** The first wake count was a shift register that only PD cleared. With PD held low
its state after power-up was left to the operating point. In seq_gaps at tt ngspice left it at zero, so amplify came
three clocks late and the bench stopped on a missing phase, and the Icarus reset test saw unknown outputs after a
short reset with no clock edge. RST_N low now fills the register, so a reset alone leaves every flop known and
RST_N behaves as before. A reset that overlaps the count ends it, so RST_N must not be released before the wake
count has passed (datasheet, Power-down). The stages are kit dfbbp_1 flops, because read_slang cannot infer a flop
with both a set and a clear.

**Wake count cut short by RST_N (DR25).** With the register filled by RST_N low, PD and RST_N asserted together
for 2.75 us and PD released 2 ns before RST_N rose, 50 ns before a rising CLK edge, skipped the count: RST_N filled
the register once PD was low, amplify started 0.56 us after PD fell, before the bias had settled, and OUT at its end
was 0.86 LSB low at ss_cold (held-out power-down deck of the landed design, extracted array, schematic blocks). A
power manager that drives PD and RST_N from separate pins cannot promise their order. RST_N low now empties the
register and clears the run flop, as PD high does, so the count starts at the later of the two releases in either
order, and a reset alone still leaves every flop known. The stages became kit dfrtp_1 flops, with a clear only.
Every reset now waits the count as well, so the first amplify after RST_N rises comes 3.5 to 4.5 us later at 1 MHz.
The Icarus bench's own count model followed the old register (it refilled on RST_N and excused a reset during the
wake from the four-edge check), so it passed either design (DR30). It now empties its count on RST_N, checks every
amplify against four rising edges after the last release, and drives PD released 2 ns before RST_N and the reverse.
tests/faults/wake_count_filled.patch restores the filled register and fails the logic bench.

**Isolation cell from abc.** abc mapped RST_N & ~PD to sky130_fd_sc_hd__lpflow_isobufsrc_1, a power-gating isolation
cell. Synthesis now keeps every lpflow cell out (`-dont_use sky130_fd_sc_hd__lpflow_*` for dfflibmap and abc), as
the flow's own platform does, and the gate is an ordinary nor2b_1.

**Code clear against the gated clock.** With the code register clocked through clock_gate (0.75 ns at ss), the
release of its clear, taken straight from PH1, missed the flop's removal time by 0.58 ns at the flow's slow corner and
0.07 ns at the fast one. A larger OR gate did not help. The clear is now taken after the PH1 delay chain, which gives
6.2 ns and 2.4 ns of removal slack.

**Routed netlist ports.** The first build with PD wrote no routed SPICE netlist, because flow/routed_netlist.tcl
passed the old port list and the netlist writer refuses a mismatch. It now lists PD.

**Simulator stop at PD entry.** Raising PD in the first 150 ns of amplify stopped ngspice with "Timestep too small"
at the bias's node NR. The VN pull-down at L = 0.15 um pulled VN down so fast that Nm2's gate capacitance kicked NR
to -0.12 V, where the kit's res_generic_nd stops converging (a 10 kOhm pull of that resistor below ground alone stops
it too). At L = 1 um the dip is -0.04 V, and PD entry at ten points in the first 1 us of amplify runs at all three
corners (bench/blocks/power_down.spice, schematic).

**Nodes left to drift (DR24).** In power-down the ramp bias keeps vb biased, and VP, VN, SU, IBIAS, N1, OUT, S and F
are held. The nodes left floating are VC, N1S, N2S and OC in the bias and TAIL, TAILM, SA, SB and D1 in the op-amp,
which leakage moves over a sleep of milliseconds. bench/blocks/power_down_drift.spice starts a sleep with all of them
at VSS in one run and at VDD in another, and releases PD after 2 us. The bias current is within 2 % of its final
value 0.34, 0.52 and 0.24 us after PD falls at tt, ss_cold and ff_hot from either rail (`make blocks` of 2026-12-26
on commit d3c8aed, every block extracted), and OUT in reset 3.65 us after PD falls (the earliest start of the first
amplify) equals OUT at 8 us to 1 uV. The wake count therefore ends long after the last trace of the drift is gone, and the first
amplify is decided by the reset that precedes it, which the wake bench measures.

**Operating point at ss_cold.** With the wake register's set-and-clear flops held in set by RST_N, the operating
point of the whole DAC at ss_cold failed gmin and source stepping and fell back to a transient one, which ngspice
does without a word. That left the ramp bias's vb 50 mV under its DC level of 0.993 V, and vb, on 7 pF behind
3.8 MOhm, was still rising 3 us into the run. The small bits then ramped at a fifth of their current, so codes 1 and
2 read 0.72 and 1.15 mV low in agree at ss_cold (row model_agreement, 1.15 mV). The same operating point converges
with RST_N high at the start, or with a 1 TOhm shunt on every node (`rshunt=1e12`). The shunt alone then made the
settle deck's operating point at ss_cold fall back instead, which left vb low there and read 411 ns against 291 ns.
The sign-off options in signoff/jarcap.toml now hold both the shunt and a higher iteration limit for the operating
point (`itl1=1000`), and with them both decks converge without stepping. The shunt adds 1 pA per volt to each node,
against the 0.2 uA ramp string and the 5 pF on S (30 nV of droop on S over an amplify phase). agree then reads
0.129 mV at ss_cold, codes 1 and 2 agree within 5 uV, and settle reads 290.8 ns. Even so, the operating points of two of the twenty mismatch seeds of settle at ss_cold
(`make mismatch`) fell back, and seed 9 read 456 ns against the 450 ns row. A fallback cannot be ruled out for every
seed and corner, so its harm is removed instead: the sign-off configuration sets the transient operating point to
run for 200 us in 100 ns steps (`optran 1 1 1 100n 200u 0` in its init lines, and in the .spiceinit that the model
and agree benches write), long enough for vb to come within 0.1 mV of its DC level. Seed 9 then reads 320.6 ns, and
the fallback costs about 70 s of CPU in the run where it happens. The default, 10 us, is a third of vb's time
constant.

**Edge counts in the wake measurement.** The wake measurement counts CLK edges as the mean of a 0/1 vector times its
length. At ff 1.62 V -40 C that product came out just under 4, so the measurement refused a wake count of four
edges, and at ss 1.62 V 125 C the count of edges to skip came out one short, so the CLK edge at 7 us was kept as a
current spike and the bias read 3.15 us to settle against 0.67 us. Every count is now rounded.

**Resistors at drawable widths (DR20).** The op-amp's res_high_po devices were rewritten at widths that the kit's
generator draws, each length scaled to keep its value at tt (one `op` of each kit resistor through the tt models):
Rf from w = 1, l = 138 (45.206 kOhm) to w = 0.69, l = 94.87 (45.207 kOhm), Rsa and Rsb from w = 1, l = 7 (2653.5 Ohm)
to w = 1.41, l = 10.32 (2654.7 Ohm), and Rz from w = 1, l = 12 (4277.6 Ohm) to w = 1.41, l = 17.37 (4278.3 Ohm). At
ss_cold and ff_hot the new sizes stay within 0.5 % of the old. With the power-down devices also in place, single runs
at each corner (`signoff sim signoff/jarcap.toml BENCH`, extracted array) moved pm_reset from 68.85, 72.47 and 63.78
deg to 68.83, 72.51 and 63.70 deg, psrr_1m_db from 50.86, 47.63 and 51.85 dB to 50.85, 47.63 and 51.83 dB, and
t_settle_ns at tt from 187.0 to 187.4 ns. code128 without mismatch at tt read 0.3742 mV before and 0.3741 mV after.
Rf was 45 kOhm before and after, not the 50 kOhm that the plan names, and the low-pass stays near 3.5 MHz with its
1 pF.

## Benches

**CPU time with power-down (DR19).** Two whole CI runs of the final design, on the same 8-core machine with the
same figures to the last digit, took 159.2 and 140.4 CPU-minutes in 218 runs (against 119.1 in 213 before
power-down), and 25 and 22 minutes from start to end. doc/cpu_time.md is the second. Between the two, function went
from 1182 to 770 s and code128 from 3558 to 2626 s, so about 19 CPU-minutes of the first run came from the machine's spread between runs, which was not
isolated, and not from the design. The new benches take about 8 minutes (wake and pd_current). The model runs grew from 429 to about 730 s,
because they include the kit's cells and a second session for the reference pins, and their servo sweep at ss_cold
falls back to transient operating points, which now run for 200 us. No long deck was shortened, because both runs
stayed within 160 CPU-minutes and 30 minutes, but the first left under a minute of CPU time, so a further bench
must give time back from ripple, agree or code128.

**Loop-gain sign.** The first pm deck negated the return ratio of the Tian probe and printed 252 deg. The return
ratio is positive at low frequency for negative feedback, and the deck now refuses a loop whose ratio at 1 kHz is
negative.

**Release of RST_N.** The sequencer starts amplify only after a rising CLK edge that follows RST_N, and the first
benches released RST_N while CLK was already high, so their first amplify phase never came. The benches hold CLK low
for the first 250 ns.

**Wall-clock limit on agree (DR26).** bench/model_lib.tcl ran agree's transistor deck under `timeout 900`. On
another 8-core machine of the same kind, where the whole CI run read 348.6 CPU-minutes against 140.4, the agree runs
took 917 to 925 s and the limit cut every one, so model_agreement gave no value and CI failed. No script of the
project sets a wall-clock limit now: model_lib.tcl runs ngspice and vvp without one, tb/logic.tcl lost its
wall_seconds, and the measurement tests run ngspice without one. signoff's own bench limit ends a hung run, and the
testbenches stop on a simulated-time limit.

**Amplify found from PH2 (DR29).** With the wake count emptied by RST_N, the first amplify after a bench's reset
comes four rising CLK edges after RST_N rises. The benches that do not judge the wake now start from
jarcap_bench_start in bench/harness.spice, which releases RST_N at 150 ns and gives the count three 10 ns CLK pulses,
so that the ordinary rising edge at 250 ns is the fourth and the first amplify still starts at 500 ns. The early
pulses add CLK falls, so settle's `fall=1` and seq_gaps' skipped phase would have timed the wrong edge. function,
settle, seq_gaps, supply, ripple and wake now take each amplify from the CLK fall just before PH2 rises, with CLK
still low at that rise, and stop with a reason when a judged window holds no PH2 pulse. settle also refuses a run in
which PH2 falls before its final value, supply averages four whole periods from the end of the first amplify, and
wake refuses a run in which PH2 is low when PD rises. Single runs at tt, ss_cold and ff_hot (`signoff sim`, extracted
array, schematic blocks, routed sequencer) read function err_max_lsb 0.216, 0.152 and 0.304 LSB, settle 187.4,
290.8 and 192.0 ns, and gap_min_ns 3.355, 5.643 and 2.575 ns, against 0.20, 0.14, 0.29 LSB, 187, 291, 192 ns and
3.34, 5.62, 2.57 ns before.

**Each bit its own pattern (DR27).** With code128 and agree on the phase harness, no transistor row passed the
data bits through the routed sequencer's port list and code register at codes that tell bits 1 to 5 apart.
function now runs codes 0 1 15 51 85 127 128 255, and seq_gaps walks 0x55, 0x33, 0x0F and 0x80, over which every bit
has its own pattern and takes both levels. seq_gaps compares every SELP and SELN level, taken halfway from PH2D
rising to CLK rising, with D at the capturing CLK fall, and prints the count of wrong levels (project row
sel_errors, zero). A copy of its tt deck with D1 and D2 swapped at the sequencer's pins read 8. Its step cap went from
1 to 5 ns, because the same deck read the gaps within 2 ps either way at the three corners.

**Phase harness for code128 and agree.** The routed sequencer is about 1,000 of a whole-DAC deck's 1,200
transistors, so code128 and agree's transistor side spent most of their time on logic that neither judges. Both now
run jarcap_dac_core from jarcap_phase_harness (bench/phase_harness.spice), which keeps the routed netlist's own
buf_4 phase drivers, its and2_2 PH2D gate, its nand2b_1 and and2_0 select gates with buf_1 outputs, the phase
lines' gate loads and the wire loads. Sources place those cells' input nets where the routed sequencer puts them
while it drives the core, at each corner (bench/extra/harness_edges.spice, `make harness`). At the pins the harness
edges land within 25 ps of the routed ones, and its gaps at ff_hot (2.54, 2.55 and 2.56 ns) stay under the 2.57 ns
that seq_gaps measured. Without mismatch the harness agreed with the routed sequencer within 1 uV at all 16 agree
codes and at code 128, at tt, ss_cold and ff_hot (a `make harness` run of 2026-12-26 on commit 7297296, against
agree's transistor samples of the final CI run, extracted array, schematic blocks), against the 0.05 mV allowed. One code128 run took 4 to 5 s
instead of 50 to 70 s, and agree's transistor run 33 to 41 s instead of 480 to 650 s, on a machine shared with other
runs. With mismatch the same seed draws differently on the harness, whose deck holds far fewer kit transistors
than the routed one (the draws were not traced device by device), so code128's seed-by-seed figures moved (at tt,
seeds 1 and 2 read 0.345 and 0.516 mV against 0.376 and 0.416 mV routed). The harness holds its edge times as numbers, so a new flow netlist needs
`make harness` again and the times brought into step. With every block drawn and the kit cells extracted, the edge
times were measured again and brought into step, and a `make harness` run of 2026-12-26 on commit 470b984 put every
edge within 7 ps of them. Without mismatch the harness then agreed with the routed sequencer within 0.7 uV at code
128, and within 1.4, 1.0 and 6.0 uV at the 16 agree codes at tt, ss_cold and ff_hot, against agree's transistor
samples of the CI run of 470b984 (agree at a relative tolerance of 1e-3, the routed run at 1e-4).

**CI time with the range rows (DR31).** The rows that run psrr and startup at the ends of the supply and temperature
ranges add 24 runs. The first whole CI run with them (commit 019289c) passed but read 150.3 CPU-minutes, and pm of
the op-amp's own configuration took 669 s at ss_cold: with the schematic bias and the wider start-up sink, every
stepping method of its operating point failed and ngspice fell back to a 200 us transient one, twice, which also
left S unsettled behind its 1 GOhm in the amplify loops (pm_amplify_deg 93.9 against 95.8 deg). With the old sink
the same deck had converged by source stepping. That configuration now sets gmin to 1e-10, and its first Newton pass
converges, with pm_reset_deg unchanged to 0.001 deg. psrr and pm of the whole DAC never converge on the first Newton
pass and finish by gmin stepping, so both decks now give that pass the default 100 iterations instead of the 1000 of
the sign-off options, with the same figures in 445 s against 718 s (psrr, 15 runs) and 390 s against 595 s (pm),
`signoff sim` beside that CI run. The final CI run (a452549) still read 178.6 CPU-minutes, longest run 368 s, because
the machine ran the unchanged decks 15 to 43 % slower than an hour before (function 265 to 302 s against 228 to
261 s), and 1.5 to 1.9 times slower than the machine of the 86.5 CPU-minute run of 588209b. The budget stands in
signoff/pending. No further deck was shortened.

**Ripple on one amplify (DR28).** ripple ran three 3 us transients in one session (410 to 431 s a run) and judged the
second and third amplify of each. It now runs three 1.01 us transients from the bench start and judges the first
amplify, from 500 ns to 1 us, in each. Every check stays: the measurement takes VDD and requires one ripple run to
put its last VDD edge 15 to 25 ns before the end of the judged amplify (20.6 to 20.8 ns) and another at a different
phase (300.7 ns), and each judged window must hold its PH2 pulse. Runs at tt, ss_cold and ff_hot read disturb_mv
1.23, 1.70 and 0.99 mV and disturb_settled_mv 2.17, 2.62 and 1.92 mV, against 1.24, 1.71, 0.99 and 2.18, 2.62,
1.92 mV from the 3 us runs, in 150 to 188 s a run on a shared machine.

**Wake at several release orders (DR25).** The wake bench releases PD 2 ns before RST_N, 50 ns before a rising CLK
edge, after a sleep held from power-up, and then raises both in the middle of an amplify and releases them together.
Two cases fill one run of about 11 us, so the skews of 500 and 250 ns are a second bench, wake_skew, with its own
project rows. In every case the later release sits 50 ns before a rising edge, where the count is shortest. The
first amplify started at least 3.55 us after PD fell, its error was at most 0.071, 0.069 and 0.105 LSB at tt, ss_cold
and ff_hot, and the bias settled within 2 % in at most 574, 698 and 477 ns, which left at least 2978, 2857 and
3076 ns of margin (single runs of wake and wake_skew, extracted array, schematic blocks). RST_N released before PD
starts the count at PD's release, as a release together does, and is run in the Icarus bench only.

**KLU solver.** function took 296 to 329 s a run at tt and ss_cold on a machine shared with other runs, over the
300 s allowed a run, because about 1,500 time steps a clock follow the sequencer's edges and model evaluation takes
most of each. A 20 ns step cap saved nothing. The same tt deck ran in 322 s with ngspice's default sparse solver and
in 203 s with KLU (`.option klu`), three copies side by side, and every code read the same within 0.6 uV. KLU was
first set for every deck in the sign-off options, and a CI run passed with it in 55.5 CPU-minutes, but the
operating point of settle at ss_cold, seed 2 (`make mismatch`), then failed outright: gmin and source stepping and
the transient operating point all stopped at "timestep too small". The same deck with the default solver converged
at the first gmin stepping and read 271.1 ns. A second CI run with KLU in function alone read 90.4 CPU-minutes, with
the sequencer decks about twice as long as with KLU and the figures the same to four digits, while pm alone took
60 s against 46.5 s earlier in the session on the same machine. The decks that run the routed sequencer therefore
select KLU each (function, seq_gaps, supply, ripple, wake, wake_skew and pd_current), and settle, the harness decks,
the model, pm, psrr and startup keep the default solver, as the noise decks keep `.option sparse`, because KLU
breaks .noise. Every one of those KLU decks converged at the sign-off corners and at the crossings with KLU set for
every deck.

**CPU time on the phase harness (DR26, DR28).** The final CI run of the design before the op-amp, bias and switches were drawn read 59.5 CPU-minutes in 222 runs,
with no run over 204 s (function at ss_cold), against 140.4 CPU-minutes in 218 runs for the power-down design on a
machine of the same kind (doc/cpu_time.md). code128 went from 2626 to 293 s and agree from 1585 to 130 s on the
harness, ripple from 1270 to 348 s with one amplify a transient and KLU, and function from 770 to 584 s with KLU and
its new codes. The two wake benches take 709 s against 450 s for the one before, and the model's 61 runs 687 s
against 733 s. An earlier CI run of the same decks but for the shared wake run read 67.0 CPU-minutes, with its
longest run at 267 s, and the same machine ran pm alone in 46.5 s early in the session and in 60 s later, so these
figures carry a spread of a fifth to a third from the machine itself, as the two runs of the power-down design did
(159.2 and 140.4 CPU-minutes).

**Servo sweep at ss_cold.** In the model bench's op-amp sweep at ss_cold, most points of `dc vt 0.30 1.30 0.025`
failed Newton from the point before within the DC sweep's default 50 iterations, fell through gmin and source
stepping and ran a 200 us transient operating point each (18 of the 21 model runs at ss_cold in a CI run). The
params session now raises that limit (`itl2=500`). A copy of seed 1's deck ran in 9.9 s against 19.1 s with no
fallback, and Vd moved by at most 2.2 nV. `signoff sim signoff/jarcap.toml model --corner ss_cold --samples 2` then
read DNL 0.0672 and 0.0768 LSB as before and INL 0.05489 against 0.05489 LSB, in 21 s against 37 s. Its two seeds
ran with no fallback, but the nominal run at ss_cold still fell back at one point (OUT at 1.0 V), where gmin
stepping also fails. In the final CI run none of the 61 model runs fell back, and agree's nominal sweep at ss_cold
fell back at one point.

**CPU table and the command benches.** The first whole CI run with the model, agree, logic and flow benches failed
at its last step: tools/cpu_table.tcl looked for run.log.cmd in every run folder, but a command bench keeps
command.log.cmd and command.log instead. The table now times either pair and fails on a folder with neither, with
tcltests for both kinds.

## Model

**Parasitic capacitance on S.** The model bench takes C_p from the extracted array alone, as the charge from S to
the substrate, and leaves out the op-amp's input capacitance of about 0.2 pF. C_p enters only through the op-amp's
gain term, (C_F + C_arr + C_p)(Vd(VOUT) - Vd(VCM)), and Vd moves by 0.2 mV over the output range at tt, so the
omission moves OUT by less than 20 uV at code 255.

**Agreement with the transistors (DR22).** The agree bench first read 0.22 mV at tt, 0.02 mV at ss_cold and 0.30 mV
at ff_hot, growing about linearly with the code, with the model above the transistors. The ramp bias returns its
current, 0.22, 0.15 and 0.30 uA at tt, ss_cold and ff_hot, into VREFN through the bench's 1 kOhm, so the pin sits that
many hundred microvolts above 0.3 V and the ones swing by less than 1 V. The model bench now takes both pins' levels
from an operating point of the switched network held in amplify (bench/model_refs.spice), in a session of its own
because the network makes the tight servo sweep fall back to gmin stepping at every point (32 s a run instead of 8).
With the pins' levels (and the 1 TOhm shunt above), agree reads 0.004 mV at tt, 0.129 mV at ss_cold and 0.001 mV at
ff_hot (`signoff sim signoff/jarcap.toml agree`, single runs). What remains at ss_cold is again a gain term, the
transistors 0.059 mV above the model at code 128 and 0.129 mV at code 255, and it is OUT's settling tail at the instant that agree samples. In
the settle bench at ss_cold (same session of runs) OUT passes 1.296832 V 400 ns into amplify, reads 1.296363 V
497 ns into it, where agree samples, and 1.296226 V from 1.5 us on, 0.137 mV lower. The model gives the settled
value, and the tail scales with the step, so it reads as a gain term. Vres, from code 0 of
the same run, is
0.47 mV at ss_cold, 0.72 mV at tt and 1.05 mV at ff_hot, and it is the reset switch's channel charge as the block
deck reads it (0.47, 0.71 and 1.05 mV).

## Array layout

**Settling at ss_cold with the extracted array.** With the first drawing of the array in place, settle at ss_cold
read 311 ns from the falling CLK edge, against 226 ns with the array's schematic (both `signoff sim
signoff/jarcap.toml settle --corner ss_cold`, the second with `--schematic`). At tt and ff_hot the extracted array
settled faster (201 ns and 144 ns). The checkerboard puts every bit unit between C_F units, and each row's
bottom-plate tracks ran at the least metal2 pitch, so the extraction gave 303 fF from B7 to F and 152 fF from B6 to
F. In amplify B7 falls by 1 V while F rises with OUT, so the ramp's current source charges that coupling through 2 V.
By hand, the load on B7's ramp grew from about 1.3 pF to about 1.9 pF, which matters most where the ramp current is
lowest. The layout now spreads a row's tracks as far apart as the plates allow (1.8 um in the rows of two nets),
which cuts the coupling to 213 fF and 108 fF. Settle then reads 294 ns at ss_cold, 190 ns at tt and 135 ns at
ff_hot, and up to 336 ns with 20 seeds at ss_cold (doc/mismatch.md), so the row keeps more than the 100 ns margin of
the budget. OUT still takes longer than the 160 ns allotted to ramp and slew at ss_cold, but S stays above 90 mV at
every corner and crossing, so the ramp current was left as it is. The spread over seeds is the ramp's, and it is
overstated, because each current source is written with m and takes one mismatch draw.

**Systematic gain error.** The array bench reads a gain error of -0.018 % and a DNL of 0.055 LSB at code 128 from the
extracted array with mismatch off (a copy of the tt run deck with MC_MM_SWITCH=0). Each small bit carries a fixed
share of coupling to S from its routing, on top of its units' own (B0 1.8 %, B1 0.9 %, B2 0.2 % of the bit), which
the sum of the bits sees and C_F does not. With the 0.02 % sigma of mismatch, the worst of 60 draws reaches -0.073 %
at ff_hot, inside the 0.1 % row. Leaving out the metal4 links of S next to the centre rows was tried in a scratch
copy of the layout script and dropped, because the links carry part of every unit's own fringe, so the centre
units lost more than the routing's share.

**Wire loads.** The array's schematic carried estimated wire loads until it was drawn. They were removed, because the
schematic is now the LVS reference and ideal elements fail LVS. The extraction gives 105 fF from S to ground against
the 60 fF estimate, and 77 fF from B7 to ground against 82 fF.

## Block layout

**Cost of the ramp sources as separate devices.** Written with m, the ramp current sources of each bit took one
mismatch draw. The schematic now has each of the 268 units (two diode units and 266 source units) as its own
instance, as the drawn switches give them. Timed side by side before any block was drawn (`signoff sim
signoff/jarcap.toml BENCH --corner tt`, both at once on the same machine), function took 235 s against 165 s with m,
and a harness code128 run 9 to 10 s against 3 to 5 s. The first 2 us of the function deck, run alone with `rusage`,
accepted the same 2,657 time points either way, and the matrix load grew from 31.4 s to 50.2 s, so the whole of the
extra time is device evaluation. Function at ss_cold took 227 s. The op-amp, bias and switches were drawn at the
same time, and the bias was extracted first. With it in place, function took 229 s and a code128 run 6 to 7 s at tt,
which put function at ss_cold in CI near its 300 s, so function was the deck to give time back (below).

**Function run time with every block drawn.** With all four blocks extracted, function took 272 s at tt, and the
same deck alone with `rusage` spent its time in about 600 time steps in the 10 ns after each CLK edge, where the
sequencer's cells switch, with large steps in between. At the relative tolerance of 1e-4 that the other decks use,
CI's share of the machine would have taken function at ss_cold over 300 s. The function deck now solves at a
relative tolerance of 1e-3. Run both ways from the same run decks (`signoff sim signoff/jarcap.toml function --corner
tt,ss_cold,ff_hot`, then copies of its run decks at 1e-4), OUT agreed within 9 uV at every code and corner, err_max_lsb
within 0.003 LSB and dnl_mid_lsb within 0.001 LSB, and the runs took 127 to 142 s against about 250 s.

**Offset from the drawn reset switch.** With every block first extracted, the error of function rose by about
0.5 mV at every code (1.20 mV at code 0 at tt against 0.71 mV with only the bias drawn), and the reset switch's
channel charge at OUT (bench/blocks/reset_switch.spice, `make blocks`) read 1.69 mV at ff_hot against its 1.2 mV
target. The switches' extraction coupled S to PH1E by 0.73 fF, because the reset switch's gate lane ran up to the
top edge on metal3 0.7 um from the S lane, and when PH1E falls at the start of amplify that charge lands on C_F
(0.55 mV at 1.8 V by hand). The gate lane now runs on the far side of the OUT lane, which cuts the coupling to
0.08 fF, and the channel charge reads 0.52 to 1.12 mV over the three corners (`signoff sim bench/extra/blocks.toml
reset_switch`).

**Model against the drawn blocks.** With every block extracted, agree read 0.28 mV at tt and 0.35 mV at ff_hot
against 0.006 and 0.001 mV before, and the difference grows in proportion to the code (0.18 mV at code 128, 0.35 mV
at code 255 at ff_hot, the transistors below the model). The drawn switches couple OUT to S by 0.79 fF, which acts as
part of C_F (0.033 % of it, about 0.33 mV at full scale), and the model takes C_F from the array alone. The row
holds within its 1 mV, so the model was left as it is, and this gain term is named here and in the datasheet.

**Kit cells from their layout.** With all four blocks drawn, signoff still marked every row "on the schematic",
because the sequencer's and the benches' kit cells were simulated from the kit's netlists, which carry no wiring
inside the cell. signoff/jarcap.toml now lists each kit cell that a deck uses with the kit's own layout, extracted
like the blocks. seq_gaps at ff_hot then read 3.35 ns against 2.57 ns, because the extracted cells' inner wiring
slows the delay chains, and function at tt moved by 0.002 LSB and took about 11 % longer (both `signoff sim` at one
corner, with and without the cells listed, run side by side). The phase harness copies the routed sequencer's edge
times, so they were measured again on the extracted cells (bench/extra/harness_edges.spice, `make harness`).

**CI time with every block drawn.** The first whole CI run with every block and kit cell extracted (`.ci/run` in a
fresh clone of f859cdb) passed every check but read 137.5 CPU-minutes against the plan's 110, and supply (306 s)
and ripple (up to 304 s) ran over 300 s. The time went to the sequencer's edges, as in function, to the 268 ramp
units in every core, and in the model to its servo sweep, whose every point with the drawn op-amp first spends its
500 Newton iterations and then converges by gmin stepping. supply, ripple, the wake benches, pd_current and agree's
transistor side now solve at function's relative tolerance of 1e-3. Each was run again at tt, ss_cold and ff_hot
with `signoff sim` and compared with that CI run: the supply currents moved by at most 0.01 uA, ripple's figures by
at most 6 uV, the wake errors by at most 0.0013 LSB and their times by at most 4 ns, and agree by at most 1.1 uV,
in 40 to 55 % less time. The same tolerance moved settle's lowest S by up to 3.1 mV and seq_gaps' gaps by up to
0.1 ns, and gave code128 no time back, so those decks keep 1e-4, as pm does. The model's servo sweep now steps OUT
by 50 mV instead of 25 mV: linear interpolation between the 21 points stays within 0.9 uV of Vd at the points
between them at every corner (read from the 41-point sweeps of that CI run), the model's DNL and INL moved by at
most 0.00002 LSB at two seeds of each corner, and a model run takes about half as long. The next whole CI run
(470b984) read 97.0 CPU-minutes with its longest run at 224 s (function at ss_cold), and the final one (588209b,
which changed only comments and the chart helper) read 86.5 with its longest at 194 s, the spread of the machine
itself.

**Generator units in Magic.** The op-amp's first script read the generated devices' diffusion offsets in Magic's
internal units and placed the devices about 36 um off, and with `units microns` set before a generator call the
generator drew devices of almost no size. The script now switches to microns only while it measures a placed
device, and restores the units before the next generator call.

**Integer division in placement.** The bias's first extraction held 15 NMOS against the schematic's 12, with the
cascode and start-up gates floating. `$w / 2` in Tcl is an integer division, so the w = 5 and w = 1 devices sat
0.5 um below their gate pads and the extractor split them. The script divides by 2.0.

**Gate contact of a narrow two-finger NMOS.** A two-finger 0.42 um NMOS from the generator keeps a gate contact below
the device even with its lower contacts turned off, and the op-amp's VSS strap shorted the power-down inverter's and
N1 pull-down's gates to VSS (LVS). Each is now two one-finger devices, which LVS merges.

**Serpentine length of the input filter resistor.** The op-amp's Rf first extracted as 93.75 um against 94.87 um,
because the generator's length covers the legs without the bends. Legs of 15.84 um match. Note that the simulated
extraction reads 95.19 um, so the filter resistor is simulated 0.3 % long.

**Small metal shapes.** Magic's full rules found metal1 pads under the generator's unused lower gate contacts of
0.15 um devices (minimum area), metal2 notches between via pads on 0.3 um stubs, metal3 notches on a 0.3 um VREFN
bus, a via2 too close to a MIM's top plate (capm.8), Rz too close to the VSS ring (poly.9), and metal3 pads too small
on via stacks. The pads, stubs and buses were widened (0.38, 0.4 and 0.5 um), OUT reaches Cc's bottom plate through a
tab outside the plate, and Rz moved 1 um.

**Charge from the ramp nets onto S.** When a SELN switch closes, the ramp net's wiring shares its charge with the
bit's plate at once, and S dips with it. In the first drawing of the switches bit 7's ramp net carried 237 fF of
wiring, and the lowest S in amplify at code 255 fell from 82.6 mV (schematic switches) to 41.5 mV at ff_hot, under
the 50 mV that keeps the off reset switch from leaking. The units of each bit now fill whole rows of the source
array, mirrored about the diode units at its centre, with tracks 1.2 um apart in the array and 1.4 um apart on the
buses, and VREFN runs on a track above the units. Bit 7's ramp net carries 109 fF, and S falls to 55.9 mV at
ff_hot (settle decks of the whole DAC with the extracted switches in place, before their layout key was added).
Moving VREFN above the units first touched the top row's ramp0 rail (LVS short), so the array moved down 1.5 um.

## Measurements

**Settling reference edge (DR11).** settle measured from PH2 rising, which lags the falling CLK edge by the non-overlap
gaps. In a copy of the tt run deck on the first drawing of the array, the band crossing came 194.5 ns after PH2 and
201.3 ns after the falling CLK edge at the DAC's pin, so the old figure was 6.8 ns short. The measurement now starts
at the CLK pin.

**Supply ripple figure (DR10).** disturb_mv was the peak difference between the ripple run and the clean run over
whole amplify phases, so it read 17.0 mV at tt (schematic array). That peak was the switching kick 11 ns into amplify,
which lands a fraction of a ns apart in the two runs while OUT is still stepping, and it said nothing about the level
that the buck samples. disturb_mv is now the largest change of OUT 3 ns before CLK rises, over one run with VDD edges
20 ns before each phase ends and one with edges 200 ns into each phase. disturb_settled_mv is the peak change once
the clean OUT has settled within 0.5 LSB of its final value. With the extracted array at tt they read 1.27 mV and
2.38 mV in the CI run of 2026-12-25, the latter from the edge 20 ns before the end of amplify. On the first drawing
of the array (`signoff sim signoff/jarcap.toml ripple --corner tt`), the run with edges 200 ns into each phase gave
0.08 mV at the end of amplify and 1.71 mV of settled peak.

**Averages on a ramp.** The start-up measurement first took `meas avg`, which read about 1e-4 away from the integral
over the same window on a ramping current, and clips a window that runs past the end of the run without a word. It
now integrates the meter current and refuses a window outside the run. The supply measurement keeps `meas avg` over
whole periods but refuses a run that ends before its window does.

**Supply ramp in the power-down block deck.** The first version of bench/blocks/power_down.spice ramped its supplies
from 0 V, and the ramp bias's vb, on 7 pF behind 3.8 MOhm, was still charging 20 us later, so the amplify before
sleep ramped slowly. The deck now starts from an operating point at full VDD.

**Averages before the first saved sample.** `meas avg` over a window that starts before the first saved point of a
transient (a run with a start time) still returns a value, extrapolated. The power-down current measurement now
checks that the saved samples cover its window itself, and its known-answer tests include a run too short for it.

**Failed meas lines in the log.** signoff refuses a log in which a meas found nothing, so a measurement that walks the
CLK falls one by one must not ask for the fall after the last. The ripple measurement finds the last fall first and
stops there.

**Vector checks in control scripts.** `if $?&name = 0` did not stop the supply measurement when its input vector was
missing (its known-answer test caught it), because ngspice does not compare the expanded flag that way. Every
measurement now joins the flags into a string and compares it with `ne`.

**Fault patch context.** Stating each device group's reason once, above the group, changed the lines around the
start-up device, so tests/faults/startup_open.patch applied only with fuzz. The patch was made again from the
current bias file.
