# Supply bypass size

The bank first sized from a hand model, 55 pF with 35 pF of it behind 8 ohm of rppd, left a bond-wire resonance of 10.5 ohm near 0.9 GHz at nominal values and 11.2 ohm with the caps 10 % low and rppd 15 % high. A bank of 24 pF undamped and 36 pF behind six 44 ohm rppd sections gave 9.06 ohm at ff_cold and 8.68 ohm at tt (supply bench, circuits at 75bea71, benches at cc7d9d7), too close to the 10 ohm row for the crossings. The bank now holds 24 pF undamped and 48 pF in eight damped sections, some 48,000 um2 of cap_cmim, and gives 7.51, 7.18, 7.18 and 7.92 ohm of peak and 1.42, 1.31, 1.31 and 1.55 ohm in band at tt, ss_cold, ss_hot and ff_cold (supply bench, circuits at 75bea71, benches at cc7d9d7).
