# Collector swing after the output network was centred (superseded at 2cc9b1f)

With Lfeed and C1 resonating at 6.3 GHz, each cell sees a larger load at 5 GHz than the 50 ohm of the absorbed design, so the gain rose by about 4 dB and the collector swings further for the same output power. P1dB rose as well, but the CB device now reaches saturation at the trough of the level nearest compression, and the peak collector voltage at 1.6 V and the highest drive rose from about 3.1 V to between 3.7 and 4.6 V. The table below gives the p1db bench at each corner (30 ns levels, circuits at 75bea71, benches at cc7d9d7).

| corner | P1dB (dBm) | gain (dB) | trough VCE, CE (V) | trough VCE, CB (V) | peak collector at 1.6 V (V) |
|---|---|---|---|---|---|
| tt | 10.68 | 22.55 | 0.299 | 0.118 | 4.18 |
| ss_cold | 10.18 | 22.09 | 0.214 | 0.132 | 3.92 |
| ss_hot | 9.43 | 21.20 | 0.265 | 0.145 | 3.72 |
| ff_cold | 11.23 | 23.89 | 0.396 | 0.101 | 4.65 |

The trough figures lie under the 0.30 V (CE) and 0.35 V (CB) floors of the stack budget, which assumed a 50 ohm load line. P1dB keeps at least 4.4 dB over the 5 dBm limit at every corner, so the floors no longer decide it. The peak collector voltage is reported and not limited, and it is the figure to watch if the load line is raised further.

On the extracted core, with the feed tank moved to 8.2 GHz to put the gain peak back in the band, P1dB is 9.23, 9.02, 8.16 and 9.82 dBm at tt, ss_cold, ss_hot and ff_cold, the trough VCE of the CB device 0.090 to 0.126 V, and the peak collector voltage at 1.6 V 4.02, 3.86, 3.66 and 4.36 V (p1db in the whole run at commit 5d687c5). The extracted wiring lowered P1dB by about 1.3 dB against the schematic, and the slowest corner keeps 3.2 dB over the limit.

This load line is superseded by the one in doc/notes/cell-load-line.md, where the peak collector voltage at 1.6 V is about 2.1 to 2.6 V.
