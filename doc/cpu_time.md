# CPU time of a sign-off run

The table below was written by `tclsh tools/cpu_table.tcl` from the run folders of the last whole `.ci/run`, made in a
fresh clone of the project on an 8-core machine (build/signoff/jarcap of that clone). Each run is one ngspice
process on one thread, timed from its command file to the last write of its log, so a figure is wall-clock time and
an upper bound on its CPU time. The limit is 160 CPU-minutes for the whole run. The same table is
printed at the end of every `make test`.

| bench | runs | seconds each | total seconds |
|---|---|---|---|
| code128 | 60 | 20 to 39 | 1632 |
| fault startup_open: startup | 3 | 1 to 2 | 4 |
| function | 3 | 167 to 197 | 534 |
| pm | 3 | 22 to 24 | 69 |
| psrr | 3 | 4 to 7 | 16 |
| ripple | 3 | 146 to 167 | 461 |
| seq_gaps | 3 | 59 to 71 | 194 |
| settle | 3 | 39 to 47 | 127 |
| startup | 3 | 1 to 2 | 4 |
| supply | 1 | 132 to 132 | 132 |
| all | 85 | | 3173 |

Total: 52.9 CPU-minutes in 85 runs.
