# Output network centred above the feed resonance (superseded at 2cc9b1f)

With supply_bypass in place and C1 absorbing a 3 nH Lfeed at 5 GHz, S21 at tt still peaked at 2.14 GHz at 22.2 dB and fell 1.04 dB across 4.5 to 5.5 GHz (sparam, tt, circuits at 75bea71, benches at cc7d9d7). The cells drive the combiner as current sources, so the output power follows the real part of the load at each cell port, which is largest where Lfeed and C1 resonate, near 3 GHz in that design, and the cells' own gain falls with frequency on top of that. Smaller Lfeed values with the same absorption moved the peak only to 3.9 GHz and made the in-band slope worse (2.7 dB at 0.8 nH), and retuning Lin and Csh changed the slope by less than 0.05 dB. Lfeed is now 1.5 nH and C1 resonates with it at 6.3 GHz, so the load rises through the band and offsets the cells' roll-off. S21 at tt peaks at 4.99 GHz with 0.11 dB of flatness and 22.59 dB at 5 GHz, and the peak stays between 4.75 and 5.24 GHz over the four corners. The cell-side ports are no longer matched to 50 ohm in even mode, which costs isolation between them (12.37 dB at tt and 11.28 dB at ss_cold on the isolation bench, circuits at 75bea71, benches at cc7d9d7).

Once the core was drawn and simulated as extracted, its wiring added about 67 fF to each cell-side port and 62 fF to common, and the gain peak fell to 4.17 GHz at tt (sparam on the extracted core, commit eb2693c). design/combiner.py now takes those loads from the extraction: C1 gives way to the common node's wiring and the tank moves to 8.2 GHz, which with the wider port loads puts the peak back in the band. A scan of C1 on the extracted core gave peaks of 4.37, 4.64 and 4.84 GHz for 11.0, 9.6 and 8.5 um sides, and 7.9 um sides (95 fF a half) give 4.95 GHz at tt, 4.81 GHz at ss_hot and 5.05 GHz at ff_cold, with flatness of 0.14 to 0.22 dB (sparam, commit 17a4992 with the scanned sizes).

This tuning is superseded: each collector now sees about 40 ohm through an L-match and a collector resonator, with Lfeed at 3.0 nH absorbed at 5 GHz (doc/notes/cell-load-line.md).
