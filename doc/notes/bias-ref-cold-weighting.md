# Cell current at ss_cold under mismatch

With the mirror's two Qref instances in place, dcpower with eight mismatch samples at ss_cold gave a nominal 12.45 mA a cell and cell A down to 11.14 mA, so the row that holds each enabled cell in 11.5 to 16.5 mA over the samples missed (schematic, 965b94f). The samples reach about 11 % under and over the nominal current at every corner, so the nominal current must stay near 13 mA or more at ss_cold. bias_ref's output was a third PTAT current and two thirds Vgs/R, and the PTAT share left the cold corners low. The output mirror now takes about a tenth PTAT and the rest Vgs/R (xp3 from 15 to 5 um, xp8 from 35 to 45 um, xr2 from 161.7 to 155.5 um), which flattens the temperature slope and lifts the slow corner. The nominal figures from dcpower on the schematic at b187e46 are given in the next table, with the range of the eight samples.

| corner | cell current (mA) | samples, both cells (mA) | VCC power (mW) |
|---|---|---|---|
| tt | 14.01 | 12.51 to 15.57 | 47.86 |
| ss_cold | 13.45 | 12.07 to 15.04 | 42.88 |
| ss_hot | 13.48 | 12.17 to 15.14 | 42.95 |
| ff_cold | 14.61 | 13.02 to 15.99 | 53.37 |

The crossings move the other way, because the current now follows Vgs/R more closely and rppd's corner is independent of the MOS corner there. In dcpower at the crossings (scratch configuration with the crossing corners added, schematic, b187e46) the cells carry 17.55 mA with ss transistors and bcs passives at -40 C and 1.6 V (16.46 mA before), and 11.31 mA with ff transistors and wcs passives at 85 C and 1.4 V (12.13 mA before). The branch currents at each corner leave no weighting that holds both crossings with ss_cold above 12.9 mA, because rppd alone spreads 1.22 from bcs to wcs and the mirror adds about 5 % from 1.4 to 1.6 V (scratch dcpower decks at 965b94f, where bias_ref's own output rose 1.6 % and the cells 6.5 % from ss_cold to the same corner at 1.6 V).
