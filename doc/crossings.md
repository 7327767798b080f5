# Crossings

The sign-off corners pair slow transistors with high passives, cold temperature and the low supply (ss_cold), and
fast transistors with the opposite (ff_hot). The crossings break those pairings. The short benches pm, startup,
settle and seq_gaps, and the power-down benches wake, wake_skew and pd_current, were run once at each crossing.
The runs simulate the schematic op-amp, bias and switches with their power-down devices and the routed sequencer
with its wake count emptied by RST_N (build/flow/jarcap_seq.spice, each net's wire capacitance from the flow) on the
kit's transistor-level cells, with the array as extracted from build/gds/jarcap_array.gds. The figures below are
from one `make crossings` run of 2026-12-26 on commit 7297296, made with the sign-off options of signoff/jarcap.toml
(the 1 TOhm node shunt and the raised operating-point iteration limit) and KLU in the decks that run the routed
sequencer, settle apart.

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
make crossings EXTRA_OUT=/tmp/extra2 EXTRA_JOBS=6
```

This runs the following command and writes its output to /tmp/extra2/crossings.log:

```
signoff sim bench/extra/crossings.toml pm startup settle seq_gaps wake wake_skew pd_current \
  --corner ss_hot,ff_cold,ff_hot_low,ss_rc_low,ss_rc_low_fast,ff_rc_high,ff_rc_high_slow \
  -j 6 --out /tmp/extra2/crossings
```

Without EXTRA_OUT the run folders go to build/extra. Each run keeps its deck and run.log in
crossings/spec/BENCH/CROSSING, and the table of rows is in crossings/spec/table.md. The 49 runs took about 8 minutes with six at a time (EXTRA_JOBS=6, the default is 2) on an
8-core machine that was running nothing else.

## Results

Every figure met its limit at every crossing. The limits are those of the sign-off rows, apart from s_min_mv. No
row of bench/extra/crossings.toml judges that figure, so it was read against 50 mV, the level that S must stay above
at code 255 at every corner and crossing. pd_current's row holds at tt alone in sign-off, and its 1 uA is shown here
for scale.

| crossing | bench | figure | value | limit | result |
|---|---|---|---|---|---|
| ss_hot | settle | t_settle_ns | 279.9 ns | at most 450 ns | met |
| ss_hot | settle | s_min_mv | 149.9 mV | at least 50 mV | met |
| ss_hot | pm | pm_reset_deg | 68.6 deg | at least 55 deg | met |
| ss_hot | pm | pm_amplify_deg | 92.7 deg | at least 55 deg | met |
| ss_hot | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ss_hot | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ss_hot | seq_gaps | gap_min_ns | 5.00 ns | at least 2 ns | met |
| ss_hot | seq_gaps | sel_errors | 0 | 0 | met |
| ss_hot | pd_current | pd_current_ua | 0.186 uA | at most 1 uA | met |
| ss_hot | wake | wake_err_lsb | 0.029 LSB | within 0.5 LSB | met |
| ss_hot | wake | wake_bias_ns | 676 ns | printed | printed |
| ss_hot | wake | wake_margin_ns | 2876 ns | at least 1000 ns | met |
| ss_hot | wake_skew | wake_err_lsb | 0.029 LSB | within 0.5 LSB | met |
| ss_hot | wake_skew | wake_bias_ns | 679 ns | printed | printed |
| ss_hot | wake_skew | wake_margin_ns | 3169 ns | at least 1000 ns | met |
| ff_cold | settle | t_settle_ns | 181.0 ns | at most 450 ns | met |
| ff_cold | settle | s_min_mv | 125.5 mV | at least 50 mV | met |
| ff_cold | pm | pm_reset_deg | 69.1 deg | at least 55 deg | met |
| ff_cold | pm | pm_amplify_deg | 91.6 deg | at least 55 deg | met |
| ff_cold | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ff_cold | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ff_cold | seq_gaps | gap_min_ns | 2.33 ns | at least 2 ns | met |
| ff_cold | seq_gaps | sel_errors | 0 | 0 | met |
| ff_cold | pd_current | pd_current_ua | 0.312 uA | at most 1 uA | met |
| ff_cold | wake | wake_err_lsb | 0.143 LSB | within 0.5 LSB | met |
| ff_cold | wake | wake_bias_ns | 644 ns | printed | printed |
| ff_cold | wake | wake_margin_ns | 2908 ns | at least 1000 ns | met |
| ff_cold | wake_skew | wake_err_lsb | 0.143 LSB | within 0.5 LSB | met |
| ff_cold | wake_skew | wake_bias_ns | 641 ns | printed | printed |
| ff_cold | wake_skew | wake_margin_ns | 3174 ns | at least 1000 ns | met |
| ff_hot_low | settle | t_settle_ns | 167.9 ns | at most 450 ns | met |
| ff_hot_low | settle | s_min_mv | 138.5 mV | at least 50 mV | met |
| ff_hot_low | pm | pm_reset_deg | 62.1 deg | at least 55 deg | met |
| ff_hot_low | pm | pm_amplify_deg | 86.6 deg | at least 55 deg | met |
| ff_hot_low | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ff_hot_low | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ff_hot_low | seq_gaps | gap_min_ns | 3.65 ns | at least 2 ns | met |
| ff_hot_low | seq_gaps | sel_errors | 0 | 0 | met |
| ff_hot_low | pd_current | pd_current_ua | 0.427 uA | at most 1 uA | met |
| ff_hot_low | wake | wake_err_lsb | 0.044 LSB | within 0.5 LSB | met |
| ff_hot_low | wake | wake_bias_ns | 574 ns | printed | printed |
| ff_hot_low | wake | wake_margin_ns | 2978 ns | at least 1000 ns | met |
| ff_hot_low | wake_skew | wake_err_lsb | 0.044 LSB | within 0.5 LSB | met |
| ff_hot_low | wake_skew | wake_bias_ns | 571 ns | printed | printed |
| ff_hot_low | wake_skew | wake_margin_ns | 3263 ns | at least 1000 ns | met |
| ss_rc_low | settle | t_settle_ns | 147.1 ns | at most 450 ns | met |
| ss_rc_low | settle | s_min_mv | 139.3 mV | at least 50 mV | met |
| ss_rc_low | pm | pm_reset_deg | 64.6 deg | at least 55 deg | met |
| ss_rc_low | pm | pm_amplify_deg | 89.4 deg | at least 55 deg | met |
| ss_rc_low | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ss_rc_low | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ss_rc_low | seq_gaps | gap_min_ns | 3.95 ns | at least 2 ns | met |
| ss_rc_low | seq_gaps | sel_errors | 0 | 0 | met |
| ss_rc_low | pd_current | pd_current_ua | 0.272 uA | at most 1 uA | met |
| ss_rc_low | wake | wake_err_lsb | 0.099 LSB | within 0.5 LSB | met |
| ss_rc_low | wake | wake_bias_ns | 577 ns | printed | printed |
| ss_rc_low | wake | wake_margin_ns | 2975 ns | at least 1000 ns | met |
| ss_rc_low | wake_skew | wake_err_lsb | 0.099 LSB | within 0.5 LSB | met |
| ss_rc_low | wake_skew | wake_bias_ns | 574 ns | printed | printed |
| ss_rc_low | wake_skew | wake_margin_ns | 3269 ns | at least 1000 ns | met |
| ss_rc_low_fast | settle | t_settle_ns | 179.4 ns | at most 450 ns | met |
| ss_rc_low_fast | settle | s_min_mv | 89.1 mV | at least 50 mV | met |
| ss_rc_low_fast | pm | pm_reset_deg | 63.3 deg | at least 55 deg | met |
| ss_rc_low_fast | pm | pm_amplify_deg | 88.1 deg | at least 55 deg | met |
| ss_rc_low_fast | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ss_rc_low_fast | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ss_rc_low_fast | seq_gaps | gap_min_ns | 3.35 ns | at least 2 ns | met |
| ss_rc_low_fast | seq_gaps | sel_errors | 0 | 0 | met |
| ss_rc_low_fast | pd_current | pd_current_ua | 0.343 uA | at most 1 uA | met |
| ss_rc_low_fast | wake | wake_err_lsb | 0.095 LSB | within 0.5 LSB | met |
| ss_rc_low_fast | wake | wake_bias_ns | 532 ns | printed | printed |
| ss_rc_low_fast | wake | wake_margin_ns | 3020 ns | at least 1000 ns | met |
| ss_rc_low_fast | wake_skew | wake_err_lsb | 0.095 LSB | within 0.5 LSB | met |
| ss_rc_low_fast | wake_skew | wake_bias_ns | 528 ns | printed | printed |
| ss_rc_low_fast | wake_skew | wake_margin_ns | 3296 ns | at least 1000 ns | met |
| ff_rc_high | settle | t_settle_ns | 237.2 ns | at most 450 ns | met |
| ff_rc_high | settle | s_min_mv | 139.9 mV | at least 50 mV | met |
| ff_rc_high | pm | pm_reset_deg | 71.8 deg | at least 55 deg | met |
| ff_rc_high | pm | pm_amplify_deg | 93.1 deg | at least 55 deg | met |
| ff_rc_high | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ff_rc_high | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ff_rc_high | seq_gaps | gap_min_ns | 2.91 ns | at least 2 ns | met |
| ff_rc_high | seq_gaps | sel_errors | 0 | 0 | met |
| ff_rc_high | pd_current | pd_current_ua | 0.206 uA | at most 1 uA | met |
| ff_rc_high | wake | wake_err_lsb | 0.067 LSB | within 0.5 LSB | met |
| ff_rc_high | wake | wake_bias_ns | 575 ns | printed | printed |
| ff_rc_high | wake | wake_margin_ns | 2977 ns | at least 1000 ns | met |
| ff_rc_high | wake_skew | wake_err_lsb | 0.067 LSB | within 0.5 LSB | met |
| ff_rc_high | wake_skew | wake_bias_ns | 571 ns | printed | printed |
| ff_rc_high | wake_skew | wake_margin_ns | 3274 ns | at least 1000 ns | met |
| ff_rc_high_slow | settle | t_settle_ns | 281.4 ns | at most 450 ns | met |
| ff_rc_high_slow | settle | s_min_mv | 178.8 mV | at least 50 mV | met |
| ff_rc_high_slow | pm | pm_reset_deg | 72.2 deg | at least 55 deg | met |
| ff_rc_high_slow | pm | pm_amplify_deg | 93.8 deg | at least 55 deg | met |
| ff_rc_high_slow | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ff_rc_high_slow | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ff_rc_high_slow | seq_gaps | gap_min_ns | 3.89 ns | at least 2 ns | met |
| ff_rc_high_slow | seq_gaps | sel_errors | 0 | 0 | met |
| ff_rc_high_slow | pd_current | pd_current_ua | 0.158 uA | at most 1 uA | met |
| ff_rc_high_slow | wake | wake_err_lsb | 0.075 LSB | within 0.5 LSB | met |
| ff_rc_high_slow | wake | wake_bias_ns | 623 ns | printed | printed |
| ff_rc_high_slow | wake | wake_margin_ns | 2929 ns | at least 1000 ns | met |
| ff_rc_high_slow | wake_skew | wake_err_lsb | 0.075 LSB | within 0.5 LSB | met |
| ff_rc_high_slow | wake_skew | wake_bias_ns | 619 ns | printed | printed |
| ff_rc_high_slow | wake_skew | wake_margin_ns | 3224 ns | at least 1000 ns | met |

## Reading the results

The shortest phase gap is 2.33 ns at ff_cold, between the falls of PH1E and PH1. The delay cells are fastest at ff,
1.98 V and -40 C, so this is the gap with the least margin over the 2 ns row. Every SELP and SELN level agreed with D
in every amplify at every crossing.

The lowest S in amplify is 89.1 mV at ss_rc_low_fast. The ramp current comes from a res_high_po from VDD, so it is
largest with low passives and a high supply, and the ones' plates fall fastest there whatever the transistors.

Settling is longest at ff_rc_high_slow (281.4 ns) and ss_hot (279.9 ns). Both have high passives and the low supply,
where the ramp current is lowest, and both leave more than 160 ns of margin. The reset margin is lowest at
ff_hot_low (62.1 deg) and at the other low-passive crossings (63.3 and 64.6 deg), 7.1 deg or more over the row. The
bias starts on both ramps at every crossing.

The power-down current is largest at ff_hot_low (0.427 uA) and ss_rc_low_fast (0.343 uA), hot crossings where
leakage adds to the ramp string, whose current follows the supply over the low passives. The wake error stays under
0.15 LSB at every crossing and release order, largest at ff_cold, and the bias settles within 2 % 528 to 679 ns after
PD falls, the slowest at ss_hot. The first amplify then comes at least 2876 ns later (ss_hot, PD released 2 ns
before RST_N), so the wake count of four rising edges keeps nearly three times the 1 us of margin that it must.
