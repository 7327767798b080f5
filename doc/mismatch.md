# Mismatch at the worst corners

In sign-off, only the code128 and model benches take mismatch samples. The settle, pm and psrr benches were also
run with 20 seeds of the kit's mismatch sections, each at the corner where its figure is worst. The seeds vary the
op-amp, bias and switch transistors and the MIM units of the array together. The runs simulate the drawn op-amp, bias, switches and array, each extracted from its GDS in build/gds/, and the
routed sequencer (build/flow/jarcap_seq.spice, each net's wire capacitance from the flow) on the kit's cells
extracted from the kit's own layout. Each of the 268 ramp source units of the switches is its own extracted device
and takes its own draw. The figures below are from one `make mismatch` run of 2026-12-26 on the design of commit
b0771a9, with the sign-off options of signoff/jarcap.toml (the 1 TOhm node shunt, the raised operating-point
iteration limit and the 200 us fallback operating point). settle, pm and psrr use the default solver. No operating
point fell back to a transient one in this run, and 53 of the 69 converged by gmin stepping.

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

From the project root, with build/flow/jarcap_seq.spice and the four blocks in build/gds/ built, type:

```
make mismatch EXTRA_OUT=/tmp/extra2 EXTRA_JOBS=3
```

This runs the following command and writes its output to /tmp/extra2/mismatch.log:

```
signoff sim bench/extra/mismatch.toml settle pm psrr -j 3 --out /tmp/extra2/mismatch
```

Without EXTRA_OUT the run folders go to build/extra. The seeds are 1 to 20, the same in every run. Because no
corner is named, the command also runs the sign-off rows of the three benches once at tt, ss_cold and ff_hot
without mismatch. Each run keeps its deck and run.log in mismatch/spec/BENCH/CORNER_sample_N, and the table of rows
is in mismatch/spec/table.md. The 69 runs of the record took about 42 minutes with three at a time (EXTRA_JOBS=3,
the default is 2) on an 8-core machine that was also running the crossings and harness runs, 115 CPU-minutes by the
run folders.

## Results

Every row held at every seed.

| seeds | corner | bench | figure | worst | spread | limit | result |
|---|---|---|---|---|---|---|---|
| 1 to 20 | ss_cold | settle | t_settle_ns | 314.6 ns (seed 2) | 278.0 to 314.6 ns | at most 450 ns | met |
| 1 to 20 | ss_cold | settle | s_min_mv | 170.0 mV (seed 12) | 170.0 to 182.6 mV | at least 50 mV | met |
| 1 to 20 | ff_hot | pm | pm_reset_deg | 63.4 deg (seed 10) | 63.4 to 66.1 deg | at least 55 deg | met |
| 1 to 20 | ff_hot | pm | pm_amplify_deg | 87.0 deg (seed 12) | 87.0 to 88.3 deg | at least 55 deg | met |
| 1 to 20 | ss_cold | psrr | psrr_10k_db | 56.9 dB (seed 17) | 56.9 to 59.0 dB | at least 50 dB | met |
| 1 to 20 | ss_cold | psrr | psrr_1m_db | 45.06 dB (seed 17) | 45.06 to 45.65 dB | at least 15 dB | met |

The figures of each seed are listed below. Settling and the lowest S are at ss_cold, the phase margins at ff_hot
and the rejection at ss_cold.

| seed | t_settle_ns | s_min_mv | pm_reset_deg | pm_amplify_deg | psrr_10k_db | psrr_1m_db |
|---|---|---|---|---|---|---|
| 1 | 289.8 | 176.0 | 66.1 | 87.6 | 58.6 | 45.58 |
| 2 | 314.6 | 172.7 | 65.2 | 87.8 | 58.4 | 45.61 |
| 3 | 295.5 | 175.5 | 64.6 | 87.8 | 58.6 | 45.36 |
| 4 | 291.5 | 173.8 | 64.8 | 88.3 | 58.7 | 45.37 |
| 5 | 287.7 | 171.8 | 65.5 | 87.3 | 58.5 | 45.37 |
| 6 | 295.0 | 177.8 | 64.8 | 87.9 | 58.4 | 45.42 |
| 7 | 284.9 | 174.2 | 64.2 | 87.6 | 58.5 | 45.50 |
| 8 | 302.8 | 178.6 | 64.2 | 87.0 | 58.3 | 45.50 |
| 9 | 300.0 | 182.6 | 64.5 | 87.7 | 57.8 | 45.41 |
| 10 | 308.3 | 174.3 | 63.4 | 87.4 | 57.1 | 45.50 |
| 11 | 302.8 | 176.0 | 64.8 | 87.6 | 58.9 | 45.65 |
| 12 | 278.0 | 170.0 | 64.2 | 87.0 | 58.7 | 45.45 |
| 13 | 310.1 | 171.0 | 64.7 | 87.3 | 59.0 | 45.59 |
| 14 | 288.2 | 176.0 | 63.8 | 87.7 | 59.0 | 45.55 |
| 15 | 299.8 | 178.2 | 65.2 | 87.5 | 58.7 | 45.50 |
| 16 | 297.0 | 173.9 | 64.0 | 87.0 | 57.2 | 45.10 |
| 17 | 303.7 | 178.1 | 63.7 | 87.6 | 56.9 | 45.06 |
| 18 | 286.6 | 177.7 | 65.0 | 87.7 | 58.2 | 45.35 |
| 19 | 309.5 | 176.3 | 65.2 | 87.5 | 57.0 | 45.30 |
| 20 | 293.9 | 178.2 | 64.4 | 87.7 | 56.9 | 45.13 |

The same command gave these figures without mismatch.

| corner | t_settle_ns | s_min_mv | pm_reset_deg | pm_amplify_deg | psrr_10k_db | psrr_1m_db |
|---|---|---|---|---|---|---|
| tt | 192.1 | 113.0 | 69.6 | 91.8 | 63.7 | 47.94 |
| ss_cold | 297.9 | 175.4 | 73.1 | 95.8 | 59.0 | 45.50 |
| ff_hot | 208.1 | 59.2 | 64.6 | 87.6 | 63.2 | 48.42 |

## Reading the results

Settling spreads the most. Its seeds average 297.0 ns with a standard deviation of 9.7 ns, against 297.9 ns
without mismatch. The worst seed (seed 2, 314.6 ns) leaves 135 ns of margin at ss_cold, more than the 100 ns that
the settling budget of the plan keeps there. The slow seeds are not those with the lowest S.

The spread comes from the ones' ramp, whose current sources now draw unit by unit. In the record before the blocks
were drawn, each bit's sources were one kit device written with m and took a single draw, and the settling seeds
spread with a standard deviation of 15.7 ns to a worst of 325.5 ns. Drawn as separate units, the 131 units of bit 7
average their errors, so the spread shrank by about a third, as expected.

The phase margins move by at most 1.5 deg from the run without mismatch, and the lowest reset margin is 8.4 deg
above the row. PSRR at 10 kHz moves by at most 2.1 dB, and the worst seed keeps 6.9 dB over its row. PSRR at 1 MHz
moves by less than 0.5 dB. Without mismatch it reads 45.5 dB at ss_cold with every block drawn, 2.1 dB under the
47.6 dB of the schematic blocks, still 20 dB over the stretch row.
