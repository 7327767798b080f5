# Crossings

The sign-off corners pair slow transistors with high passives, cold temperature and the low supply (ss_cold), and
fast transistors with the opposite (ff_hot). The crossings break those pairings. The short benches pm, startup,
settle and seq_gaps were run once at each crossing. The runs simulate the schematic op-amp, bias and switches and
the routed sequencer (build/flow/jarcap_seq.spice, each net's wire capacitance from the flow) on the kit's
transistor-level cells, with the array as extracted from build/gds/jarcap_array.gds. The figures below are from one
`make crossings` run of 2026-12-25, made with the n-diffusion bias resistor and the ten-unit second stage of
the op-amp.

## Crossings

The corners are defined in bench/extra/crossings.toml, which includes signoff/jarcap.toml, so the benches, rows and
extracted array are those of sign-off. Slow transistors with low passives, and fast transistors with high passives,
are each run at two points of supply and temperature.

| crossing | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 125 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ss_rc_low | ss | 1.80 V | 27 C | low |
| ss_rc_low_fast | ss | 1.98 V | 125 C | low |
| ff_rc_high | ff | 1.80 V | 27 C | high |
| ff_rc_high_slow | ff | 1.62 V | -40 C | high |

## Running

From the project root, with build/flow/jarcap_seq.spice and build/gds/jarcap_array.gds built, type:

```
make crossings EXTRA_OUT=/tmp/extra2
```

This runs the following command and writes its output to /tmp/extra2/crossings.log:

```
signoff sim bench/extra/crossings.toml pm startup settle seq_gaps \
  --corner ss_hot,ff_cold,ff_hot_low,ss_rc_low,ss_rc_low_fast,ff_rc_high,ff_rc_high_slow \
  -j 2 --out /tmp/extra2/crossings
```

Without EXTRA_OUT the run folders go to build/extra. Each run keeps its deck and run.log in
crossings/spec/BENCH/CROSSING, and the table of rows is in crossings/spec/table.md. The 28 runs took about
13 minutes on two cores of a machine that was running other simulations too.

## Results

Every figure met its limit at every crossing. The limits are those of the sign-off rows, apart from s_min_mv. No
row of bench/extra/crossings.toml judges that figure, so it was read against 50 mV, the level that S must stay above
at code 255 at every corner and crossing.

| crossing | bench | figure | value | limit | result |
|---|---|---|---|---|---|
| ss_hot | settle | t_settle_ns | 279.5 ns | at most 450 ns | met |
| ss_hot | settle | s_min_mv | 150.6 mV | at least 50 mV | met |
| ss_hot | pm | pm_reset_deg | 68.5 deg | at least 55 deg | met |
| ss_hot | pm | pm_amplify_deg | 92.6 deg | at least 55 deg | met |
| ss_hot | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ss_hot | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ss_hot | seq_gaps | gap_min_ns | 4.98 ns | at least 2 ns | met |
| ff_cold | settle | t_settle_ns | 180.3 ns | at most 450 ns | met |
| ff_cold | settle | s_min_mv | 126.1 mV | at least 50 mV | met |
| ff_cold | pm | pm_reset_deg | 69.3 deg | at least 55 deg | met |
| ff_cold | pm | pm_amplify_deg | 91.8 deg | at least 55 deg | met |
| ff_cold | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ff_cold | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ff_cold | seq_gaps | gap_min_ns | 2.33 ns | at least 2 ns | met |
| ff_hot_low | settle | t_settle_ns | 168.0 ns | at most 450 ns | met |
| ff_hot_low | settle | s_min_mv | 138.9 mV | at least 50 mV | met |
| ff_hot_low | pm | pm_reset_deg | 62.2 deg | at least 55 deg | met |
| ff_hot_low | pm | pm_amplify_deg | 86.7 deg | at least 55 deg | met |
| ff_hot_low | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ff_hot_low | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ff_hot_low | seq_gaps | gap_min_ns | 3.64 ns | at least 2 ns | met |
| ss_rc_low | settle | t_settle_ns | 147.0 ns | at most 450 ns | met |
| ss_rc_low | settle | s_min_mv | 139.8 mV | at least 50 mV | met |
| ss_rc_low | pm | pm_reset_deg | 64.6 deg | at least 55 deg | met |
| ss_rc_low | pm | pm_amplify_deg | 89.4 deg | at least 55 deg | met |
| ss_rc_low | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ss_rc_low | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ss_rc_low | seq_gaps | gap_min_ns | 3.94 ns | at least 2 ns | met |
| ss_rc_low_fast | settle | t_settle_ns | 180.4 ns | at most 450 ns | met |
| ss_rc_low_fast | settle | s_min_mv | 89.6 mV | at least 50 mV | met |
| ss_rc_low_fast | pm | pm_reset_deg | 63.2 deg | at least 55 deg | met |
| ss_rc_low_fast | pm | pm_amplify_deg | 88.1 deg | at least 55 deg | met |
| ss_rc_low_fast | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ss_rc_low_fast | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ss_rc_low_fast | seq_gaps | gap_min_ns | 3.34 ns | at least 2 ns | met |
| ff_rc_high | settle | t_settle_ns | 237.4 ns | at most 450 ns | met |
| ff_rc_high | settle | s_min_mv | 139.7 mV | at least 50 mV | met |
| ff_rc_high | pm | pm_reset_deg | 71.9 deg | at least 55 deg | met |
| ff_rc_high | pm | pm_amplify_deg | 93.1 deg | at least 55 deg | met |
| ff_rc_high | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ff_rc_high | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ff_rc_high | seq_gaps | gap_min_ns | 2.91 ns | at least 2 ns | met |
| ff_rc_high_slow | settle | t_settle_ns | 281.6 ns | at most 450 ns | met |
| ff_rc_high_slow | settle | s_min_mv | 179.1 mV | at least 50 mV | met |
| ff_rc_high_slow | pm | pm_reset_deg | 72.3 deg | at least 55 deg | met |
| ff_rc_high_slow | pm | pm_amplify_deg | 93.8 deg | at least 55 deg | met |
| ff_rc_high_slow | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ff_rc_high_slow | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ff_rc_high_slow | seq_gaps | gap_min_ns | 3.88 ns | at least 2 ns | met |

## Reading the results

The shortest phase gap is 2.33 ns at ff_cold, between the falls of PH1E and PH1, and every other gap there is within
0.08 ns of it. The delay cells are fastest at ff, 1.98 V and -40 C, so this is the gap with the least margin over the
2 ns row.

The lowest S in amplify is 89.6 mV at ss_rc_low_fast. The ramp current comes from a res_high_po from VDD, so it is
largest with low passives and a high supply, and the ones' plates fall fastest there whatever the transistors.

Settling is longest at ff_rc_high_slow (281.6 ns) and ss_hot (279.5 ns). Both have high passives and the low supply,
where the ramp current is lowest, and both leave more than 160 ns of margin. The reset margin is lowest at
ff_hot_low (62.2 deg) and at the other low-passive crossings (63.2 and 64.6 deg), 7.2 deg or more over the row.
The bias starts on both
ramps at every crossing, and its on-state current spans 7.5 uA at ff_rc_high_slow to 13.9 uA at ss_rc_low_fast,
following the bias resistor and the temperature.
