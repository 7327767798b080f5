# Mismatch at the worst corners

In sign-off, only the code128 and model benches take mismatch samples. The settle, pm and psrr benches were also
run with 20 seeds of the kit's mismatch sections, each at the corner where its figure is worst. The seeds vary the
op-amp, bias and switch transistors and the MIM units of the array together. The runs simulate the schematic op-amp,
bias and switches and the synthesised sequencer (build/seq/jarcap_seq.spice, without wire loads, before the routed
sequencer existed) on the kit's transistor-level cells, with the array as extracted from
build/gds/jarcap_array.gds. All of them were made on 2026-12-25.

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
is in mismatch/spec/table.md. The 69 runs took about 22 minutes on two cores of a machine that was running other simulations too.

## Results

Every row held at every seed.

| seeds | corner | bench | figure | worst | spread | limit | result |
|---|---|---|---|---|---|---|---|
| 1 to 20 | ss_cold | settle | t_settle_ns | 336.4 ns (seed 5) | 275.7 to 336.4 ns | at most 450 ns | met |
| 1 to 20 | ss_cold | settle | s_min_mv | 181.8 mV (seed 16) | 181.8 to 198.7 mV | at least 50 mV | met |
| 1 to 20 | ff_hot | pm | pm_reset_deg | 67.8 deg (seed 18) | 67.8 to 70.1 deg | at least 55 deg | met |
| 1 to 20 | ff_hot | pm | pm_amplify_deg | 91.1 deg (seed 2) | 91.1 to 91.9 deg | at least 55 deg | met |
| 1 to 20 | ss_cold | psrr | psrr_10k_db | 59.4 dB (seed 19) | 59.4 to 62.4 dB | at least 50 dB | met |
| 1 to 20 | ss_cold | psrr | psrr_1m_db | 46.62 dB (seed 19) | 46.62 to 47.16 dB | at least 15 dB | met |

The figures of each seed are listed below. Settling and the lowest S are at ss_cold, the phase margins at ff_hot
and the rejection at ss_cold.

| seed | t_settle_ns | s_min_mv | pm_reset_deg | pm_amplify_deg | psrr_10k_db | psrr_1m_db |
|---|---|---|---|---|---|---|
| 1 | 315.4 | 197.6 | 69.0 | 91.4 | 59.7 | 46.89 |
| 2 | 297.6 | 187.7 | 69.6 | 91.1 | 61.4 | 46.98 |
| 3 | 299.6 | 188.8 | 69.7 | 91.5 | 60.6 | 46.89 |
| 4 | 298.7 | 190.7 | 70.1 | 91.5 | 61.5 | 46.99 |
| 5 | 336.4 | 189.4 | 69.5 | 91.7 | 60.2 | 46.79 |
| 6 | 296.4 | 193.8 | 69.1 | 91.9 | 60.1 | 46.87 |
| 7 | 312.2 | 187.0 | 69.0 | 91.6 | 62.4 | 46.69 |
| 8 | 335.1 | 193.1 | 69.1 | 91.4 | 60.7 | 47.01 |
| 9 | 288.0 | 185.9 | 69.2 | 91.4 | 60.8 | 47.00 |
| 10 | 303.1 | 188.7 | 69.1 | 91.6 | 60.5 | 46.88 |
| 11 | 331.4 | 191.1 | 68.5 | 91.3 | 60.8 | 46.87 |
| 12 | 309.0 | 189.7 | 69.2 | 91.4 | 59.6 | 46.78 |
| 13 | 319.0 | 191.4 | 68.9 | 91.5 | 60.7 | 46.85 |
| 14 | 319.5 | 198.7 | 69.5 | 91.5 | 62.1 | 46.87 |
| 15 | 326.0 | 191.2 | 69.4 | 91.1 | 62.3 | 46.88 |
| 16 | 296.0 | 181.8 | 69.7 | 91.2 | 61.3 | 46.90 |
| 17 | 326.2 | 193.0 | 69.2 | 91.9 | 60.9 | 47.00 |
| 18 | 296.1 | 187.7 | 67.8 | 91.7 | 61.0 | 46.86 |
| 19 | 275.7 | 195.5 | 69.3 | 91.3 | 59.4 | 46.62 |
| 20 | 297.9 | 194.2 | 69.0 | 91.5 | 61.3 | 47.16 |

The same command gave these figures without mismatch.

| corner | t_settle_ns | s_min_mv | pm_reset_deg | pm_amplify_deg | psrr_10k_db | psrr_1m_db |
|---|---|---|---|---|---|---|
| tt | 189.6 | 139.7 | 71.4 | 93.2 | 64.4 | 50.58 |
| ss_cold | 293.6 | 191.2 | 72.0 | 94.5 | 61.6 | 46.89 |
| ff_hot | 134.6 | 94.0 | 69.2 | 91.5 | 63.3 | 52.59 |

## Reading the results

Settling spreads the most. Its seeds average 309.0 ns with a standard deviation of 16.7 ns, against 293.6 ns
without mismatch. The worst seed leaves 113.6 ns of margin at ss_cold, more than the 100 ns that the settling budget
keeps. The final value of OUT moves by only 0.2 mV (one standard deviation) from seed to seed, and the slow seeds
are not those with the lowest S.

The spread comes from the ones' ramp. Copies of the run decks of seeds 5 and 19 at ss_cold that also saved B7 were
run with the first drawing of the array, before each row's tracks were spread apart, where the two seeds settled in
357 ns and 292 ns. B7 reached 0.32 V at 764 ns in seed 5 and at 707 ns in seed 19 (CLK falls at 501 ns), and OUT
crossed 1.2 V at 748 ns and 698 ns. The ramp's current sources and their bias diode are written with m, so each source takes a single
mismatch draw of one W = 1 um, L = 2 um unit in weak inversion. Drawn as separate units, the 131 units of bit 7
would average their errors, so these runs overstate the settling spread.

The phase margins move by less than 1.4 deg from the run without mismatch, and the lowest reset margin is 12.8 deg
above the row. PSRR at 10 kHz moves between 2.2 dB lower and 0.8 dB higher, and the worst seed keeps 9.4 dB over its
row. PSRR at 1 MHz moves by less than 0.3 dB.
