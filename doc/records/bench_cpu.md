# Run time of each bench

Typed out by doc/run_times.py from the whole sign-off run of .ci/run at commit aa37764. Each ngspice run has one thread. The minutes of a run are the time from the first to the last file of its run folder, read while the machine's cores were shared with other runs, so they overstate its CPU time. .ci/run measured 171.2 CPU-minutes for the whole run, against 226.9 minutes of runs, and the CPU column shares that figure out in proportion to the runs' minutes. That figure also holds the tests, the layout, the flow and the planted faults, so the column is an upper estimate, not a measurement of each run. Runs with samples are the mismatch samples at tt.

## pa_core

| bench | runs | minutes of runs | CPU-minutes, estimated | longest run | its minutes |
|---|---|---|---|---|---|
| isolation | 4 | 0.1 | 0.0 | ss_cold | 0.0 |
| rules | 1 | 0.0 | 0.0 | tt | 0.0 |

## pa_driver

| bench | runs | minutes of runs | CPU-minutes, estimated | longest run | its minutes |
|---|---|---|---|---|---|
| antiphase | 12 | 2.6 | 2.0 | tt_sample_2 | 0.3 |
| bias_loop | 4 | 0.1 | 0.1 | ss_cold | 0.0 |
| dcpower | 20 | 2.4 | 1.8 | tt_sample_3 | 0.1 |
| detector | 4 | 32.0 | 24.1 | ss_cold | 8.8 |
| enable_settling | 4 | 27.2 | 20.6 | ss_cold | 7.0 |
| flow | 1 | 0.9 | 0.7 | tt | 0.9 |
| isolation | 12 | 0.2 | 0.2 | ss_hot | 0.0 |
| logic | 1 | 0.0 | 0.0 | tt | 0.0 |
| model | 4 | 9.1 | 6.9 | ff_cold | 2.6 |
| p1db | 8 | 34.1 | 25.7 | ff_cold | 5.8 |
| ref_loops | 4 | 0.2 | 0.1 | ss_cold | 0.0 |
| rugged | 2 | 16.7 | 12.6 | ff_cold_vdd_1.6 | 9.6 |
| sparam | 12 | 1.1 | 0.9 | ss_cold | 0.2 |
| startup | 4 | 0.3 | 0.2 | ss_cold | 0.1 |
| supply | 4 | 0.1 | 0.0 | ss_cold | 0.0 |
| testmode | 4 | 64.0 | 48.3 | ff_cold | 16.4 |
| top | 4 | 35.7 | 26.9 | ff_cold | 10.0 |

## supply_bypass

| bench | runs | minutes of runs | CPU-minutes, estimated | longest run | its minutes |
|---|---|---|---|---|---|
| bypass_impedance | 4 | 0.0 | 0.0 | ss_cold | 0.0 |

