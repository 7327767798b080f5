# Mismatch at the worst corners

In sign-off, only the code128 and model benches take mismatch samples. The settle, pm and psrr benches were also
run with 20 seeds of the kit's mismatch sections, each at the corner where its figure is worst. The seeds vary the
op-amp, bias and switch transistors and the MIM units of the array together. The runs simulate the schematic op-amp,
bias and switches and the routed sequencer (build/flow/jarcap_seq.spice, each net's wire capacitance from the flow)
on the kit's transistor-level cells, with the array as extracted from build/gds/jarcap_array.gds. The figures below
are from one `make mismatch` run of 2026-12-26 on commit 7297296, the design whose wake count RST_N empties, with the
sign-off options of signoff/jarcap.toml (the 1 TOhm node shunt, the raised operating-point iteration limit and the
200 us fallback operating point). settle, pm and psrr use the default solver. No operating point fell back to a
transient one in this run.

## Rows

The rows are defined in bench/extra/mismatch.toml, which includes signoff/jarcap.toml, so the benches and extracted
array are those of sign-off. Each row must hold at every seed.

| row | bench | figure | corner | limit |
|---|---|---|---|---|
| settling_seeds | settle | t_settle_ns | ss_cold | at most 450 ns |
| s_min_seeds | settle | s_min_mv | ss_cold | at least 50 mV |
| pm_reset_seeds | pm | pm_reset_deg | ff_hot | at least 55 deg |
| pm_amplify_seeds | pm | pm_amplify_deg | ff_hot | at least 55 deg |
| psrr_10k_seeds | psrr | psrr_10k_db | ss_cold | at least 50 dB |
| psrr_1m_seeds | psrr | psrr_1m_db | ss_cold | at least 15 dB |

## Running

From the project root, with build/flow/jarcap_seq.spice and build/gds/jarcap_array.gds built, type:

```
make mismatch EXTRA_OUT=/tmp/extra2
```

This runs the following command and writes its output to /tmp/extra2/mismatch.log:

```
signoff sim bench/extra/mismatch.toml settle pm psrr -j 2 --out /tmp/extra2/mismatch
```

Without EXTRA_OUT the run folders go to build/extra. The seeds are 1 to 20, the same in every run. Because no
corner is named, the command also runs the sign-off rows of the three benches once at tt, ss_cold and ff_hot
without mismatch. Each run keeps its deck and run.log in mismatch/spec/BENCH/CORNER_sample_N, and the table of rows
is in mismatch/spec/table.md. The 69 runs took about 7 minutes with six at a time (EXTRA_JOBS=6, the default is 2).

## Results

Every row held at every seed.

| seeds | corner | bench | figure | worst | spread | limit | result |
|---|---|---|---|---|---|---|---|
| 1 to 20 | ss_cold | settle | t_settle_ns | 325.5 ns (seed 13) | 260.9 to 325.5 ns | at most 450 ns | met |
| 1 to 20 | ss_cold | settle | s_min_mv | 184.6 mV (seed 9) | 184.6 to 201.2 mV | at least 50 mV | met |
| 1 to 20 | ff_hot | pm | pm_reset_deg | 63.2 deg (seed 16) | 63.2 to 64.9 deg | at least 55 deg | met |
| 1 to 20 | ff_hot | pm | pm_amplify_deg | 86.7 deg (seed 13) | 86.7 to 87.7 deg | at least 55 deg | met |
| 1 to 20 | ss_cold | psrr | psrr_10k_db | 57.3 dB (seed 14) | 57.3 to 61.1 dB | at least 50 dB | met |
| 1 to 20 | ss_cold | psrr | psrr_1m_db | 47.16 dB (seed 17) | 47.16 to 47.81 dB | at least 15 dB | met |

The figures of each seed are listed below. Settling and the lowest S are at ss_cold, the phase margins at ff_hot
and the rejection at ss_cold.

| seed | t_settle_ns | s_min_mv | pm_reset_deg | pm_amplify_deg | psrr_10k_db | psrr_1m_db |
|---|---|---|---|---|---|---|
| 1 | 304.0 | 194.5 | 63.3 | 87.3 | 60.1 | 47.65 |
| 2 | 271.1 | 189.1 | 64.1 | 87.7 | 59.1 | 47.53 |
| 3 | 283.8 | 187.8 | 64.6 | 87.3 | 58.4 | 47.61 |
| 4 | 289.3 | 201.2 | 63.2 | 87.0 | 58.5 | 47.51 |
| 5 | 305.3 | 188.8 | 63.6 | 87.5 | 61.1 | 47.81 |
| 6 | 292.7 | 190.5 | 63.5 | 87.4 | 59.7 | 47.60 |
| 7 | 308.6 | 197.0 | 63.8 | 87.2 | 58.9 | 47.47 |
| 8 | 275.7 | 188.0 | 63.4 | 87.3 | 60.2 | 47.62 |
| 9 | 291.2 | 184.6 | 63.8 | 87.4 | 57.7 | 47.29 |
| 10 | 301.8 | 191.4 | 64.3 | 86.9 | 58.8 | 47.33 |
| 11 | 288.2 | 188.4 | 63.3 | 87.6 | 60.9 | 47.76 |
| 12 | 282.8 | 185.9 | 63.4 | 87.2 | 60.0 | 47.66 |
| 13 | 325.5 | 191.2 | 64.7 | 86.7 | 59.8 | 47.64 |
| 14 | 272.5 | 192.8 | 64.9 | 87.2 | 57.3 | 47.61 |
| 15 | 302.2 | 192.2 | 64.5 | 87.4 | 58.1 | 47.32 |
| 16 | 277.3 | 191.3 | 63.2 | 87.7 | 59.7 | 47.63 |
| 17 | 292.4 | 192.2 | 63.7 | 87.6 | 57.7 | 47.16 |
| 18 | 270.6 | 195.8 | 64.4 | 86.8 | 59.7 | 47.69 |
| 19 | 260.9 | 187.1 | 64.7 | 87.4 | 58.0 | 47.44 |
| 20 | 291.2 | 193.8 | 64.0 | 87.0 | 60.8 | 47.77 |

The same command gave these figures without mismatch.

| corner | t_settle_ns | s_min_mv | pm_reset_deg | pm_amplify_deg | psrr_10k_db | psrr_1m_db |
|---|---|---|---|---|---|---|
| tt | 187.4 | 138.9 | 68.8 | 91.6 | 64.3 | 50.85 |
| ss_cold | 290.8 | 191.4 | 72.5 | 95.7 | 59.7 | 47.62 |
| ff_hot | 192.0 | 93.0 | 63.7 | 87.2 | 63.8 | 51.83 |

## Reading the results

Settling spreads the most. Its seeds average 289.4 ns with a standard deviation of 15.7 ns, against 290.8 ns
without mismatch. The worst seed (seed 13, 325.5 ns) leaves 124.5 ns of margin at ss_cold, more than the 100 ns that
the settling budget of the plan keeps there. The slow seeds are not those with the lowest S. The seeds draw
differently from the record before this one (worst 320.6 ns at seed 9). The sequencer and the bench start changed
between the two, and the draws were not traced device by device.

The spread comes from the ones' ramp. In an earlier run, with the first drawing of the array (before each row's
tracks were spread apart) and the earlier op-amp and bias, copies of the run decks of seeds 5 and 19 at ss_cold that
also saved B7 were run, where the two seeds settled in 357 ns and 292 ns. B7 reached 0.32 V at 764 ns in seed 5 and
at 707 ns in seed 19 (CLK falls at 501 ns), and OUT crossed 1.2 V at 748 ns and 698 ns. The ramp's current sources
and their bias diode are kit devices written with m, so each source takes a single mismatch draw of one W = 1 um, L
= 2 um unit in weak inversion. Drawn as separate units, the 131 units of bit 7 would average their errors, so these
runs overstate the settling spread.

The phase margins move by at most 1.2 deg from the run without mismatch, and the lowest reset margin is 8.2 deg
above the row. PSRR at 10 kHz moves between 2.4 dB lower and 1.4 dB higher, and the worst seed keeps 7.3 dB over its
row. PSRR at 1 MHz moves by less than 0.5 dB.
