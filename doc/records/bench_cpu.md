# Run time of each bench

Typed out by doc/run_times.py from the whole sign-off run of .ci/run at commit 38c67b6. Each ngspice run has one thread. The minutes of a run are the time from the first to the last file of its run folder, read while the machine's cores were shared with other runs, so they overstate its CPU time. .ci/run measured 178.9 CPU-minutes for the whole run, against 228.5 minutes of runs, and the CPU column shares that figure out in proportion to the runs' minutes. That figure also holds the tests, the layout, the flow and the planted faults, so the column is an upper estimate, not a measurement of each run. Runs with samples are the mismatch samples at tt.

## pa_core

| bench | runs | minutes of runs | CPU-minutes, estimated | longest run | its minutes |
|---|---|---|---|---|---|
| isolation | 4 | 0.1 | 0.1 | tt | 0.0 |
| rules | 1 | 0.1 | 0.0 | tt | 0.1 |

## pa_driver

| bench | runs | minutes of runs | CPU-minutes, estimated | longest run | its minutes |
|---|---|---|---|---|---|
| antiphase | 12 | 2.9 | 2.3 | ff_cold | 0.3 |
| bias_loop | 4 | 0.1 | 0.1 | ss_cold | 0.0 |
| dcpower | 20 | 2.3 | 1.8 | ss_cold_sample_5 | 0.2 |
| detector | 4 | 30.4 | 23.8 | ss_cold | 8.6 |
| enable_settling | 4 | 29.0 | 22.7 | ss_hot | 7.4 |
| flow | 1 | 0.9 | 0.7 | tt | 0.9 |
| isolation | 12 | 0.2 | 0.2 | tt_sample_8 | 0.0 |
| logic | 1 | 0.0 | 0.0 | tt | 0.0 |
| model | 4 | 9.5 | 7.4 | ff_cold | 2.8 |
| p1db | 8 | 34.2 | 26.8 | ff_cold_vdd_1.6 | 5.8 |
| ref_loops | 4 | 0.2 | 0.1 | ss_hot | 0.0 |
| rugged | 2 | 17.6 | 13.8 | ff_cold_vdd_1.6 | 10.0 |
| sparam | 12 | 1.1 | 0.9 | ss_hot | 0.1 |
| startup | 4 | 0.3 | 0.2 | ss_cold | 0.1 |
| supply | 4 | 0.1 | 0.1 | ss_hot | 0.0 |
| testmode | 4 | 64.8 | 50.7 | ss_cold | 16.3 |
| top | 4 | 34.8 | 27.2 | ff_cold | 9.9 |

## supply_bypass

| bench | runs | minutes of runs | CPU-minutes, estimated | longest run | its minutes |
|---|---|---|---|---|---|
| bypass_impedance | 4 | 0.0 | 0.0 | ss_cold | 0.0 |

