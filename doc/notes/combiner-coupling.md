# Combiner coupling from the isolation bench (superseded at f1fc9f0)

The coil coupling is chosen on the isolation bench at its four corners, with the core drawn again around each trial combiner and extracted, and the rule takes the largest k from 0.30 up that keeps 11 dB at the worst corner. The table below gives the bench's least isolation over 4.5 to 5.5 GHz (design/combiner.py --sweep-k on the extracted core, Lfeed 1.5 nH with its tank at 8.2 GHz).

| k | tt (dB) | ss_cold (dB) | ss_hot (dB) | ff_cold (dB) | worst (dB) |
|---|---|---|---|---|---|
| 0.30 | 11.78 | 10.72 | 10.70 | 11.09 | 10.70 |
| 0.35 | 11.32 | 10.22 | 10.21 | 10.65 | 10.21 |

k = 0.30 already misses the 11 dB floor by 0.30 dB at ss_hot, so k stays at 0.30 (Lx 0.918 nH, C2 0.624 pF drawn) and the figure is recorded here. The 10 dB isolation row still holds with 0.70 dB to spare. A schematic sweep had given 11.28 dB at k = 0.30, before the extracted wiring (about 67 fF on each cell-side port and 62 fF on common) and the retuned feed tank cost some 0.6 dB. Moving C2 away from its equation value only trades the corners against each other: 19.8 um sides gave 10.81 dB worst (ff_cold) and 18.5 um gave 10.15 dB (isolation bench, commit 17a4992 with C2 set in a scratch copy).

On the 40 ohm load line the same rule gives k = 0.55, with 11.47 dB at ss_hot (design/coupling_sweep.csv, doc/notes/cell-load-line.md).
