# Output P1dB of the model fit

The first model bench fitted the saturated output and the Rapp smoothness together to six sweep levels by least squares. At tt it gave an output P1dB of 9.31 dBm against the p1db bench's 9.23 dBm (model bench at tt on the working tree that was committed as 2bd5902, before 2bd5902, and the whole run at 5d687c5), because a Rapp curve cannot follow the transistors' knee and the fit traded the error across all levels. The bench now reads the output P1dB from its sweep by the same interpolation as the p1db bench, with 1 dB steps where the gain is 1 dB down, and fits only the smoothness with that P1dB held. The table below compares the two benches (model bench in make model-curves at 2bd5902, p1db bench in the whole run at 5d687c5).

| corner | model bench (dBm) | p1db bench (dBm) |
|---|---|---|
| tt | 9.21 | 9.23 |
| ss_cold | 9.04 | 9.02 |
| ss_hot | 8.16 | 8.16 |
| ff_cold | 9.81 | 9.82 |

The added level took the bench to 3.7 minutes of CPU at tt with 30 ns levels, so the four levels past the knee now hold 25 ns and the two below it 20 ns. Over the last third of every level the gain then moved by 0.007 dB at most at any corner, and the bench refuses its fit above 0.05 dB. The bench takes 2.5 to 3.8 minutes of CPU a corner (ff_cold the longest).
