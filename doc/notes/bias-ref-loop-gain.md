# Loop gain of bias_ref's two loops

The ref_loops bench kicked each loop of bias_ref and turned the decay of the ringing into the phase margin of a second-order loop. Where nothing rang, that method gave its ceiling of 74.9 degrees, and it did so at every corner, so the row could not tell a good loop from a missing one. The bench now breaks each loop for AC and reads its loop gain, the crossover and the phase margin.

bias_ref is a listed leaf, and signoff drops a deck's own copy of it, so ref_loops is a command bench (measure/ref_loops.py). It writes a copy of the netlist in its run folder with a zero-volt source between a gate and its net, and runs voltage and then current injection at that break inside the whole pa_analog, both paths on, with the loop gain taken from both by the double-injection formula. The constant-gm loop is broken at the gate of xp1, the only path back to ngate, so the start-up device xn5 on pgate is inside the break. The Vgs/R servo is broken at the gate of xn6. A reference left in its zero state (nbias under 0.5 V at the operating point) fails the run.

The constant-gm loop feeds back positively with a loop gain below unity at every frequency, so it has no crossover. A project row holds its largest loop gain at -6 dB or less, because a positive loop gain nearing unity would blur the reference's operating point. The servo is an ordinary negative-feedback loop with xc3 as its dominant pole, and the row ref_pm judges its margin. The figures from `signoff sim signoff/pa_driver.toml ref_loops` at commit fe10edf are given in the next table.

| corner | gm loop gain (dB) | servo DC loop gain (dB) | servo crossover (MHz) | servo phase margin (deg) |
|---|---|---|---|---|
| tt | -7.47 | 29.55 | 23.79 | 84.0 |
| ss_cold | -7.24 | 31.67 | 22.11 | 85.5 |
| ss_hot | -7.61 | 28.70 | 17.92 | 85.1 |
| ff_cold | -7.20 | 30.69 | 32.81 | 82.6 |

At the crossings ff_hot_low and ss_cold_high the servo's margin is 82.6 and 85.2 degrees, and the gm loop's gain -7.47 and -7.31 dB (`design/extra_runs.py crossings --bench ref_loops`, same commit).
