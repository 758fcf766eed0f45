# Cell current spread over mismatch samples

Over the eight mismatch samples of dcpower the two cells move apart far more than they move together, so the spread is set by the draws that belong to one path. The kit draws the npn13G2's emitter area once per instance (10 %, whatever Nx is), so each cell's two CE devices and each mirror's two Qref devices carry the largest draws. bias_ref is shared by both paths and moves both cells together.

The share of each device group was found in scratch copies of the dcpower run folders at tt and ss_cold, run with plain ngspice, with the kit's mismatch switched off (mm_ok=0) in every device outside one group. Switching a device's mismatch off changes the draws that the other devices receive, so every case is its own set of samples and the groups are compared by their standard deviations, over 24 seeds each. The results at commit 2a9f6ad are given in the next table.

| mismatch on in | sigma of A less B, tt (%) | sigma of A less B, ss_cold (%) | sigma of the mean, tt (%) | sigma of the mean, ss_cold (%) |
|---|---|---|---|---|
| every device | 7.72 | 7.63 | 4.17 | 4.14 |
| cell CE devices (xqe1, xqe2) | 4.03 | 4.01 | 2.53 | 2.51 |
| mirror Qref devices (xq1, xq2) | 3.88 | 3.80 | 2.48 | 2.42 |
| mirror MOS sources, sinks and followers | 1.30 | 1.28 | 0.58 | 0.58 |
| bias_ref | 0 | 0 | 2.42 | 2.02 |

In eight-seed runs of the same kind the CB devices gave 0.02 %, the cell and mirror resistors and capacitors 0.11 to 0.13 %, and the detector, the Vcas divider, the combiner and supply_bypass nothing. The CE pair and the Qref pair are therefore equal partners, as their draws are (two instances each, and the cell's and the mirror's emitter degeneration scale them alike), and the mirror's MOS devices come a distant third. Taken alone the three groups add in quadrature to about 5.7 %, short of the 7.6 to 8.1 % seen with every draw on (24 more seeds at ss_cold gave 8.09 %), which these sample counts do not resolve. The imbalance hardly moves with the corner, with a sigma of 7.05 to 7.80 % over the eight samples at the four corners (dcpower, b187e46), so it cannot be traded against the corner spread.

Halving the imbalance needs both pairs averaged further. Four CE instances of Nx=5 in each cell and four Qref instances would cut the two largest terms by about 1.4 each, at the cost of 1.4 mA more mirror current a path for the Qref at the mirror ratio.
