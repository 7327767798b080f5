# Crossings

The sign-off corners pair slow transistors with high passives, cold temperature and the low supply (ss_cold), and
fast transistors with the opposite (ff_hot). The crossings break those pairings. The short benches pm, startup,
psrr, settle and seq_gaps, and the power-down benches wake, wake_skew and pd_current, were run once at each crossing.
The runs simulate the drawn op-amp, bias, switches and array, each extracted from its GDS in build/gds/, and the
routed sequencer with its wake count emptied by RST_N (build/flow/jarcap_seq.spice, each net's wire capacitance from
the flow), whose kit cells and the benches' drivers are extracted from the kit's own layout. The figures below are
from one `make crossings` run of 2026-12-26 on the design of commit d3c8aed, made with the sign-off options of
signoff/jarcap.toml (the 1 TOhm node shunt and the raised operating-point iteration limit), KLU in the decks that
run the routed sequencer, settle apart. No operating point fell back to a transient one, and 59 of the 112 runs
converged by gmin stepping.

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

From the project root, with build/flow/jarcap_seq.spice and the four blocks in build/gds/ built, type:

```
make crossings EXTRA_OUT=/tmp/extra EXTRA_JOBS=3
```

This runs the following command and writes its output to /tmp/extra/crossings.log:

```
signoff sim bench/extra/crossings.toml pm startup settle seq_gaps wake wake_skew pd_current psrr \
  --corner ss_hot,ff_cold,ff_hot_low,ss_rc_low,ss_rc_low_fast,ff_rc_high,ff_rc_high_slow \
  -j 3 --out /tmp/extra/crossings
```

Without EXTRA_OUT the run folders go to build/extra. Each run keeps its deck and run.log in
crossings/spec/BENCH/CROSSING, and the table of rows is in crossings/spec/table.md. The rows of signoff/jarcap.toml
that run psrr and startup at 1.62 and 1.98 V and -40 and 125 C also run at each crossing, so those two benches ran
five times a crossing. The 112 runs of the record took about 48 minutes with three at a time (EXTRA_JOBS=3, the
default is 2) on an 8-core machine that was also running the mismatch, block, noise and curve runs, 139.5
CPU-minutes by the run folders.

## Results

Every figure met its limit at every crossing. The limits are those of the sign-off rows and the project rows, apart
from s_min_mv. No row of bench/extra/crossings.toml judges that figure, so it was read against 50 mV, the level that
S must stay above at code 255 at every corner and crossing. pd_current's row holds at tt alone in sign-off, and its
1 uA is shown here for scale.

| crossing | bench | figure | value | limit | result |
|---|---|---|---|---|---|
| ss_hot | settle | t_settle_ns | 286.8 ns | at most 450 ns | met |
| ss_hot | settle | s_min_mv | 132.5 mV | at least 50 mV | met |
| ss_hot | pm | pm_reset_deg | 69.3 deg | at least 55 deg | met |
| ss_hot | pm | pm_amplify_deg | 92.9 deg | at least 55 deg | met |
| ss_hot | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ss_hot | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ss_hot | startup | su_max_mv | 4.5 mV | at most 100 mV | met |
| ss_hot | psrr | psrr_10k_db | 63.4 dB | at least 50 dB | met |
| ss_hot | psrr | psrr_1m_db | 45.8 dB | at least 15 dB | met |
| ss_hot | seq_gaps | gap_min_ns | 6.72 ns | at least 2 ns | met |
| ss_hot | seq_gaps | sel_errors | 0 | 0 | met |
| ss_hot | pd_current | pd_current_ua | 0.185 uA | at most 1 uA | met |
| ss_hot | wake | wake_err_lsb | -0.004 LSB | within 0.5 LSB | met |
| ss_hot | wake | wake_bias_ns | 694 ns | printed | printed |
| ss_hot | wake | wake_margin_ns | 2858 ns | at least 1000 ns | met |
| ss_hot | wake_skew | wake_err_lsb | -0.004 LSB | within 0.5 LSB | met |
| ss_hot | wake_skew | wake_bias_ns | 698 ns | printed | printed |
| ss_hot | wake_skew | wake_margin_ns | 3148 ns | at least 1000 ns | met |
| ff_cold | settle | t_settle_ns | 201.1 ns | at most 450 ns | met |
| ff_cold | settle | s_min_mv | 91.3 mV | at least 50 mV | met |
| ff_cold | pm | pm_reset_deg | 67.7 deg | at least 55 deg | met |
| ff_cold | pm | pm_amplify_deg | 89.9 deg | at least 55 deg | met |
| ff_cold | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ff_cold | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ff_cold | startup | su_max_mv | 10.9 mV | at most 100 mV | met |
| ff_cold | psrr | psrr_10k_db | 63.0 dB | at least 50 dB | met |
| ff_cold | psrr | psrr_1m_db | 49.1 dB | at least 15 dB | met |
| ff_cold | seq_gaps | gap_min_ns | 3.05 ns | at least 2 ns | met |
| ff_cold | seq_gaps | sel_errors | 0 | 0 | met |
| ff_cold | pd_current | pd_current_ua | 0.312 uA | at most 1 uA | met |
| ff_cold | wake | wake_err_lsb | 0.073 LSB | within 0.5 LSB | met |
| ff_cold | wake | wake_bias_ns | 500 ns | printed | printed |
| ff_cold | wake | wake_margin_ns | 3052 ns | at least 1000 ns | met |
| ff_cold | wake_skew | wake_err_lsb | 0.073 LSB | within 0.5 LSB | met |
| ff_cold | wake_skew | wake_bias_ns | 523 ns | printed | printed |
| ff_cold | wake_skew | wake_margin_ns | 3320 ns | at least 1000 ns | met |
| ff_hot_low | settle | t_settle_ns | 173.2 ns | at most 450 ns | met |
| ff_hot_low | settle | s_min_mv | 113.4 mV | at least 50 mV | met |
| ff_hot_low | pm | pm_reset_deg | 63.0 deg | at least 55 deg | met |
| ff_hot_low | pm | pm_amplify_deg | 87.0 deg | at least 55 deg | met |
| ff_hot_low | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ff_hot_low | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ff_hot_low | startup | su_max_mv | 5.0 mV | at most 100 mV | met |
| ff_hot_low | psrr | psrr_10k_db | 61.3 dB | at least 50 dB | met |
| ff_hot_low | psrr | psrr_1m_db | 47.8 dB | at least 15 dB | met |
| ff_hot_low | seq_gaps | gap_min_ns | 4.79 ns | at least 2 ns | met |
| ff_hot_low | seq_gaps | sel_errors | 0 | 0 | met |
| ff_hot_low | pd_current | pd_current_ua | 0.427 uA | at most 1 uA | met |
| ff_hot_low | wake | wake_err_lsb | -0.028 LSB | within 0.5 LSB | met |
| ff_hot_low | wake | wake_bias_ns | 546 ns | printed | printed |
| ff_hot_low | wake | wake_margin_ns | 3006 ns | at least 1000 ns | met |
| ff_hot_low | wake_skew | wake_err_lsb | -0.028 LSB | within 0.5 LSB | met |
| ff_hot_low | wake_skew | wake_bias_ns | 548 ns | printed | printed |
| ff_hot_low | wake_skew | wake_margin_ns | 3261 ns | at least 1000 ns | met |
| ss_rc_low | settle | t_settle_ns | 198.4 ns | at most 450 ns | met |
| ss_rc_low | settle | s_min_mv | 110.7 mV | at least 50 mV | met |
| ss_rc_low | pm | pm_reset_deg | 65.5 deg | at least 55 deg | met |
| ss_rc_low | pm | pm_amplify_deg | 89.8 deg | at least 55 deg | met |
| ss_rc_low | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ss_rc_low | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ss_rc_low | startup | su_max_mv | 5.3 mV | at most 100 mV | met |
| ss_rc_low | psrr | psrr_10k_db | 61.9 dB | at least 50 dB | met |
| ss_rc_low | psrr | psrr_1m_db | 49.3 dB | at least 15 dB | met |
| ss_rc_low | seq_gaps | gap_min_ns | 5.31 ns | at least 2 ns | met |
| ss_rc_low | seq_gaps | sel_errors | 0 | 0 | met |
| ss_rc_low | pd_current | pd_current_ua | 0.271 uA | at most 1 uA | met |
| ss_rc_low | wake | wake_err_lsb | 0.026 LSB | within 0.5 LSB | met |
| ss_rc_low | wake | wake_bias_ns | 646 ns | printed | printed |
| ss_rc_low | wake | wake_margin_ns | 2906 ns | at least 1000 ns | met |
| ss_rc_low | wake_skew | wake_err_lsb | 0.026 LSB | within 0.5 LSB | met |
| ss_rc_low | wake_skew | wake_bias_ns | 647 ns | printed | printed |
| ss_rc_low | wake_skew | wake_margin_ns | 3200 ns | at least 1000 ns | met |
| ss_rc_low_fast | settle | t_settle_ns | 198.9 ns | at most 450 ns | met |
| ss_rc_low_fast | settle | s_min_mv | 59.8 mV | at least 50 mV | met |
| ss_rc_low_fast | pm | pm_reset_deg | 64.3 deg | at least 55 deg | met |
| ss_rc_low_fast | pm | pm_amplify_deg | 88.5 deg | at least 55 deg | met |
| ss_rc_low_fast | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ss_rc_low_fast | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ss_rc_low_fast | startup | su_max_mv | 7.8 mV | at most 100 mV | met |
| ss_rc_low_fast | psrr | psrr_10k_db | 62.8 dB | at least 50 dB | met |
| ss_rc_low_fast | psrr | psrr_1m_db | 49.2 dB | at least 15 dB | met |
| ss_rc_low_fast | seq_gaps | gap_min_ns | 4.46 ns | at least 2 ns | met |
| ss_rc_low_fast | seq_gaps | sel_errors | 0 | 0 | met |
| ss_rc_low_fast | pd_current | pd_current_ua | 0.342 uA | at most 1 uA | met |
| ss_rc_low_fast | wake | wake_err_lsb | 0.026 LSB | within 0.5 LSB | met |
| ss_rc_low_fast | wake | wake_bias_ns | 545 ns | printed | printed |
| ss_rc_low_fast | wake | wake_margin_ns | 3007 ns | at least 1000 ns | met |
| ss_rc_low_fast | wake_skew | wake_err_lsb | 0.025 LSB | within 0.5 LSB | met |
| ss_rc_low_fast | wake_skew | wake_bias_ns | 546 ns | printed | printed |
| ss_rc_low_fast | wake_skew | wake_margin_ns | 3292 ns | at least 1000 ns | met |
| ff_rc_high | settle | t_settle_ns | 240.6 ns | at most 450 ns | met |
| ff_rc_high | settle | s_min_mv | 111.5 mV | at least 50 mV | met |
| ff_rc_high | pm | pm_reset_deg | 72.4 deg | at least 55 deg | met |
| ff_rc_high | pm | pm_amplify_deg | 93.1 deg | at least 55 deg | met |
| ff_rc_high | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ff_rc_high | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ff_rc_high | startup | su_max_mv | 8.4 mV | at most 100 mV | met |
| ff_rc_high | psrr | psrr_10k_db | 65.2 dB | at least 50 dB | met |
| ff_rc_high | psrr | psrr_1m_db | 46.2 dB | at least 15 dB | met |
| ff_rc_high | seq_gaps | gap_min_ns | 3.82 ns | at least 2 ns | met |
| ff_rc_high | seq_gaps | sel_errors | 0 | 0 | met |
| ff_rc_high | pd_current | pd_current_ua | 0.206 uA | at most 1 uA | met |
| ff_rc_high | wake | wake_err_lsb | 0.026 LSB | within 0.5 LSB | met |
| ff_rc_high | wake | wake_bias_ns | 616 ns | printed | printed |
| ff_rc_high | wake | wake_margin_ns | 2936 ns | at least 1000 ns | met |
| ff_rc_high | wake_skew | wake_err_lsb | 0.026 LSB | within 0.5 LSB | met |
| ff_rc_high | wake_skew | wake_bias_ns | 616 ns | printed | printed |
| ff_rc_high | wake_skew | wake_margin_ns | 3214 ns | at least 1000 ns | met |
| ff_rc_high_slow | settle | t_settle_ns | 285.1 ns | at most 450 ns | met |
| ff_rc_high_slow | settle | s_min_mv | 160.7 mV | at least 50 mV | met |
| ff_rc_high_slow | pm | pm_reset_deg | 72.8 deg | at least 55 deg | met |
| ff_rc_high_slow | pm | pm_amplify_deg | 93.8 deg | at least 55 deg | met |
| ff_rc_high_slow | startup | iref_ratio_1us | 1.000 | 0.98 to 1.02 | met |
| ff_rc_high_slow | startup | iref_ratio_1ms | 1.000 | 0.98 to 1.02 | met |
| ff_rc_high_slow | startup | su_max_mv | 5.0 mV | at most 100 mV | met |
| ff_rc_high_slow | psrr | psrr_10k_db | 61.8 dB | at least 50 dB | met |
| ff_rc_high_slow | psrr | psrr_1m_db | 45.3 dB | at least 15 dB | met |
| ff_rc_high_slow | seq_gaps | gap_min_ns | 5.18 ns | at least 2 ns | met |
| ff_rc_high_slow | seq_gaps | sel_errors | 0 | 0 | met |
| ff_rc_high_slow | pd_current | pd_current_ua | 0.158 uA | at most 1 uA | met |
| ff_rc_high_slow | wake | wake_err_lsb | 0.037 LSB | within 0.5 LSB | met |
| ff_rc_high_slow | wake | wake_bias_ns | 736 ns | printed | printed |
| ff_rc_high_slow | wake | wake_margin_ns | 2816 ns | at least 1000 ns | met |
| ff_rc_high_slow | wake_skew | wake_err_lsb | 0.037 LSB | within 0.5 LSB | met |
| ff_rc_high_slow | wake_skew | wake_bias_ns | 734 ns | printed | printed |
| ff_rc_high_slow | wake_skew | wake_margin_ns | 3130 ns | at least 1000 ns | met |

## Ends of the supply and temperature ranges

The same run took psrr and startup at 1.62 and 1.98 V and -40 and 125 C with each crossing's process and passives.
The seven crossings hold four pairs of process and passives, and the crossings that share a pair read the same
figures at those points. The start-up ratios after both ramps read 1.000 at every point.

| process and passives | VDD | temperature | psrr_10k_db | psrr_1m_db | su_max_mv |
|---|---|---|---|---|---|
| ss, high | 1.62 V | -40 C | 59.0 dB | 45.5 dB | 3.9 mV |
| ss, high | 1.62 V | 125 C | 63.4 dB | 45.8 dB | 4.5 mV |
| ss, high | 1.98 V | -40 C | 65.5 dB | 47.8 dB | 10.7 mV |
| ss, high | 1.98 V | 125 C | 65.8 dB | 47.2 dB | 9.5 mV |
| ss, low | 1.62 V | -40 C | 55.0 dB | 46.6 dB | 3.2 mV |
| ss, low | 1.62 V | 125 C | 60.3 dB | 48.3 dB | 3.8 mV |
| ss, low | 1.98 V | -40 C | 62.8 dB | 49.9 dB | 8.6 mV |
| ss, low | 1.98 V | 125 C | 62.8 dB | 49.2 dB | 7.8 mV |
| ff, low | 1.62 V | -40 C | 58.6 dB | 47.3 dB | 4.1 mV |
| ff, low | 1.62 V | 125 C | 61.3 dB | 47.8 dB | 5.0 mV |
| ff, low | 1.98 V | -40 C | 63.0 dB | 49.1 dB | 10.9 mV |
| ff, low | 1.98 V | 125 C | 63.2 dB | 48.4 dB | 10.1 mV |
| ff, high | 1.62 V | -40 C | 61.8 dB | 45.3 dB | 5.0 mV |
| ff, high | 1.62 V | 125 C | 64.3 dB | 45.0 dB | 6.0 mV |
| ff, high | 1.98 V | -40 C | 65.6 dB | 46.8 dB | 13.6 mV |
| ff, high | 1.98 V | 125 C | 66.0 dB | 46.1 dB | 12.3 mV |

## Reading the results

The shortest phase gap is 3.05 ns at ff_cold, between the falls of PH1E and PH1. The delay cells are fastest at ff,
1.98 V and -40 C, so this is the gap with the least margin over the 2 ns row. It was 2.33 ns with the kit cells
simulated from their netlists, and the extracted cells' inner wiring slows the delay chains. Every SELP and SELN
level agreed with D in every amplify at every crossing.

The lowest S in amplify is 59.8 mV at ss_rc_low_fast. The ramp current comes from a res_high_po from VDD, so it is
largest with low passives and a high supply, and the ones' plates fall fastest there whatever the transistors. The
drawn switches add the wiring of each ramp net, whose charge the bit's plate takes in a step when its SELN switch
closes, so S dips about 30 mV deeper than on the schematic (89.1 mV) and keeps 9.8 mV over the 50 mV that it must
hold (doc/design_notes.md, Block layout).

Settling is longest at ss_hot (286.8 ns) and ff_rc_high_slow (285.1 ns). Both have high passives and the low
supply, where the ramp current is lowest, and both leave more than 160 ns of margin. The reset margin is lowest at
ff_hot_low (63.0 deg) and at the other low-passive crossings (64.3 to 67.7 deg), 8.0 deg or more over the row. The
bias starts on both ramps at every crossing and at every end of the supply and temperature ranges.

SU stays at 13.6 mV or less at every point, highest with ff devices, high passives, 1.98 V and -40 C, where the
start-up sink has the least margin over its pull-up stack, so the start-up branch stays off wherever the reference
runs. PSRR at 10 kHz is lowest at ff_hot_low (61.3 dB) among the crossings themselves, and 55.0 dB with ss devices
and low passives at 1.62 V and -40 C, the lowest point of the record and 5.0 dB over the row. At 1 MHz it stays at
45.0 dB or more.

The power-down current is largest at ff_hot_low (0.427 uA) and ss_rc_low_fast (0.342 uA), hot crossings where
leakage adds to the ramp string, whose current follows the supply over the low passives. The wake error stays
within 0.08 LSB at every crossing and release order, largest at ff_cold (0.073 LSB), and the bias settles within 2 %
500 to 736 ns after PD falls, the slowest at ff_rc_high_slow. The first amplify then comes at least 2816 ns later
(ff_rc_high_slow, PD released 2 ns before RST_N), so the wake count of four rising edges keeps more than twice the
1 us of margin that it must.
