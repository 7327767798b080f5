# Mismatch at the worst corners

In sign-off, only the code128 and model benches take mismatch samples. The settle, pm and psrr benches were also
run with 20 seeds of the kit's mismatch sections, each at the corner where its figure is worst. The seeds vary the
op-amp, bias and switch transistors and the MIM units of the array together. The runs simulate the schematic op-amp,
bias and switches and the synthesised sequencer on the kit's transistor-level cells, with the array as extracted
from build/gds/jarcap_array.gds. All of them were made on 2026-12-25.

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

From the project root, with build/seq/jarcap_seq.spice and build/gds/jarcap_array.gds built, type:

```
make mismatch EXTRA_OUT=/tmp/runsB
```

This runs the following command and writes its output to /tmp/runsB/mismatch.log:

```
signoff sim bench/extra/mismatch.toml settle pm psrr -j 2 --out /tmp/runsB/mismatch
```

Without EXTRA_OUT the run folders go to build/extra. The seeds are 1 to 20, the same in every run. Because no
corner is named, the command also runs the sign-off rows of the three benches once at tt, ss_cold and ff_hot
without mismatch. Each run keeps its deck and run.log in mismatch/spec/BENCH/CORNER_sample_N, and the table of rows
is in mismatch/spec/table.md. The 69 runs took about 20 minutes on two cores.

## Results

Every row held at every seed.

| seeds | corner | bench | figure | worst | spread | limit | result |
|---|---|---|---|---|---|---|---|
| 1 to 20 | ss_cold | settle | t_settle_ns | 357.4 ns (seed 5) | 291.9 to 357.4 ns | at most 450 ns | met |
| 1 to 20 | ss_cold | settle | s_min_mv | 181.6 mV (seed 16) | 181.6 to 198.6 mV | at least 50 mV | met |
| 1 to 20 | ff_hot | pm | pm_reset_deg | 67.8 deg (seed 18) | 67.8 to 70.1 deg | at least 55 deg | met |
| 1 to 20 | ff_hot | pm | pm_amplify_deg | 91.3 deg (seed 2) | 91.3 to 92.2 deg | at least 55 deg | met |
| 1 to 20 | ss_cold | psrr | psrr_10k_db | 59.4 dB (seed 19) | 59.4 to 62.4 dB | at least 50 dB | met |
| 1 to 20 | ss_cold | psrr | psrr_1m_db | 46.62 dB (seed 19) | 46.62 to 47.17 dB | at least 15 dB | met |

The figures of each seed are listed below. Settling and the lowest S are at ss_cold, the phase margins at ff_hot
and the rejection at ss_cold.

| seed | t_settle_ns | s_min_mv | pm_reset_deg | pm_amplify_deg | psrr_10k_db | psrr_1m_db |
|---|---|---|---|---|---|---|
| 1 | 335.2 | 197.2 | 69.0 | 91.7 | 59.7 | 46.89 |
| 2 | 315.5 | 187.9 | 69.6 | 91.3 | 61.4 | 46.99 |
| 3 | 316.5 | 188.7 | 69.7 | 91.7 | 60.6 | 46.90 |
| 4 | 315.7 | 190.6 | 70.1 | 91.7 | 61.5 | 46.99 |
| 5 | 357.4 | 189.2 | 69.5 | 92.0 | 60.2 | 46.80 |
| 6 | 314.4 | 193.9 | 69.1 | 92.2 | 60.1 | 46.87 |
| 7 | 332.2 | 186.6 | 69.0 | 91.9 | 62.4 | 46.70 |
| 8 | 357.1 | 193.1 | 69.1 | 91.7 | 60.7 | 47.01 |
| 9 | 305.1 | 185.2 | 69.2 | 91.7 | 60.8 | 47.01 |
| 10 | 321.4 | 189.0 | 69.1 | 91.9 | 60.5 | 46.89 |
| 11 | 353.1 | 190.7 | 68.5 | 91.6 | 60.8 | 46.87 |
| 12 | 327.2 | 190.1 | 69.2 | 91.6 | 59.6 | 46.79 |
| 13 | 337.3 | 191.2 | 68.9 | 91.8 | 60.7 | 46.85 |
| 14 | 339.5 | 198.6 | 69.5 | 91.8 | 62.1 | 46.87 |
| 15 | 347.2 | 190.7 | 69.4 | 91.3 | 62.3 | 46.89 |
| 16 | 314.5 | 181.6 | 69.7 | 91.4 | 61.3 | 46.90 |
| 17 | 347.2 | 192.6 | 69.2 | 92.1 | 60.9 | 47.00 |
| 18 | 310.0 | 187.7 | 67.8 | 91.9 | 61.0 | 46.86 |
| 19 | 291.9 | 195.4 | 69.3 | 91.5 | 59.4 | 46.62 |
| 20 | 313.3 | 194.5 | 69.0 | 91.8 | 61.3 | 47.17 |

The same command gave these figures without mismatch.

| corner | t_settle_ns | s_min_mv | pm_reset_deg | pm_amplify_deg | psrr_10k_db | psrr_1m_db |
|---|---|---|---|---|---|---|
| tt | 201.3 | 139.3 | 71.4 | 93.5 | 64.4 | 50.58 |
| ss_cold | 311.0 | 191.0 | 72.0 | 94.7 | 61.6 | 46.90 |
| ff_hot | 143.5 | 92.9 | 69.2 | 91.8 | 63.3 | 52.60 |

## Reading the results

Settling spreads the most. Its seeds average 327.6 ns with a standard deviation of 18.6 ns, against 311.0 ns
without mismatch. The worst seed leaves 92.6 ns of margin at ss_cold, a little less than the 100 ns that the
settling budget keeps. The final value of OUT moves by only 0.2 mV (one standard deviation) from seed to seed, and
the slow seeds are not those with the lowest S.

The spread comes from the ones' ramp. In copies of the run decks of seeds 5 and 19 at ss_cold that also saved B7,
B7 reached 0.32 V at 764 ns in seed 5 and at 707 ns in seed 19 (CLK falls at 501 ns), and OUT crossed 1.2 V at 748 ns
and 698 ns. The ramp's current sources and their bias diode are written with m, so each source takes a single
mismatch draw of one W = 1 um, L = 2 um unit in weak inversion. Drawn as separate units, the 131 units of bit 7
would average their errors, so these runs overstate the settling spread.

The phase margins move by less than 1.4 deg from the run without mismatch, and the lowest reset margin is 12.8 deg
above the row. PSRR at 10 kHz moves between 2.2 dB lower and 0.8 dB higher, and the worst seed keeps 9.4 dB over its
row. PSRR at 1 MHz moves by less than 0.3 dB.
