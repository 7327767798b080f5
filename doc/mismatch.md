# Mismatch at the worst corners

In sign-off, only the code128 and model benches take mismatch samples. The settle, pm and psrr benches were also
run with 20 seeds of the kit's mismatch sections, each at the corner where its figure is worst. The seeds vary the
op-amp, bias and switch transistors and the MIM units of the array together. The runs simulate the schematic op-amp,
bias and switches and the routed sequencer (build/flow/jarcap_seq.spice, each net's wire capacitance from the flow)
on the kit's transistor-level cells, with the array as extracted from build/gds/jarcap_array.gds. The figures below
are from one `make mismatch` run of 2026-12-25, made with the n-diffusion bias resistor and the ten-unit second stage
of the op-amp.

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
is in mismatch/spec/table.md. The 69 runs took about 20 minutes on two cores of a machine that was running other simulations too.

## Results

Every row held at every seed.

| seeds | corner | bench | figure | worst | spread | limit | result |
|---|---|---|---|---|---|---|---|
| 1 to 20 | ss_cold | settle | t_settle_ns | 366.8 ns (seed 6) | 255.6 to 366.8 ns | at most 450 ns | met |
| 1 to 20 | ss_cold | settle | s_min_mv | 185.3 mV (seed 14) | 185.3 to 200.3 mV | at least 50 mV | met |
| 1 to 20 | ff_hot | pm | pm_reset_deg | 62.8 deg (seed 11) | 62.8 to 65.5 deg | at least 55 deg | met |
| 1 to 20 | ff_hot | pm | pm_amplify_deg | 86.6 deg (seed 4) | 86.6 to 88.1 deg | at least 55 deg | met |
| 1 to 20 | ss_cold | psrr | psrr_10k_db | 56.6 dB (seed 19) | 56.6 to 61.7 dB | at least 50 dB | met |
| 1 to 20 | ss_cold | psrr | psrr_1m_db | 47.06 dB (seed 19) | 47.06 to 47.85 dB | at least 15 dB | met |

The figures of each seed are listed below. Settling and the lowest S are at ss_cold, the phase margins at ff_hot
and the rejection at ss_cold.

| seed | t_settle_ns | s_min_mv | pm_reset_deg | pm_amplify_deg | psrr_10k_db | psrr_1m_db |
|---|---|---|---|---|---|---|
| 1 | 334.4 | 200.3 | 64.3 | 88.1 | 59.9 | 47.81 |
| 2 | 341.0 | 195.7 | 63.4 | 86.9 | 59.6 | 47.65 |
| 3 | 289.7 | 194.4 | 63.0 | 87.2 | 56.9 | 47.13 |
| 4 | 308.7 | 190.8 | 64.5 | 86.6 | 60.2 | 47.85 |
| 5 | 298.4 | 191.7 | 63.6 | 86.7 | 61.7 | 47.82 |
| 6 | 366.8 | 195.4 | 63.8 | 87.2 | 57.5 | 47.39 |
| 7 | 338.4 | 196.1 | 63.7 | 87.5 | 59.2 | 47.40 |
| 8 | 300.7 | 193.2 | 64.6 | 88.0 | 59.2 | 47.67 |
| 9 | 273.3 | 193.5 | 63.5 | 87.3 | 58.0 | 47.29 |
| 10 | 284.3 | 190.2 | 63.7 | 87.3 | 57.9 | 47.70 |
| 11 | 281.1 | 188.7 | 62.8 | 87.5 | 57.7 | 47.40 |
| 12 | 291.0 | 197.0 | 64.3 | 87.3 | 59.3 | 47.56 |
| 13 | 281.9 | 192.6 | 64.1 | 87.3 | 58.6 | 47.42 |
| 14 | 255.6 | 185.3 | 63.7 | 86.7 | 58.9 | 47.62 |
| 15 | 300.7 | 199.7 | 64.1 | 87.4 | 58.5 | 47.37 |
| 16 | 302.0 | 196.8 | 63.2 | 86.8 | 59.0 | 47.80 |
| 17 | 316.7 | 185.4 | 65.5 | 87.1 | 58.6 | 47.37 |
| 18 | 299.4 | 195.0 | 64.8 | 87.2 | 60.2 | 47.71 |
| 19 | 274.5 | 187.2 | 64.7 | 87.0 | 56.6 | 47.06 |
| 20 | 295.6 | 191.3 | 64.4 | 87.7 | 60.8 | 47.70 |

The same command gave these figures without mismatch.

| corner | t_settle_ns | s_min_mv | pm_reset_deg | pm_amplify_deg | psrr_10k_db | psrr_1m_db |
|---|---|---|---|---|---|---|
| tt | 187.4 | 139.2 | 68.8 | 91.7 | 64.3 | 50.86 |
| ss_cold | 290.5 | 191.8 | 72.5 | 95.6 | 59.7 | 47.63 |
| ff_hot | 191.5 | 93.5 | 63.8 | 87.3 | 63.8 | 51.85 |

## Reading the results

Settling spreads the most. Its seeds average 301.7 ns with a standard deviation of 26.7 ns, against 290.5 ns
without mismatch. The worst seed (seed 6, 366.8 ns) leaves 83.2 ns of margin at ss_cold. That is less than the
100 ns margin that the settling budget of the plan keeps at ss_cold, which the run without mismatch meets
(159.5 ns); the row itself, at most 450 ns, holds at every seed. The slow seeds are not those with the lowest S.

The spread comes from the ones' ramp. In an earlier run, with the first drawing of the array (before each row's
tracks were spread apart) and the earlier op-amp and bias, copies of the run decks of seeds 5 and 19 at ss_cold that
also saved B7 were run, where the two seeds settled in 357 ns and 292 ns. B7 reached 0.32 V at 764 ns in seed 5 and
at 707 ns in seed 19 (CLK falls at 501 ns), and OUT crossed 1.2 V at 748 ns and 698 ns. The ramp's current sources
and their bias diode are kit devices written with m, so each source takes a single mismatch draw of one W = 1 um, L
= 2 um unit in weak inversion. Drawn as separate units, the 131 units of bit 7 would average their errors, so these
runs overstate the settling spread.

The phase margins move by at most 1.7 deg from the run without mismatch, and the lowest reset margin is 7.8 deg
above the row. PSRR at 10 kHz moves between 3.1 dB lower and 2.0 dB higher, and the worst seed keeps 6.6 dB over its
row. PSRR at 1 MHz moves by less than 0.6 dB.
