# Mismatch at the worst corners

In sign-off, only the code128 and model benches take mismatch samples. The settle, pm and psrr benches were also
run with 20 seeds of the kit's mismatch sections, each at the corner where its figure is worst, and startup and psrr
with 20 seeds at 1.98 V and -40 C, where the bias's start-up sink has the least margin over its pull-up stack. The
seeds vary the op-amp, bias and switch transistors and the MIM units of the array together. The runs simulate the
drawn op-amp, bias, switches and array, each extracted from its GDS in build/gds/, and the routed sequencer
(build/flow/jarcap_seq.spice, each net's wire capacitance from the flow) on the kit's cells extracted from the kit's
own layout. Each of the 268 ramp source units of the switches is its own extracted device and takes its own draw.
The figures below are from one `make mismatch` run of 2026-12-26 on the design of commit d3c8aed, with the sign-off
options of signoff/jarcap.toml (the 1 TOhm node shunt, the raised operating-point iteration limit and the 200 us
fallback operating point). settle, pm, psrr and startup use the default solver. No operating point fell back to a
transient one in this run, and 83 of the 176 runs converged by gmin stepping.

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
| startup_branch_off_seeds | startup | su_max_mv | tt, ss_cold and ff_hot at 1.98 V and -40 C | at most 100 mV |
| psrr_10k_seeds_cold | psrr | psrr_10k_db | ff_hot at 1.98 V and -40 C | at least 50 dB |

## Running

From the project root, with build/flow/jarcap_seq.spice and the four blocks in build/gds/ built, type:

```
make mismatch EXTRA_OUT=/tmp/extra EXTRA_JOBS=3
```

This runs the following command and writes its output to /tmp/extra/mismatch.log:

```
signoff sim bench/extra/mismatch.toml settle pm psrr startup -j 3 --out /tmp/extra/mismatch
```

Without EXTRA_OUT the run folders go to build/extra. The seeds are 1 to 20, the same in every run. Because no
corner is named, the command also runs the sign-off rows of the four benches without mismatch, once at tt, ss_cold
and ff_hot and, for psrr and startup, at 1.62 and 1.98 V and -40 and 125 C at each of them. Each run keeps its deck
and run.log in mismatch/spec/BENCH/CORNER_sample_N (CORNER_temp_T_vdd_V_sample_N for the runs at 1.98 V and -40 C),
and the table of rows is in mismatch/spec/table.md. The 176 runs of the record took about 69 minutes with three at a
time (EXTRA_JOBS=3, the default is 2) on an 8-core machine that was also running the crossings, block, noise and
curve runs, 205 CPU-minutes by the run folders.

## Results

Every row held at every seed.

| seeds | corner | bench | figure | worst | spread | limit | result |
|---|---|---|---|---|---|---|---|
| 1 to 20 | ss_cold | settle | t_settle_ns | 314.6 ns (seed 2) | 278.0 to 314.6 ns | at most 450 ns | met |
| 1 to 20 | ss_cold | settle | s_min_mv | 170.0 mV (seed 12) | 170.0 to 182.6 mV | at least 50 mV | met |
| 1 to 20 | ff_hot | pm | pm_reset_deg | 63.4 deg (seed 10) | 63.4 to 66.1 deg | at least 55 deg | met |
| 1 to 20 | ff_hot | pm | pm_amplify_deg | 87.0 deg (seed 12) | 87.0 to 88.3 deg | at least 55 deg | met |
| 1 to 20 | ss_cold | psrr | psrr_10k_db | 56.9 dB (seed 17) | 56.9 to 59.1 dB | at least 50 dB | met |
| 1 to 20 | ss_cold | psrr | psrr_1m_db | 45.08 dB (seed 17) | 45.08 to 45.69 dB | at least 15 dB | met |
| 1 to 20 | tt, ss_cold and ff_hot at 1.98 V, -40 C | startup | su_max_mv | 11.2 mV (ff_hot, seed 3) | 9.7 to 11.2 mV | at most 100 mV | met |
| 1 to 20 | ff_hot at 1.98 V, -40 C | psrr | psrr_10k_db | 62.1 dB (seed 17) | 62.1 to 64.0 dB | at least 50 dB | met |

The figures of each seed are listed below. Settling and the lowest S are at ss_cold, the phase margins at ff_hot
and the rejection at ss_cold.

| seed | t_settle_ns | s_min_mv | pm_reset_deg | pm_amplify_deg | psrr_10k_db | psrr_1m_db |
|---|---|---|---|---|---|---|
| 1 | 289.8 | 176.0 | 66.1 | 87.6 | 58.6 | 45.60 |
| 2 | 314.6 | 172.7 | 65.2 | 87.8 | 58.4 | 45.63 |
| 3 | 295.5 | 175.5 | 64.6 | 87.8 | 58.6 | 45.38 |
| 4 | 291.5 | 173.8 | 64.8 | 88.3 | 58.7 | 45.41 |
| 5 | 287.7 | 171.8 | 65.5 | 87.3 | 58.5 | 45.39 |
| 6 | 295.0 | 177.7 | 64.8 | 87.9 | 58.4 | 45.45 |
| 7 | 284.9 | 174.2 | 64.2 | 87.6 | 58.5 | 45.54 |
| 8 | 302.8 | 178.6 | 64.2 | 87.0 | 58.3 | 45.52 |
| 9 | 300.0 | 182.6 | 64.5 | 87.7 | 57.8 | 45.43 |
| 10 | 308.3 | 174.3 | 63.4 | 87.4 | 57.1 | 45.52 |
| 11 | 302.8 | 176.0 | 64.8 | 87.6 | 58.9 | 45.69 |
| 12 | 278.0 | 170.0 | 64.2 | 87.0 | 58.7 | 45.46 |
| 13 | 310.1 | 171.0 | 64.7 | 87.3 | 59.0 | 45.62 |
| 14 | 288.2 | 176.1 | 63.8 | 87.7 | 59.0 | 45.57 |
| 15 | 299.8 | 178.2 | 65.2 | 87.5 | 58.7 | 45.52 |
| 16 | 297.0 | 173.9 | 64.0 | 87.0 | 57.2 | 45.12 |
| 17 | 303.7 | 178.1 | 63.7 | 87.6 | 56.9 | 45.08 |
| 18 | 286.6 | 177.7 | 65.0 | 87.7 | 58.2 | 45.38 |
| 19 | 309.5 | 176.3 | 65.2 | 87.5 | 57.0 | 45.32 |
| 20 | 293.9 | 178.2 | 64.4 | 87.7 | 56.9 | 45.14 |

The start-up node and the rejection at 1.98 V and -40 C, with each corner's process and passives, are listed below.

| seed | su_max_mv, tt | su_max_mv, ss_cold | su_max_mv, ff_hot | psrr_10k_db, ff_hot |
|---|---|---|---|---|
| 1 | 10.67 | 10.63 | 10.79 | 63.4 |
| 2 | 10.26 | 10.21 | 10.40 | 63.5 |
| 3 | 11.07 | 11.03 | 11.20 | 63.0 |
| 4 | 10.67 | 10.62 | 10.81 | 62.9 |
| 5 | 10.92 | 10.88 | 11.04 | 62.6 |
| 6 | 10.73 | 10.69 | 10.87 | 62.8 |
| 7 | 10.46 | 10.42 | 10.60 | 62.7 |
| 8 | 10.62 | 10.59 | 10.75 | 63.1 |
| 9 | 9.76 | 9.71 | 9.90 | 62.7 |
| 10 | 10.56 | 10.52 | 10.70 | 62.6 |
| 11 | 10.67 | 10.63 | 10.80 | 64.0 |
| 12 | 9.74 | 9.68 | 9.88 | 62.6 |
| 13 | 10.68 | 10.63 | 10.82 | 63.4 |
| 14 | 10.06 | 10.00 | 10.20 | 63.0 |
| 15 | 10.03 | 9.98 | 10.18 | 63.2 |
| 16 | 10.32 | 10.26 | 10.45 | 62.1 |
| 17 | 10.08 | 10.04 | 10.22 | 62.1 |
| 18 | 10.53 | 10.48 | 10.67 | 62.7 |
| 19 | 10.76 | 10.72 | 10.89 | 62.9 |
| 20 | 10.25 | 10.20 | 10.39 | 63.1 |

The same command gave these figures without mismatch.

| corner | t_settle_ns | s_min_mv | pm_reset_deg | pm_amplify_deg | psrr_10k_db | psrr_1m_db |
|---|---|---|---|---|---|---|
| tt | 192.1 | 113.2 | 69.6 | 91.8 | 63.7 | 47.96 |
| ss_cold | 297.9 | 175.4 | 73.1 | 95.8 | 59.0 | 45.52 |
| ff_hot | 208.1 | 59.2 | 64.6 | 87.6 | 63.2 | 48.43 |

At 1.98 V and -40 C without mismatch, su_max_mv reads 10.7, 10.7 and 10.9 mV with tt, ss_cold and ff_hot devices
and passives, and psrr_10k_db 63.0 dB with ff_hot's.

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

SU moves by at most 1.0 mV over the seeds at 1.98 V and -40 C, where the start-up sink has the least margin over its
pull-up stack, and stays under an eighth of its 100 mV row, so no seed turns the start-up branch on. PSRR at 10 kHz
there moves by at most 1.0 dB from the run without mismatch.
