# CPU time of a sign-off run

The table below was written by `tclsh tools/cpu_table.tcl` from the run folders of the last whole `.ci/run`, made in a
fresh clone of the project on an 8-core machine (build/signoff/jarcap of that clone). Each run is one ngspice
process on one thread, timed from its command file to the last write of its log, so a figure is wall-clock time and
an upper bound on its CPU time. The limit is 160 CPU-minutes for the whole run. The same table is
printed at the end of every `make test`.

| bench | runs | seconds each | total seconds |
| bench | runs | seconds each | total seconds |
|---|---|---|---|
| code128 | 60 | 18 to 31 | 1443 |
| fault startup_open: startup | 3 | 1 to 1 | 3 |
| function | 3 | 167 to 211 | 559 |
| pm | 3 | 22 to 27 | 75 |
| psrr | 3 | 3 to 7 | 15 |
| ripple | 3 | 131 to 148 | 416 |
| seq_gaps | 3 | 52 to 58 | 166 |
| settle | 3 | 35 to 48 | 122 |
| startup | 3 | 1 to 2 | 5 |
| supply | 1 | 106 to 106 | 106 |
| all | 85 | | 2910 |

Total: 48.5 CPU-minutes in 85 runs.
