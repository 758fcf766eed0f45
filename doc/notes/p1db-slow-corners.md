# P1dB at the slow corners (superseded at 2cc9b1f)

Output P1dB at the two slow corners decides the stack, so p1db was run at ss_cold and ss_hot before any corner tuning. The table below gives the figures, with tt for comparison (p1db bench in the whole signoff run at a8b4531).

| corner | P1dB (dBm) | trough VCE, CE (V) | trough VCE, CB (V) |
|---|---|---|---|
| tt | 8.98 | 0.375 | 0.228 |
| ss_cold | 7.11 | 0.276 | 0.468 |
| ss_hot | 7.38 | 0.332 | 0.349 |

The trough VCE is read at the sweep level nearest compression. Both slow corners keep more than 2 dB over the 5 dBm limit, so the stack holds and the cell-side L-match fallback is not needed. Two troughs sit at the edge of the stack budget. The CE device reaches 0.276 V at ss_cold, under the 0.30 V that the budget gives it at DC, and the CB device reaches 0.349 V at ss_hot, 1 mV under its 0.35 V floor. The CB figure was 0.419 V at a785df7, before the Vcas divider was stiffened to keep Vcas inside its 58 to 75 mV window at ss_hot, so the divider trades CB trough for CE headroom. The crossings, which have not been run, are where either trough would first cost P1dB.

The cells now use the cell-side fallback, a collector shunt with its resonator and an L-match in each branch (doc/notes/cell-load-line.md), and the stack floors are judged at 5 dBm output by the rows stack_ce_5dbm and stack_cb_5dbm.
