# Combiner coupling from the isolation bench

The coil coupling is now chosen on the isolation bench at its four corners rather than on the nodal model, with the largest k from 0.30 up that keeps 11 dB at the worst corner. The table below gives the bench's least isolation over 4.5 to 5.5 GHz (design/combiner.py --sweep-k, working tree on branch repairs).

| k | tt (dB) | ss_cold (dB) | ss_hot (dB) | ff_cold (dB) | worst (dB) |
|---|---|---|---|---|---|
| 0.30 | 12.37 | 11.28 | 11.30 | 11.43 | 11.28 |
| 0.35 | 11.87 | 10.74 | 10.77 | 10.98 | 10.74 |

k is therefore 0.30, with Lx of 0.918 nH and C2 of 0.646 pF drawn. The step above misses the 11 dB floor at three corners by up to 0.26 dB. The bench gives about 3 dB more than the nodal model, whose ports see pure 50 ohm while the bench keeps the cells' output loads on them.
