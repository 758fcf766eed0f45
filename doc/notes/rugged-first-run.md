# Rugged bench on the signed-off circuit

The rugged bench (benches/rugged.sp at commit d77894a, circuit as at 0ef04ab) was run at tt and ff_cold with VCC at 1.6 V, and again with the same figures at 84785e8, where it also checks the cell bias (14.38 mA at tt, 14.28 mA at ff_cold), and `make rugged-slow` ran it at ss_cold and ss_hot (doc/records/rugged_slow.md). No corner completes all five loads. Every load that completes misses the reverse VEB row, and the 0 degree load misses the VCE rows at every corner (3.55 to 4.20 V). The transient stops with "timestep too small" after a NaN in the self-heating of the detector's rectifier xq1, as the review of the signed-off circuit found, and also in the cells' own npn13G2 devices (X129, a CE device of cell B, at tt and ss_hot, and X132, a CB device of cell B, at ss_cold). A scratch copy of the tt run with the detector's tap cut to about a fifth still stopped at 90 and 270 degrees in X129, so the cells' load line must come down as well as the tap's share. The bench is right to fail here: the combiner and detector changes that lower the load line and divide the tap are the fix.

The whole-record peaks of the loads that ran to the end are given below, with the load and the time of each stop.

| corner | load | VCE CB A (V) | VCE CB B (V) | reverse VEB (V) |
|---|---|---|---|---|
| tt | 100 ohm, 0 deg | 3.906 | 3.904 | 1.847 |
| ff_cold | 50 ohm | 3.648 | 3.646 | 1.700 |
| ff_cold | 100 ohm, 0 deg | 4.196 | 4.193 | 2.060 |
| ff_cold | 100 ohm, 180 deg | 3.210 | 3.207 | 1.189 |

At tt the 50 ohm ramp stopped at 140 ns, on the step to -7 dBm, and the 90, 180 and 270 degree loads at 25.2, 22.7 and 36.6 ns, all at -3 dBm. At ff_cold the 90 degree load stopped at 5.6 ns (-15 dBm) and the 270 degree load at 13.4 ns (-9 dBm). The input P1dB into 50 ohm is -13.43 dBm at ff_cold, so the rugged drive lies 10.43 dB past it, and the levels that ran at tt give -12.68 dBm and 9.68 dB.
