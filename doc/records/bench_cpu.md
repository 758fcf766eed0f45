# Run time of each bench

Typed out by doc/run_times.py from the whole sign-off run of .ci/run at commit 958ffee. Each ngspice run has one thread. The minutes of a run are the time from the first to the last file of its run folder, read while the machine's cores were shared with other runs, so they overstate its CPU time. .ci/run measured 121.7 CPU-minutes for the whole run, against 209.9 minutes of runs, and the CPU column shares that figure out in proportion to the runs' minutes. That figure also holds the tests, the layout, the flow and the planted faults, so the column is an upper estimate, not a measurement of each run. Runs with samples are the mismatch samples at tt.

## pa_core

| bench | runs | minutes of runs | CPU-minutes, estimated | longest run | its minutes |
|---|---|---|---|---|---|
| isolation | 4 | 0.1 | 0.0 | ss_hot | 0.0 |
| rules | 1 | 0.0 | 0.0 | tt | 0.0 |

## pa_driver

| bench | runs | minutes of runs | CPU-minutes, estimated | longest run | its minutes |
|---|---|---|---|---|---|
| antiphase | 12 | 1.8 | 1.1 | tt_sample_1 | 0.2 |
| bias_loop | 4 | 0.1 | 0.0 | ss_cold | 0.0 |
| dcpower | 12 | 1.7 | 1.0 | ff_cold | 0.2 |
| detector | 4 | 34.3 | 19.9 | ss_hot | 9.3 |
| enable_settling | 4 | 19.6 | 11.4 | ss_cold | 5.0 |
| flow | 1 | 0.7 | 0.4 | tt | 0.7 |
| isolation | 12 | 0.2 | 0.1 | ss_hot | 0.0 |
| logic | 1 | 0.0 | 0.0 | tt | 0.0 |
| model | 4 | 10.5 | 6.1 | ss_cold | 2.9 |
| p1db | 8 | 30.6 | 17.7 | ff_cold | 6.2 |
| ref_loops | 4 | 0.1 | 0.1 | ss_cold | 0.0 |
| rugged | 2 | 11.8 | 6.8 | ff_cold_vdd_1.6 | 6.7 |
| sparam | 12 | 1.1 | 0.6 | tt_sample_5 | 0.1 |
| startup | 4 | 0.3 | 0.2 | ss_hot | 0.1 |
| supply | 4 | 0.0 | 0.0 | ss_cold | 0.0 |
| testmode | 4 | 61.5 | 35.7 | ff_cold | 15.7 |
| top | 4 | 35.5 | 20.6 | ff_cold | 10.0 |

