# P1dB sweep held until the bias settles

The first sweep held each level for 3 ns, and at ss_cold the gain was still falling at the end of each level, so it overstated P1dB. The cell bias and the devices' self-heating need several times their slowest time constant, about 5.5 ns, after each 1 dB step. The sweep now holds each of its 14 levels for 30 ns, with 1 dB steps from -17 to -6 dBm available, and `make p1db-long` runs the same sweep at 100 ns a level. The two agree within 0.01 dB at ss_cold, as the table below shows (circuits at 75bea71, benches at cc7d9d7).

| sweep | dwell | P1dB (dBm) | small-signal gain (dB) | run time |
|---|---|---|---|---|
| p1db bench, ss_cold | 30 ns | 10.181 | 22.093 | 3.4 min |
| make p1db-long, ss_cold | 100 ns | 10.178 | 22.095 | 10.9 min |

The run times are for both supplies of the bench, 1.4 V and 1.6 V, run side by side.

On the extracted core the same comparison holds. The p1db bench at ss_cold gives 9.025 dBm (commit 5d687c5, in the whole run of .ci/run, 1.4 V) and `make p1db-long` gives 9.023 dBm with a small-signal gain of 22.56 dB (commit 5d687c5), 0.002 dB apart. A first `make p1db-long` on the extracted core stopped at signoff's default 30 minute time-out while the machine was busy with other runs, so the long sweep now holds a 300 minute time-out, and the CI benches that run longest hold 90 minutes.

With the sweep's integration changed to gear at reltol 1e-3 and a 5 ps step (doc/notes/transient-integration.md), the comparison was run again at commit a50561a: the p1db bench at ss_cold gives 8.985 dBm and `make p1db-long` 8.983 dBm, with small-signal gains of 22.536 and 22.538 dB. The sweep then went back to reltol 1e-4 with a 5 ps step (commit 06f727a), and in the whole run of .ci/run at that commit the p1db bench at ss_cold gives 9.041 dBm, against 9.039 dBm from `make p1db-long` at the same commit, with small-signal gains of 22.536 and 22.537 dB.

The sweep now holds the four levels up to -14 dBm available for 6 ns each, where the bias does not move, and only the seven levels from -11 to -3 dBm for dwell. At 8360163 the p1db bench at ss_cold gives 7.8301 dBm and `make p1db-long` 7.8302 dBm, with small-signal gains of 16.351 dB in both (doc/notes/cell-load-line.md).
